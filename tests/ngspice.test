package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# ngspice::check on log texts typed here, in the shapes ngspice 45 prints

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]

test ngspice-check-clean {a log with figures only passes} -body {
    ngspice::check deck "Circuit: deck\ngain = 3.2\n" deck.log
} -result {}

test ngspice-check-recovered {a singular-matrix warning recovered by gmin stepping passes} -body {
    ngspice::check deck "Warning: singular matrix:  check node x1.n5\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ngain = 3.2\n" deck.log
} -result {}

test ngspice-check-unrecovered {a singular-matrix warning with no completed stepping fails} -body {
    ngspice::check deck "Warning: singular matrix:  check node x1.n5\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-recovery-before {a completed stepping before the warning does not recover it} -body {
    ngspice::check deck "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x1.n5\n" deck.log
} -returnCodes error -match glob -result {*singular matrix*}

test ngspice-check-error {an error line fails} -body {
    ngspice::check deck "Error: no such vector v(out)\n" deck.log
} -returnCodes error -match glob -result {*'Error'*}

test ngspice-check-aborted {an aborted run fails} -body {
    ngspice::check deck "doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n" deck.log
} -returnCodes error -match glob -result {*imestep too small*}

cleanupTests
