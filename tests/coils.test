package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root coils hexcoil.tcl]

# Figures from "Frequency characteristics of hexagonal spiral thin-film
# inductors for contactless AC coupling": Table 1 (L at 2 GHz, 300 x 300 um,
# 15 um lines at 15 um space), Section 2.1.1 (total trace length) and
# Section 2.2 (10 um lines at 5 um space, 4.5 turns, same footprint).
# The paper's 300 um footprint is taken as dout, across the flats of the hexagon.
set table1 {
    square  2   1.34
    square  2.5 1.44
    square  3   1.58
    hexagon 2   1.09
    hexagon 2.5 1.28
    hexagon 3   1.43
}
set length_square_2p5 1702.5
set length_hexagon_3 1541.43
set section22_l 3.54

# The current-sheet expression is quoted within a few percent of field
# solvers for space up to three widths. 10 % also covers the rise of an L
# read at 2 GHz below a 20 GHz resonance (1 %, 3 % in Section 2.2) and the
# feed lines that a trace length may or may not include.
set tolerance 0.10

proc paper {shape turns} {
    foreach {s n l} $::table1 {
        if {$s eq $shape && $n == $turns} {return $l}
    }
    error "no $turns-turn $shape in Table 1"
}

proc compare {computed paper} {
    set error [expr {($computed - $paper) / $paper}]
    if {abs($error) <= $::tolerance} {return within}
    return [format "off by %+.1f %% (computed %.4g, paper %.4g)" [expr {100 * $error}] $computed $paper]
}

# inductance of the stated geometry
foreach {shape turns paper} $table1 {
    test coils-table1-$shape-$turns "L of the $turns-turn $shape of Table 1" -body {
        compare [hexcoil::inductance $shape 300 $turns 15 15] $paper
    } -result within
}

test coils-section22 {L of the 4.5-turn hexagon of Section 2.2} -body {
    compare [hexcoil::inductance hexagon 300 4.5 10 5] $section22_l
} -result within

# trace length of the stated geometry
test coils-length-square-2.5 {trace of the 2.5-turn square, Section 2.1.1} -body {
    compare [hexcoil::trace_length square 300 2.5 15 15] $length_square_2p5
} -result within

test coils-length-hexagon-3 {trace of the 3-turn hexagon, Section 2.1.1} -body {
    compare [hexcoil::trace_length hexagon 300 3 15 15] $length_hexagon_3
} -result within

# hexagon against square on the same footprint, where the footprint cancels
foreach turns {2 2.5 3} {
    test coils-ratio-$turns "hexagon to square L at $turns turns, Table 1" -body {
        set computed [expr {[hexcoil::inductance hexagon 300 $turns 15 15]
                            / [hexcoil::inductance square 300 $turns 15 15]}]
        compare $computed [expr {[paper hexagon $turns] / [paper square $turns]}]
    } -result within
}

test coils-ratio-length {3-turn hexagon to 2.5-turn square trace, Section 2.1.1} -body {
    set computed [expr {[hexcoil::trace_length hexagon 300 3 15 15]
                        / [hexcoil::trace_length square 300 2.5 15 15]}]
    compare $computed [expr {$length_hexagon_3 / $length_square_2p5}]
} -result within

# geometry taken from the paper's own trace lengths instead of its footprint
test coils-implied-hexagon-3 {L of the 3-turn hexagon sized by its trace length} -body {
    set davg [expr {$length_hexagon_3 / (2 * sqrt(3) * 3)}]
    set dout [expr {$davg + 3 * 15 + 2 * 15}]
    compare [hexcoil::inductance hexagon $dout 3 15 15] 1.43
} -result within

test coils-implied-square-2.5 {L of the 2.5-turn square sized by its trace length} -body {
    set davg [expr {$length_square_2p5 / (4 * 2.5)}]
    set dout [expr {$davg + 2.5 * 15 + 1.5 * 15}]
    compare [hexcoil::inductance square $dout 2.5 15 15] 1.44
} -result within

# the hexagon needs less trace than a square of the same L, turns, width and space
foreach {name inductance turns width space} $hexcoil::coils {
    test coils-shorter-$name "hexagonal $name needs less trace than a square" -body {
        set lengths [hexcoil::square_comparison $inductance $turns $width $space]
        expr {[dict get $lengths hexagon] < [dict get $lengths square]}
    } -result 1
}

test coils-shorter-paper {the 3-turn hexagon of Table 1 against a square of its L} -body {
    set inductance [hexcoil::inductance hexagon 300 3 15 15]
    set lengths [hexcoil::square_comparison $inductance 3 15 15]
    expr {[dict get $lengths hexagon] < [dict get $lengths square]}
} -result 1

# generator against its targets
foreach {name inductance width} {coil_lg 3.7 5.0 coil_ls 1.0 8.0 coil_ld 3.5 5.0} {
    test coils-model-$name "$name model holds its inductance and width, Q at most 10" -body {
        set model [dict get [hexcoil::models] $name]
        set reactance [expr {2 * acos(-1) * 2.44e9 * [dict get $model inductance] * 1e-9}]
        set q [expr {$reactance / [dict get $model r_series]}]
        list [dict get $model inductance] [dict get $model width] \
            [expr {$q <= 10.0 + 1e-9}] [expr {abs($q - min(10.0, [dict get $model q_trace])) < 1e-6}] \
            [expr {[dict get $model turns] >= 3.5}]
    } -result [list $inductance $width 1 1 1]
}

test coils-inductance-square {a square spiral of known L by the current-sheet formula} -body {
    # dout 200 um, din 100 um, 5 turns: rho 1/3, davg 150 um
    set expected [expr {4e-4 * acos(-1) * 25 * 150 * 1.27 / 2 * (log(2.07 * 3) + 0.18 / 3 + 0.13 / 9)}]
    set computed [hexcoil::inductance square 200 5 8 2.5]
    expr {abs($computed - $expected) < 1e-9 * $expected}
} -result 1

# substrate plate over the footprint, for a 200 um hexagon with a 100 um opening:
# sqrt(3)/2 (200^2 - 100^2) = 25980.8 um2, and 0.036301 fF/um (er 4.1) x 1.15 x 25980.8
# / 11.23 um = 96.58 fF. A 12 um gap is wider than the height, so the plate is the
# trace alone: 0.036301 x 1.15 x 5 um x 1000 um / 11.23 um = 18.59 fF.
proc near {computed expected} {
    expr {abs($computed - $expected) <= 1e-3 * abs($expected)}
}

test coils-footprint {area of a hexagonal winding between its flats} -body {
    near [hexcoil::footprint 200 100] 25980.8
} -result 1

test coils-plate-footprint {plate over the footprint where the gaps are below the height} -body {
    set substrate [hexcoil::substrate 200 100 5 3 1000]
    list [dict get $substrate basis] [near [dict get $substrate plate] 96.58]
} -result {footprint 1}

test coils-plate-trace {plate under the trace alone where the gaps exceed the height} -body {
    set substrate [hexcoil::substrate 200 100 5 12 1000]
    list [dict get $substrate basis] [near [dict get $substrate plate] 18.59]
} -result {trace 1}

test coils-footprint-reversed {an opening larger than the outer size fails} -body {
    hexcoil::footprint 100 200
} -returnCodes error -match glob -result {inner opening*}

foreach name {coil_lg coil_ls coil_ld} {
    test coils-plate-$name "$name counts its footprint, which exceeds its trace" -body {
        set model [dict get [hexcoil::models] $name]
        set trace [expr {[dict get $model width] * [dict get $model length]}]
        set area [hexcoil::footprint [dict get $model dout] [dict get $model din]]
        list [dict get $model plate_basis] [expr {$area > $trace}]
    } -result {footprint 1}
}

test coils-no-fit {a spiral that does not fit fails} -body {
    hexcoil::inductance hexagon 100 5 10 5
} -returnCodes error -match glob -result {spiral does not fit*}

test coils-unknown-shape {an unknown shape fails} -body {
    hexcoil::inductance octagon 300 3 15 15
} -returnCodes error -match glob -result {unknown spiral shape*}

test coils-deterministic {the generator writes the committed models} -body {
    set directory [file join [tcltest::temporaryDirectory] coils_[pid]]
    hexcoil::write $directory
    set same {}
    foreach name {coil_lg coil_ls coil_ld} {
        set handles [list [open [file join $directory $name.spice]] [open [file join $root coils $name.spice]]]
        set texts [lmap handle $handles {read $handle}]
        foreach handle $handles {close $handle}
        lappend same [expr {[lindex $texts 0] eq [lindex $texts 1]}]
    }
    file delete -force $directory
    set same
} -result {1 1 1}

cleanupTests
