package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib sweep.tcl]

test sweep-1 {sample sigma, known answer} -body {
    format %.4f [sweep::sigma {1 2 3 4}]
} -result 1.2910

test sweep-2 {one value has no spread} -body {
    sweep::sigma {3.0}
} -returnCodes error -match glob -result "*two values or more*"

set header draw,parked_code,running_code,parked_cycles,running_cycles,parked_mv,before_mv,running_mv,ota_offset_mv,mid_offset_mv,comp_offset_mv,lo_offset_mv
set draws {
    "0,3,1,63,62,-0.5,7.5,-1.0,0,0,0,8"
    "1,-2,-5,62,63,2.5,-20.0,13.0,0,0,0,-21"
    "2,0,0,63,61,-12.5,4.0,4.0,0,0,0,0.5"
}

test sweep-3 {largest magnitudes, count over the limit and most cycles of each search} -body {
    set figures [sweep::summary $header $draws 12.0]
    lmap name {parked_max parked_over before_max before_over running_max running_over parked_cycles running_cycles} {
        dict get $figures $name
    }
} -result {12.5 1 20.0 1 13.0 1 63 63}

test sweep-4 {the same draws in the other order give the same worst} -body {
    set figures [sweep::summary $header [lreverse $draws] 12.0]
    list [dict get $figures parked_max] [dict get $figures before_max] [dict get $figures running_max]
} -result {12.5 20.0 13.0}

test sweep-5 {a garbled draw fails} -body {
    sweep::summary $header [list "0,3,1,63,62,-0.5,7.5,-1.0,0,0,0,8" "1,-2,-5,62,63,abc,-20.0,13.0,0,0,0,-21"] 12.0
} -returnCodes error -match glob -result "*not a number*"

test sweep-6 {a short line fails} -body {
    sweep::summary $header [list "0,3,1,63,62,-0.5,7.5,-1.0,0,0,0,8" "1,-2,-5,62,63"] 12.0
} -returnCodes error -match glob -result "*short line*"

test sweep-7 {a header without the running residual fails} -body {
    sweep::summary draw,parked_code,parked_cycles,running_cycles,parked_mv,before_mv [list "0,3,63,62,-0.5,7.5"] 12.0
} -returnCodes error -match glob -result "*no column running_mv*"

# sample folders written by tests/cases/sweep_cases.tcl
set cases [file join $root tests cases sweep]

test sweep-8 {samples in seed order, 10 after 3} -body {
    set samples [sweep::samples [file join $cases good] typ run.log]
    list [dict keys $samples] [dict get $samples 10 lo_shift_mv] [dict get $samples 3 residual_mv]
} -result {{1 2 3 10} -2.0 -1.3}

test sweep-9 {LO shift of every seed, residual of the whole runs} -body {
    set running [sweep::running [sweep::samples [file join $cases good] typ run.log] 2]
    list [dict get $running lo_shift] [dict get $running residual]
} -result {{1 -6.1 2 3.5 3 0.25 10 -2.0} {1 0.42 3 -1.3}}

test sweep-10 {fewer whole runs than expected fails} -body {
    sweep::running [sweep::samples [file join $cases good] typ run.log] 3
} -returnCodes error -match glob -result "*residual_mv in 2 samples, not 3*"

test sweep-11 {a failed measure of the LO shift fails} -body {
    sweep::running [sweep::samples [file join $cases garbled] typ run.log] 1
} -returnCodes error -match glob -result "*no lo_shift_mv in sample 2*"

test sweep-12 {a whole run without its residual fails} -body {
    sweep::running [sweep::samples [file join $cases short] typ run.log] 2
} -returnCodes error -match glob -result "*residual_mv in 1 samples, not 2*"

test sweep-13 {a sample without its log fails} -body {
    sweep::samples [file join $cases nolog] typ run.log
} -returnCodes error -match glob -result "*no *typ_sample_2*run.log*"

test sweep-14 {a corner without samples fails} -body {
    sweep::samples [file join $cases good] ss run.log
} -returnCodes error -match glob -result "*no samples of ss*"

# Rf 1 kohm, R_bb 250 ohm, R_replica 500 ohm: noise gain 9 running against 5 with the replica, so a
# 1 mV OTA offset sigma gives 4 mV of the spread, and sqrt(100 / 3 - 16) mV is left
test sweep-15 {LO-induced spread, known answer} -body {
    set found [sweep::lo_sigma {-5 5 -5 5} 1e-3 1000 250 500]
    lmap name {sigma_lo shift_sigma gain_part_sigma} {format %.4f [dict get $found $name]}
} -result {4.1633 5.7735 4.0000}

test sweep-16 {R_bb and the replica exchanged give the same noise-gain part} -body {
    format %.4f [dict get [sweep::lo_sigma {-5 5 -5 5} 1e-3 1000 500 250] gain_part_sigma]
} -result 4.0000

test sweep-17 {a noise-gain part above the shift's spread leaves no LO-induced spread} -body {
    format %.4f [dict get [sweep::lo_sigma {-1 1} 1e-3 1000 250 500] sigma_lo]
} -result 0.0000

test sweep-18 {a garbled LO shift fails} -body {
    sweep::lo_sigma {-6.1 abc} 1e-3 1000 250 500
} -returnCodes error -match glob -result "*not a number*"

test sweep-19 {a missing resistance fails} -body {
    sweep::lo_sigma {-6.1 3.5} 1e-3 1000 {} 500
} -returnCodes error -match glob -result "*R_bb*not a resistance*"

test sweep-20 {an OTA offset missing from a sample fails} -body {
    sweep::each [sweep::samples [file join $cases good] typ run.log] vos_ota
} -returnCodes error -match glob -result "*no vos_ota in sample 1*"

cleanupTests
