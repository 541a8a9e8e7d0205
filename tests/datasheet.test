package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build tests datasheet]

# the results table of doc/datasheet.py on a values.csv written here
proc results {lines rows} {
    global root run
    file delete -force $run
    file mkdir [file join $run spec]
    set handle [open [file join $run spec values.csv] w]
    puts $handle "row,where,value,unit,netlist"
    puts $handle [join $lines \n]
    close $handle
    exec python3 -c "import sys; sys.path.insert(0, '[file join $root doc]'); import datasheet; print(datasheet.results('$run', $rows))" 2>@1
}

set offset {[{'name': 'residual_offset', 'figure': 'offset.residual_mv', 'max': 12, 'unit': 'mV'}]}
set gain {[{'name': 'conversion_gain', 'figure': 'rx.gain_db', 'min': 28, 'unit': 'dB'}]}

test datasheet-1 {worst of samples under a max, in both orders} -body {
    set first [results {{residual_offset,slow temp=85 sample 1,1.5,mV,x} {residual_offset,slow temp=85 sample 2,3.31,mV,x}} $offset]
    set second [results {{residual_offset,slow temp=85 sample 1,3.31,mV,x} {residual_offset,slow temp=85 sample 2,1.5,mV,x}} $offset]
    list [regexp {3\.31 \(worst of 2\)} $first] [regexp {3\.31 \(worst of 2\)} $second]
} -result {1 1}

test datasheet-2 {a min row keeps the lowest, and each corner its own column} -body {
    set table [results {{conversion_gain,typ,44.25,dB,x} {conversion_gain,slow,42.11,dB,x} {conversion_gain,fast,45.14,dB,x}} $gain]
    regexp {conversion_gain\s+at least 28 dB\s+44\.25\s+42\.11\s+45\.14\s+dB\s+extracted} $table
} -result 1

test datasheet-3 {a row without a value fails} -body {
    results {{conversion_gain,typ,44.25,dB,x}} $offset
} -returnCodes error -match glob -result "*row residual_offset has no value*"

cleanupTests
