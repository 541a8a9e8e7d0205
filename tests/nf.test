package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib nf.tcl]

# known answer: Zin = 25 ohm from a 50 ohm source, so the pin sees a third of the EMF;
# gain from the pin 30 dB, F_lna 1.5, and baseband noise chosen so that the baseband
# term is exactly 2.0 when referred to the EMF
set k 1.380649e-23
set gain_pin [expr {pow(10, 30 / 20.0)}]
set gain_emf [expr {$gain_pin / 3.0}]
set v_bb_sq [expr {2.0 * 2.0 * $gain_emf * $gain_emf * 4 * $k * 290 * 50}]

test nf-1 {pin to EMF ratio at Zin = 25 ohm} -body {
    format %.6f [nf::pin_to_emf 25 0]
} -result 0.333333

test nf-2 {known answer at Zin = 25 ohm} -body {
    format %.4f [nf::dsb_factor 1.5 $v_bb_sq $gain_pin [nf::pin_to_emf 25 0]]
} -result 3.5000

test nf-3 {a matched-input assumption reads low at Zin = 25 ohm} -body {
    set wrong [nf::dsb_factor 1.5 $v_bb_sq $gain_pin 0.5]
    expr {$wrong < 3.0}
} -result 1

test nf-4 {in dB} -body {
    format %.3f [nf::dsb_db 1.5 $v_bb_sq $gain_pin [nf::pin_to_emf 25 0]]
} -result [format %.3f [expr {10 * log10(3.5)}]]

test nf-5 {a factor of 2 in the baseband noise moves the answer} -body {
    format %.4f [nf::dsb_factor 1.5 [expr {2 * $v_bb_sq}] $gain_pin [nf::pin_to_emf 25 0]]
} -result 5.5000

test nf-6 {reactive input impedance} -body {
    format %.6f [nf::pin_to_emf 50 50]
} -result [format %.6f [expr {hypot(50, 50) / hypot(100, 50)}]]

test nf-7 {a missing figure fails} -body {
    nf::dsb_factor 1.5 {} $gain_pin 0.5
} -returnCodes error -match glob -result {nf: v_bb_sq is not a number*}

test nf-8 {an LNA noise factor below one fails} -body {
    nf::dsb_factor 0.8 $v_bb_sq $gain_pin 0.5
} -returnCodes error -match glob -result {nf: LNA noise factor*}

cleanupTests
