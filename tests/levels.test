package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# the figures block of benches/levels.sp on operating points typed here

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]

proc figures_block {} {
    set handle [open [file join $::root benches levels.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {\n(\* figures\n.*?\n\.endc)\n} $text -> block]} {
        error "benches/levels.sp has no figures block"
    }
    return $block
}

# lifts in mV at codes -32, -1, 0, +31 over an output common mode of 0.3 V; a code listed in
# failed has no operating point, and a lift given as a word is typed into the deck as it is
proc levels {lifts {failed {}}} {
    set lines [list "levels figures" "r1 a 0 1" "v1 a 0 1" ".control" "op"]
    foreach code {0 31 32 63} lift $lifts {
        set ok [expr {$code in $failed ? 0 : 1}]
        if {[string is double -strict $lift]} {
            set lift [expr {0.3 + $lift / 1000.0}]
        }
        lappend lines "set ok_$code = $ok" "set cm_out_$code = 0.3" "set cm_in_$code = $lift" \
            "set ron_$code = 12" "set vov_$code = 0.4"
    }
    lappend lines [figures_block] ".end"

    set dir [makeDirectory levels]
    set deck [file join $dir levels.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec sh -c "cd '$dir' && exec ngspice -b levels.sp >out.txt 2>err.txt"}
    set out [viewFile out.txt $dir]
    set err [viewFile err.txt $dir]
    ngspice::check levels $out $err $deck
    return [ngspice::figure $out cm_lift_mv]
}

test levels-negative-first {a negative lift at the first code outweighs smaller positive ones} -body {
    format %.3f [levels {-25 3 5 10}]
} -result -25.000

test levels-negative-last {the same lifts in the other order} -body {
    format %.3f [levels {10 5 3 -25}]
} -result -25.000

test levels-positive {a positive lift outweighs a smaller negative one} -body {
    format %.3f [levels {-10 25 0 4}]
} -result 25.000

test levels-positive-swapped {the same lifts in the other order} -body {
    format %.3f [levels {4 0 25 -10}]
} -result 25.000

test levels-all-negative {with every lift negative the largest magnitude is kept, not the maximum} -body {
    format %.3f [levels {-2 -7 -3 -1}]
} -result -7.000

test levels-scale {the figure is in mV, so a lift of 12 mV is neither 6 nor 24} -body {
    format %.3f [levels {0 12 0 0}]
} -result 12.000

test levels-no-operating-point {a code without an operating point withholds the figure} -body {
    levels {1 2 3 4} 31
} -returnCodes error -match glob -result {*figures withheld*}

test levels-garbled {a garbled operating point fails} -body {
    levels {1 garbled 3 4}
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
