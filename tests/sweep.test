package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib sweep.tcl]

test sweep-1 {sample sigma, known answer} -body {
    format %.4f [sweep::sigma {1 2 3 4}]
} -result 1.2910

test sweep-2 {one value has no spread} -body {
    sweep::sigma {3.0}
} -returnCodes error -match glob -result "*two values or more*"

set draws {
    "0,3,63,-0.5,-1.0,0,0,0"
    "1,-2,62,2.5,13.0,0,0,0"
    "2,0,63,-12.5,4.0,0,0,0"
}

test sweep-3 {largest magnitudes, count over the limit and most cycles} -body {
    set figures [sweep::summary $draws 12.0]
    list [dict get $figures parked_max] [dict get $figures parked_over] \
        [dict get $figures running_max] [dict get $figures running_over] [dict get $figures cycles]
} -result {12.5 1 13.0 1 63}

test sweep-4 {the same draws in the other order give the same worst} -body {
    set figures [sweep::summary [lreverse $draws] 12.0]
    list [dict get $figures parked_max] [dict get $figures running_max]
} -result {12.5 13.0}

test sweep-5 {a garbled draw fails} -body {
    sweep::summary [list "0,3,63,-0.5,-1.0" "1,2,63,abc,1.0"] 12.0
} -returnCodes error -match glob -result "*not a number*"

test sweep-6 {a short line fails} -body {
    sweep::summary [list "0,3,63,-0.5,-1.0" "1,2,63"] 12.0
} -returnCodes error -match glob -result "*short line*"

cleanupTests
