package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib tone.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

# two tones on an uneven time grid, written as wrdata does with one scale column
proc write_tones {path} {
    set handle [open $path w]
    puts $handle "time v(bb) v(rf)"
    set t 0.0
    set pi [expr {acos(-1)}]
    for {set i 0} {$t <= 1.6e-6} {incr i} {
        set bb [expr {0.030 * cos(2*$pi*1e6*$t + 0.7) + 0.004 * sin(2*$pi*2e6*$t) + 0.3}]
        set rf [expr {0.001 * cos(2*$pi*2.441e9*$t) + 0.0005 * cos(2*$pi*2.440e9*$t + 1.0)}]
        puts $handle [format "%.12e %.12e %.12e" $t $bb $rf]
        set t [expr {$t + (($i % 3) ? 7e-12 : 13e-12)}]
    }
    close $handle
}
write_tones [file join $scratch tone_two.dat]
set data [tone::read [file join $scratch tone_two.dat]]

test tone-1 {baseband tone amplitude beside an orthogonal probe} -body {
    format %.4f [tone::amplitude $data 1 1e6 0.5e-6 1.5e-6]
} -result 0.0300

test tone-2 {probe amplitude is not mistaken for the tone} -body {
    format %.4f [tone::amplitude $data 1 2e6 0.5e-6 1.5e-6]
} -result 0.0040

test tone-3 {RF tone 1 MHz from the LO leakage} -body {
    format %.5f [tone::amplitude $data 2 2.441e9 0.5e-6 1.5e-6]
} -result 0.00100

test tone-4 {phase of the baseband tone} -body {
    lassign [tone::phasor $data 1 1e6 0.5e-6 1.5e-6] re im
    format %.3f [expr {atan2($im, $re)}]
} -result 0.700

test tone-5 {column by vector name} -body {
    tone::column $data v(rf)
} -result 2

test tone-9 {mean of the baseband column} -body {
    format %.4f [tone::mean $data 1 0.5e-6 1.5e-6]
} -result 0.3000

test tone-6 {missing file fails} -body {
    tone::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {tone: no file*}

test tone-7 {garbled file fails} -body {
    tone::read [file join $cases tone_garbled.dat]
} -returnCodes error -match glob -result {tone: garbled*}

test tone-8 {window outside the data fails} -body {
    tone::amplitude $data 1 1e6 0.5e-6 2e-6
} -returnCodes error -match glob -result {tone: window*}

cleanupTests
