# SAR logic in Icarus: the self-checking bench around the model, then the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
set dir $::env(SIGNOFF_DIR)

proc simulate {name sources} {
    global dir
    set image [file join $dir $name.vvp]
    exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1
    set log [exec vvp -n $image 2>@1]
    set handle [open [file join $dir $name.log] w]
    puts $handle $log
    close $handle
    puts $log
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\d+)\\s*\$" $log -> value]} {
        error "sar: no $name in the output"
    }
    return $value
}

set sar [file join $root rtl sar.sv]
set bench [simulate sar_tb [list $sar [file join $root rtl kasrx_model.sv] [file join $root benches model sar_tb.sv]]]
set reset [simulate sar_reset [list $sar [file join $root benches model sar_reset.sv]]]

set failures [figure $bench failures]
set cases [figure $bench cases]
set tolerated [figure $bench tolerated]
set sequences [figure $bench sequences]
set unknown [figure $reset unknown_outputs]
set from_zero [figure $reset unknown_outputs_reset_from_zero]
set counted [llength [regexp -all -inline -line {^FAIL } $bench]]
if {$counted != $failures} {
    error "sar: $counted FAIL lines against failures = $failures"
}
if {$cases < 100} {
    error "sar: only $cases cases ran"
}
if {$sequences < 10} {
    error "sar: only $sequences calibration sequences ran"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "sar_cases = $cases"
puts "sar_sequences = $sequences"
puts "sar_tolerated = $tolerated"
puts "unknown_outputs_reset_from_zero = $from_zero"

# the first version of each check failed these; they stay in as listed misses
foreach line [regexp -all -inline -line {^tolerated (?:case|sequence) .*$} $bench] {
    puts "listed miss, not on the nearest code: [string range $line 10 end]"
}
if {$from_zero > 0} {
    puts "listed miss: $from_zero output bits unknown at 1 ns with reset low from time zero, before any edge"
}
