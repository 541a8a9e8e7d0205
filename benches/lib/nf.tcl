# double-sideband noise figure of the receiver, referred to the source EMF

namespace eval nf {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# f_lna: LNA noise factor at RF, referred to the source
# v_bb_sq: differential baseband output noise, V^2/Hz
# gain_pin: conversion gain from pin voltage to differential baseband (V/V)
# pin_to_emf: |v(pin) / v(emf)| at RF, 0.5 when matched
proc nf::dsb_factor {f_lna v_bb_sq gain_pin pin_to_emf {rs 50.0}} {
    variable boltzmann
    variable t0
    foreach {name value} [list f_lna $f_lna v_bb_sq $v_bb_sq gain_pin $gain_pin pin_to_emf $pin_to_emf rs $rs] {
        if {![string is double -strict $value]} {error "nf: $name is not a number: '$value'"}
    }
    if {$f_lna < 1.0} {error "nf: LNA noise factor $f_lna is below 1"}
    if {$v_bb_sq < 0 || $gain_pin <= 0 || $pin_to_emf <= 0 || $pin_to_emf > 1 || $rs <= 0} {
        error "nf: out of range: v_bb_sq $v_bb_sq, gain_pin $gain_pin, pin_to_emf $pin_to_emf, rs $rs"
    }
    set gain_emf [expr {$gain_pin * $pin_to_emf}]

    # both sidebands of the source noise fold onto baseband
    return [expr {$f_lna + $v_bb_sq / (2.0 * $gain_emf * $gain_emf * 4.0 * $boltzmann * $t0 * $rs)}]
}

proc nf::dsb_db {args} {
    return [expr {10.0 * log10([nf::dsb_factor {*}$args])}]
}

# |v(pin) / v(emf)| for a real or complex input impedance behind a source resistance
proc nf::pin_to_emf {zin_re zin_im {rs 50.0}} {
    set num [expr {hypot($zin_re, $zin_im)}]
    set den [expr {hypot($zin_re + $rs, $zin_im)}]
    return [expr {$num / $den}]
}
