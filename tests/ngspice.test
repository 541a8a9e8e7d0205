package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# ngspice::check on output and error-stream texts typed here, in the shapes ngspice 45 prints

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]

test ngspice-check-clean {a log with figures only passes} -body {
    ngspice::check deck "Circuit: deck\ngain = 3.2\n" "" deck.log
} -result {}

test ngspice-check-recovered {a singular-matrix warning recovered by gmin stepping passes} -body {
    ngspice::check deck "gain = 3.2\n" "Warning: singular matrix:  check node x1.n5\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" deck.log
} -result {}

test ngspice-check-source {warnings through failed gmin steps recovered by source stepping pass} -body {
    ngspice::check deck "gain = 3.2\n" "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: singular matrix:  check node x1.n6\n\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n" deck.log
} -result {}

test ngspice-check-optran {warnings recovered by the transient op pass} -body {
    ngspice::check deck "gain = 3.2\n" "Warning: singular matrix:  check node x1.n5\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: singular matrix:  check node x1.n5\n\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" deck.log
} -result {}

test ngspice-check-unrecovered {a singular-matrix warning with no completed stepping fails} -body {
    ngspice::check deck "" "Warning: singular matrix:  check node x1.n5\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-recovery-before {a completed stepping before the warning does not recover it} -body {
    ngspice::check deck "" "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x1.n5\n" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-recovery-later {a completed stepping of a later search does not recover an earlier warning} -body {
    ngspice::check deck "" "Warning: singular matrix:  check node x1.n5\n\ntrouble with node \"x1.n5\"\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-out {a singular-matrix line in the output stream fails} -body {
    ngspice::check deck "Warning: singular matrix:  check node x1.n5\nNote: Dynamic gmin stepping completed\n" "" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-meas {a failed measure, whose vector keeps its earlier value, fails} -body {
    ngspice::check deck "t1                  =  1.500000e-09\n meas tran t1 when v(a)=2 rise=1 failed!\nt1 = 1.500000e-09\n" "\nError: measure  t1  when(WHEN) : out of interval\n" deck.log
} -returnCodes error -match glob -result {*t1*}

test ngspice-check-meas-out {the output stream's line of a failed measure fails on its own} -body {
    ngspice::check deck "t1                  =  1.500000e-09\n meas tran t1 when v(a)=2 rise=1 failed!\nt1 = 1.500000e-09\n" "" deck.log
} -returnCodes error -match glob -result {*'* meas tran t1 when v(a)=2 rise=1 failed!'*}

test ngspice-check-error {an error line fails, named whole} -body {
    ngspice::check deck "" "Error: no such vector v(out)\n" deck.log
} -returnCodes error -match glob -result {*'Error: no such vector v(out)'*}

test ngspice-check-aborted {an aborted run fails, its line named whole} -body {
    ngspice::check deck "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n" "" deck.log
} -returnCodes error -match glob -result {*'doAnalyses: TRAN:  Timestep too small'*}

# ngspice::points on rusage reports in the shape ngspice 45 prints

set report "Transient timepoints = 66338\nAccepted timepoints = 52852\nRejected timepoints = 13486\nTotal analysis time (seconds) = 179.673\nTransient analysis time = 179.354\nTransient load time = 153.409\n"

test ngspice-points-read {accepted and rejected points and the transient's CPU seconds, not the total's} -body {
    set found [ngspice::points rx $report]
    list [dict get $found accepted] [dict get $found rejected] [dict get $found cpu_s]
} -output "rx_accepted = 52852\nrx_rejected = 13486\nrx_cpu_s = 179.354\n" -result {52852 13486 179.354}

test ngspice-points-swapped {rejected points are not taken for accepted ones} -body {
    set found [ngspice::points rx "Rejected timepoints = 5\nAccepted timepoints = 700\nTransient analysis time = 1.5\n"]
    list [dict get $found accepted] [dict get $found rejected]
} -output "rx_accepted = 700\nrx_rejected = 5\nrx_cpu_s = 1.5\n" -result {700 5}

test ngspice-points-missing {a log without the rusage report fails} -body {
    ngspice::points rx "gain = 3.2\n"
} -returnCodes error -match glob -result {*accepted*}

test ngspice-points-two-runs {two transients in one log are not read as one} -body {
    ngspice::points rx "$report$report"
} -returnCodes error -match glob -result {*2 lines*}

cleanupTests
