package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop.tcl]
set cases [file join $root tests cases]

# closed form for gain / ((1 + s/p1)(1 + s/p2)): |T| = 1 is a quadratic in f^2
proc two_pole_margin {gain p1 p2 {sign 1}} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set fc [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set degrees [expr {180 / acos(-1)}]
    set pm [expr {180 - atan($fc / $p1) * $degrees - $sign * atan($fc / $p2) * $degrees}]
    return [list $pm $fc]
}

proc margin_of {name {vector t}} {
    global cases
    set data [loop::read [file join $cases $name]]
    return [loop::margin [loop::column $data frequency] [loop::column $data $vector]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# margins against the closed form

test two-pole-margin {a two-pole loop gives its closed-form margin and crossover} -body {
    lassign [margin_of loop_two_pole.data] pm fc
    lassign [two_pole_margin 1000 1e4 2e7] expected_pm expected_fc
    list [near $pm $expected_pm 0.3] [near [expr {$fc / $expected_fc}] 1 0.01]
} -result {1 1}

test two-pole-gain-doubled {twice the gain moves the margin beyond tolerance} -body {
    lassign [margin_of loop_two_pole_gain2.data] pm
    lassign [two_pole_margin 1000 1e4 2e7] nominal
    lassign [two_pole_margin 2000 1e4 2e7] expected
    list [near $pm $expected 0.3] [expr {abs($pm - $nominal) > 3}]
} -result {1 1}

test right-half-plane-pole {a pole moved to the right half plane changes the margin} -body {
    lassign [margin_of loop_rhp_pole.data] pm
    lassign [two_pole_margin 1000 1e4 2e7] nominal
    lassign [two_pole_margin 1000 1e4 2e7 -1] expected
    list [near $pm $expected 0.3] [expr {abs($pm - $nominal) > 3}]
} -result {1 1}

test inverted-loop {a loop gain of the wrong sign is refused} -body {
    margin_of loop_inverted.data
} -returnCodes error -match glob -result {*negative at the lowest frequency*}

# Middlebrook combination

test middlebrook-combination {voltage and current injection ratios combine to A / (1 + Zout/Zin)} -body {
    set data [loop::read [file join $cases loop_middlebrook.data]]
    set t [loop::combine [loop::column $data tv] [loop::column $data ti]]
    lassign [loop::margin [loop::column $data frequency] $t] pm
    lassign [two_pole_margin [expr {1000 / 1.25}] 1e4 2e7] expected
    lassign [two_pole_margin 1000 1e4 2e7] unloaded
    list [near [lindex $t 0 0] 800 0.01] [near $pm $expected 0.3] [expr {abs($pm - $unloaded) > 1}]
} -result {1 1 1}

test voltage-injection-alone {the voltage ratio alone reads the loaded loop wrongly} -body {
    set data [loop::read [file join $cases loop_middlebrook.data]]
    lassign [loop::margin [loop::column $data frequency] [loop::column $data tv]] pm
    lassign [two_pole_margin [expr {1000 / 1.25}] 1e4 2e7] expected
    expr {abs($pm - $expected) > 1}
} -result 1

# worst of several

test two-crossings {the worse of two unity crossings is taken} -body {
    lassign [margin_of loop_two_crossings.data] first
    lassign [margin_of loop_two_crossings_swapped.data] second
    list [near $first 30 0.01] [near $second 30 0.01]
} -result {1 1}

test worst-both-orders {the lower of two figures, in either order} -body {
    list [loop::worst 61.5 48.2] [loop::worst 48.2 61.5]
} -result {48.2 48.2}

test worst-not-a-number {a figure that is not a number is refused} -body {
    loop::worst 61.5 {}
} -returnCodes error -match glob -result {*not a number*}

# corner and unity gain

test one-pole-corner {the -3 dB point of a 1.5 MHz pole} -body {
    set data [loop::read [file join $cases corner_one_pole.data]]
    set f [loop::corner [loop::column $data frequency] [loop::column $data h]]
    near [expr {$f / 1.5e6}] 1 0.01
} -result 1

test unity-crossover {unity gain of a two-pole loop} -body {
    set data [loop::read [file join $cases loop_two_pole.data]]
    set f [loop::unity [loop::column $data frequency] [loop::column $data t]]
    lassign [two_pole_margin 1000 1e4 2e7] -> expected
    near [expr {$f / $expected}] 1 0.01
} -result 1

# broken input

test missing-file {a missing file fails} -body {
    margin_of no_such_case.data
} -returnCodes error -match glob -result {*no_such_case.data*}

test garbled-number {a mangled number fails} -body {
    margin_of loop_garbled.data
} -returnCodes error -match glob -result {*not a number*}

test short-row {a row short of columns fails} -body {
    margin_of loop_short_row.data
} -returnCodes error -match glob -result {*columns*}

test header-only {a header without data fails} -body {
    margin_of loop_header_only.data
} -returnCodes error -match glob -result {*fewer than two rows*}

test missing-vector {a vector that the file lacks fails} -body {
    margin_of loop_two_pole.data tv
} -returnCodes error -match glob -result {*no vector tv*}

cleanupTests
