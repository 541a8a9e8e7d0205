package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# the control block of benches/startup.sp on waveforms typed here, in place of the receiver

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]

proc control_block {} {
    set handle [open [file join $::root benches startup.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "benches/startup.sp has no control block"
    }
    return $block
}

# Each start's outputs run in straight lines from a common mode cm0 and a difference d0 at
# time 0 to cm1 and d1 at time t1 (us), then hold. Bias and LNA gate nodes hold still.
# A start given as a list of pairs overrides those of the default; one named in missing has
# no outn node.
proc startup {starts {missing {}}} {
    set lines [list "startup stand-in"]
    lappend lines ".subckt stand_front" "rgate gate 0 1k" "vgate gate 0 0.5" ".ends"
    lappend lines ".subckt stand_tia" "rx1p x1p 0 1k" "vx1p x1p 0 0" ".ends"
    foreach start {ramp high held split} {
        set shape [dict merge {cm0 0.3 d0 0 cm1 0.3 d1 0 t1 0.1} [dict get $starts $start]]
        dict with shape {
            set p0 [expr {$cm0 + $d0 / 2}]
            set p1 [expr {$cm1 + $d1 / 2}]
            set n0 [expr {$cm0 - $d0 / 2}]
            set n1 [expr {$cm1 - $d1 / 2}]
        }
        set t1 [dict get $shape t1]
        lappend lines ".subckt chain_$start vdd iref"
        lappend lines "vp outp 0 pwl(0 $p0 ${t1}u $p1 20u $p1)"
        if {$start ni $missing} {
            lappend lines "vn outn 0 pwl(0 $n0 ${t1}u $n1 20u $n1)"
        }
        lappend lines "vb tia_bias 0 0.6" "xfront stand_front" "xtia stand_tia" ".ends"
        lappend lines "vref_$start iref_$start 0 0.5" "vdd_$start vdd_$start 0 1.2"
        lappend lines "x$start vdd_$start iref_$start chain_$start"
    }
    lappend lines [control_block] ".end"

    set dir [makeDirectory startup]
    set deck [file join $dir startup.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec sh -c "cd '$dir' && exec ngspice -b startup.sp >out.txt 2>err.txt"}
    set out [viewFile out.txt $dir]
    set err [viewFile err.txt $dir]
    ngspice::check startup $out $err $deck
    return [ngspice::figure $out settle_us]
}

# within one 5 ns step of the expected settling time
proc near {settle expected} {
    expr {abs($settle - $expected) <= 0.006 ? "ok" : $settle}
}

set quiet {ramp {} high {} held {} split {}}

test startup-common-mode {a common mode falling from 0.6 V to 0.3 V over 2 us settles at 1.867 us} -body {
    near [startup [dict replace $quiet high {cm0 0.6 t1 2}]] 1.867
} -result ok

test startup-differential {a difference falling from 0.4 V to 0 over 3 us settles at 2.85 us} -body {
    near [startup [dict replace $quiet held {d0 0.4 t1 3}]] 2.85
} -result ok

test startup-differential-swapped {the same with the halves swapped} -body {
    near [startup [dict replace $quiet held {d0 -0.4 t1 3}]] 2.85
} -result ok

test startup-worst-differential {the slower of a common-mode and a differential start is kept} -body {
    near [startup [dict replace $quiet high {cm0 0.6 t1 2} split {d0 0.4 t1 3}]] 2.85
} -result ok

test startup-worst-common-mode {the same with the slower start the common-mode one} -body {
    near [startup [dict replace $quiet high {cm0 0.6 t1 3} split {d0 0.4 t1 2}]] 2.8
} -result ok

test startup-worst-in-one-start {within one start the slower of common mode and difference counts} -body {
    list [near [startup [dict replace $quiet high {cm0 0.7 d0 0.2 t1 2}]] 1.9] \
        [near [startup [dict replace $quiet high {cm0 0.4 d0 0.4 t1 2}]] 1.9]
} -result {ok ok}

test startup-ramp-origin {the ramp start counts from the end of the 1 us ramp} -body {
    near [startup [dict replace $quiet ramp {d0 0.4 t1 3}]] 1.85
} -result ok

test startup-latched {outputs held 0.8 V apart throughout fail, though they never move} -body {
    startup [dict replace $quiet split {d0 0.8 d1 0.8}]
} -result 99

test startup-latched-swapped {the same with the halves swapped} -body {
    startup [dict replace $quiet ramp {d0 -0.8 d1 -0.8}]
} -result 99

test startup-within-reach {a difference of 50 mV left at the end is within the DAC's reach} -body {
    startup [dict replace $quiet held {d0 0.05 d1 0.05}]
} -result 0

test startup-missing {a start without its outn node fails} -body {
    startup $quiet split
} -returnCodes error -match glob -result {*outn*}

cleanupTests
