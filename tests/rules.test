package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout rules.py]

# layouts are written at test time and never kept
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set cases [file join $temporary kasrx-rules-[pid]]
exec $python [file join $root tests cases rules_cases.py] $cases

proc case {name} {
    file join $::cases $name
}

proc run {args} {
    exec $::python $::script {*}$args 2>@1
}

proc figures {args} {
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [run {*}$args]] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {name args} {
    dict get [figures {*}$args] $name
}

# metal layer count, then the total
proc spacing {metal name} {
    set figures [figures [case $name.gds]]
    list [dict get $figures ${metal}_wide_space_violations] [dict get $figures wide_space_violations]
}

# LU.b

test rules-lub-near {N+ whose farthest part is 15 um from a tie} -body {
    figure lub_violations [case lub_near.gds]
} -result 0

test rules-lub-far {N+ 25 um from a tie} -body {
    figure lub_violations [case lub_far.gds]
} -result 1

test rules-lub-partial {N+ reaching from 14 to 25 um fails on its far part} -body {
    figure lub_violations [case lub_partial.gds]
} -result 1

test rules-lub-two-far {two N+ areas beyond reach on either side of the tie} -body {
    figure lub_violations [case lub_two_far.gds]
} -result 2

test rules-lub-well {N+ inside an NWell with no tie in the cell} -body {
    figure lub_violations [case lub_well.gds]
} -result 0

test rules-lub-diagonal-in {N+ corner 19.66 um from the tie corner} -body {
    figure lub_violations [case lub_diagonal_in.gds]
} -result 0

test rules-lub-diagonal-out {N+ corner 20.51 um from the tie corner, which a square sizing would pass} -body {
    figure lub_violations [case lub_diagonal_out.gds]
} -result 1

test rules-lub-untied {P+ outside the well without a contact is no tie} -body {
    figure lub_violations [case lub_untied.gds]
} -result 1

test rules-lub-tie-in-well {P+ with a contact inside an NWell is no substrate tie} -body {
    figure lub_violations [case lub_tie_in_well.gds]
} -result 1

test rules-lub-place {a violation names its cell and the N+ area} -body {
    run [case lub_far.gds]
} -match glob -result {*violation: lub_far LU.b, N+ area 2.000 x 1.000 um at (25.000, 0.500) um*}

# space beside wide lines

test rules-m1-close {Metal1 0.5 um wide, neighbour at 0.21 um over 2 um} -body {
    spacing metal1 m1_close
} -result {1 1}

test rules-m1-close-left {the same neighbour on the other side, given first} -body {
    spacing metal1 m1_close_left
} -result {1 1}

test rules-m1-clear {Metal1 neighbour at 0.23 um} -body {
    spacing metal1 m1_clear
} -result {0 0}

test rules-m1-short {Metal1 neighbour at 0.21 um over 0.8 um} -body {
    spacing metal1 m1_short
} -result {0 0}

test rules-m1-run-exact {Metal1 neighbour at 0.21 um over exactly 1 um} -body {
    spacing metal1 m1_run_exact
} -result {0 0}

test rules-m1-exact {a Metal1 line of exactly 0.3 um is not wide} -body {
    spacing metal1 m1_exact
} -result {0 0}

test rules-m1-both-wide {two wide Metal1 lines at 0.21 um} -body {
    spacing metal1 m1_both_wide
} -result {1 1}

test rules-m1-two-sides {neighbours at 0.21 um on both sides of one wide line} -body {
    spacing metal1 m1_two_sides
} -result {2 2}

test rules-m1-huge-close {one gap under both the 0.22 and the 0.6 um rule counts once} -body {
    spacing metal1 m1_huge_close
} -result {1 1}

test rules-m2-close {Metal2 neighbour at 0.23 um is under the 0.24 um of Metal2 to Metal5} -body {
    list {*}[spacing metal2 m2_close] [figure metal1_wide_space_violations [case m2_close.gds]]
} -result {1 1 0}

test rules-m3-huge {Metal3 lines 11 um wide at 0.5 um over 12 um} -body {
    spacing metal3 m3_huge
} -result {1 1}

test rules-m3-huge-short {Metal3 at 0.5 um over 9 um only} -body {
    spacing metal3 m3_huge_short
} -result {0 0}

test rules-tm2-long {TopMetal2 at 4 um beside a 6 um line over 60 um} -body {
    spacing topmetal2 tm2_long
} -result {1 1}

test rules-tm2-short {TopMetal2 at 4 um beside a 6 um line over 40 um} -body {
    spacing topmetal2 tm2_short
} -result {0 0}

test rules-tm2-inductor {a wide TopMetal2 line under IND is left out, as in the kit's TM2.bR} -body {
    spacing topmetal2 tm2_inductor
} -result {0 0}

test rules-space-place {a violation names its cell, layer and gap} -body {
    run [case m1_close.gds]
} -match glob -result {*violation: m1_close metal1 wide-line space at (0.605, 1.033) um, gap box 0.210 x 2.066 um*}

# MIM area

test rules-mim {two plates of 200 and 900 um2 in the TIA} -body {
    set figures [figures [case mim_tia.gds]]
    list [dict get $figures mim_area_um2] [dict get $figures kasrx_tia_mim_um2]
} -result {1100.00 1100.00}

# several cells, given in both orders

test rules-order-mim {mim_area_um2 is the TIA's whichever file comes first} -body {
    set forward [figures [case mim_tia.gds] [case mim_dac.gds]]
    set backward [figures [case mim_dac.gds] [case mim_tia.gds]]
    list [dict get $forward mim_area_um2] [dict get $backward mim_area_um2] \
        [dict get $forward kasrx_dac_mim_um2] [dict get $backward kasrx_dac_mim_um2]
} -result {1100.00 1100.00 25.00 25.00}

test rules-order-lub {LU.b counts of 1 and 2 add up in either order} -body {
    set forward [figures [case lub_far.gds] [case lub_two_far.gds]]
    set backward [figures [case lub_two_far.gds] [case lub_far.gds]]
    list [dict get $forward lub_violations] [dict get $backward lub_violations] \
        [dict get $forward lub_two_far_lub_violations] [dict get $backward lub_far_lub_violations]
} -result {3 3 2 1}

test rules-order-space {wide-line counts of 1 and 2 add up in either order} -body {
    set forward [figures [case m1_close.gds] [case m1_two_sides.gds]]
    set backward [figures [case m1_two_sides.gds] [case m1_close.gds]]
    list [dict get $forward wide_space_violations] [dict get $backward wide_space_violations] \
        [dict get $forward m1_two_sides_wide_space_violations] [dict get $backward m1_close_wide_space_violations]
} -result {3 3 2 1}

# cells below the top

test rules-nested-top {the top cell is measured flattened, through a rotated instance} -body {
    set figures [figures [case nested.gds]]
    list [dict get $figures nested_top_lub_violations] [dict get $figures nested_top_wide_space_violations]
} -result {1 1}

test rules-nested-cells {named cells are measured alone} -body {
    set figures [figures --cell part_far --cell part_close [case nested.gds]]
    list [dict get $figures part_far_lub_violations] [dict get $figures part_far_wide_space_violations] \
        [dict get $figures part_close_lub_violations] [dict get $figures part_close_wide_space_violations] \
        [dict exists $figures nested_top_lub_violations]
} -result {1 0 0 1 0}

test rules-nested-missing {a named cell that no file holds fails} -body {
    run --cell kasrx_tia [case nested.gds]
} -returnCodes error -match glob -result {*no cell kasrx_tia in*}

# inputs that must fail

test rules-missing {a missing GDS fails} -body {
    run [case missing.gds]
} -returnCodes error -match glob -result {*missing.gds: no such file*}

test rules-garbled {a text file named .gds fails} -body {
    run [case garbled.gds]
} -returnCodes error -match glob -result {*garbled.gds: not a GDS file*}

test rules-truncated {a GDS cut in half fails} -body {
    run [case truncated.gds]
} -returnCodes error -match glob -result {rules: *truncated.gds*}

test rules-missing-among-good {a missing file fails beside good ones and prints no figure} -body {
    catch {run [case lub_near.gds] [case missing.gds]} output
    regexp -line {^lub_violations = } $output
} -result 0

test rules-no-activ {a cell without Activ fails} -body {
    run [case no_activ.gds]
} -returnCodes error -match glob -result {*no_activ: no Activ*}

test rules-map-without-mim {a technology map without MIM fails} -body {
    run --map [case no_mim.lyp] [case lub_near.gds]
} -returnCodes error -match glob -result {*has no MIM.drawing*}

test rules-twice {a cell given twice fails} -body {
    run [case lub_near.gds] [case lub_near.gds]
} -returnCodes error -match glob -result {*cell lub_near is given twice*}

file delete -force $cases
cleanupTests
