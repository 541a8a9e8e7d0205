# Runs every tests/*.test file in its own tclsh and prints one closing line.
# A failure named in tests/misses is a listed miss: printed, and not counted as failed.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set missed {}
set held {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, so the file counts as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
        }
    }
    foreach test $misses {
        if {[regexp -line "^\\+\\+\\+\\+ $test PASSED" $output]} {lappend held $test}
    }
    if {$status && $fail == 0} {
        puts "$name: exited with an error"
        incr failed
    }
}

foreach test $missed {puts "listed miss: $test"}
foreach test $held {puts "listed miss now passes, remove it from tests/misses: $test"}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
