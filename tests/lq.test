package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root coils lq.tcl]
set cases [file join $root tests cases]

# known answer for the coil in the cases (5 ohm and 3.7 nH in series, 50 fF across)
set pi [expr {acos(-1)}]
set r 5.0
set l 3.7e-9
set c 50e-15
set f0 2.44e9

proc exact {r l c frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set dre [expr {1.0 - $w * $w * $l * $c}]
    set dim [expr {$w * $r * $c}]
    set den [expr {$dre * $dre + $dim * $dim}]
    set re [expr {($r * $dre + $w * $l * $dim) / $den}]
    set im [expr {($w * $l * $dre - $r * $dim) / $den}]
    return [dict create l [expr {$im / $w}] q [expr {$im / $re}]]
}

set known [exact $r $l $c $f0]
set known_srf [expr {sqrt(1.0 / ($l * $c) - ($r / $l) ** 2) / (2.0 * $pi)}]

# linear interpolation on 100 points a decade stays within 0.1 %
set tolerance 0.005

proc near {value expected} {
    expr {abs($value - $expected) <= $::tolerance * abs($expected)}
}

test lq-l-known {L at 2.44 GHz of the known RLC} -body {
    set result [lq::measure [file join $cases lq_rlc.txt] $f0]
    near [dict get $result l] [dict get $known l]
} -result 1

test lq-q-known {Q at 2.44 GHz of the known RLC} -body {
    set result [lq::measure [file join $cases lq_rlc.txt] $f0]
    near [dict get $result q] [dict get $known q]
} -result 1

test lq-srf-known {self-resonance of the known RLC is found} -body {
    set result [lq::measure [file join $cases lq_rlc.txt] $f0]
    list [dict get $result srf_found] [near [dict get $result srf] $known_srf]
} -result {1 1}

test lq-off-grid {L and Q between sweep points} -body {
    set points [lq::load [file join $cases lq_rlc.txt]]
    set frequency 3.3e9
    set expected [exact $r $l $c $frequency]
    set result [lq::at $points $frequency]
    list [near [dict get $result l] [dict get $expected l]] [near [dict get $result q] [dict get $expected q]]
} -result {1 1}

test lq-second-vector {the vector is chosen by its group} -body {
    set path [file join $cases lq_rlc_two_vectors.txt]
    set first [lq::measure $path $f0 0]
    set second [lq::measure $path $f0 1]
    list [near [dict get $first l] [dict get $known l]] [near [dict get $second l] [dict get $known l]]
} -result {0 1}

test lq-double-l {a coil of twice the inductance is told apart} -body {
    set result [lq::measure [file join $cases lq_rlc_double_l.txt] $f0]
    list [near [dict get $result l] [dict get $known l]] [near [dict get $result srf] $known_srf]
} -result {0 0}

test lq-swapped {real and imaginary parts swapped are told apart} -body {
    set result [lq::measure [file join $cases lq_rlc_swapped.txt] $f0]
    list [near [dict get $result l] [dict get $known l]] [near [dict get $result q] [dict get $known q]]
} -result {0 0}

test lq-above-sweep {a sweep ending below resonance gives its top as a bound} -body {
    set result [lq::measure [file join $cases lq_rlc_below_srf.txt] $f0]
    list [dict get $result srf_found] [near [dict get $result srf] 1e10] [near [dict get $result l] [dict get $known l]]
} -result {0 1 1}

test lq-missing {a missing file fails} -body {
    lq::measure [file join $cases lq_no_such_file.txt] $f0
} -returnCodes error -match glob -result {no AC data at *}

test lq-garbled {a word in a number column fails} -body {
    lq::measure [file join $cases lq_garbled.txt] 3e8
} -returnCodes error -match glob -result {*is not a number}

test lq-truncated {a line cut short fails} -body {
    lq::measure [file join $cases lq_truncated.txt] 3e8
} -returnCodes error -match glob -result {*expected groups of frequency, real, imaginary}

test lq-outside {a frequency outside the sweep fails} -body {
    lq::measure [file join $cases lq_rlc_below_srf.txt] 2e10
} -returnCodes error -match glob -result {*outside the sweep*}

test lq-lowest-ascending {lowest resonance, lowest coil first} -body {
    lq::lowest_resonance {
        coil_ls {frequency 30e9 found 1}
        coil_lg {frequency 12e9 found 1}
        coil_ld {frequency 14e9 found 1}
    }
} -result {name coil_lg frequency 12e9 found 1}

test lq-lowest-descending {lowest resonance, lowest coil last} -body {
    lq::lowest_resonance {
        coil_ld {frequency 14e9 found 1}
        coil_ls {frequency 30e9 found 1}
        coil_lg {frequency 12e9 found 1}
    }
} -result {name coil_lg frequency 12e9 found 1}

test lq-lowest-bound {a bound below every crossing makes the result a bound} -body {
    lq::lowest_resonance {
        coil_lg {frequency 12e9 found 1}
        coil_ls {frequency 10e9 found 0}
    }
} -result {name coil_ls frequency 10e9 found 0}

test lq-lowest-crossing-under-bound {a crossing below a bound is the lowest} -body {
    lq::lowest_resonance {
        coil_ls {frequency 100e9 found 0}
        coil_lg {frequency 12e9 found 1}
    }
} -result {name coil_lg frequency 12e9 found 1}

test lq-lowest-empty {no coils fails} -body {
    lq::lowest_resonance {}
} -returnCodes error -result {no coils to compare}

cleanupTests
