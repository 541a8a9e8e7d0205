# residual offset with the LO running and the LNA on, antenna terminated, no tone; with the
# argument short, only the parked search and 0.5 us of running LO, for lo_shift_mv

set here [file dirname [file normalize [info script]]]
foreach library {ngspice tone rbb sequence} {
    source [file join $here lib $library.tcl]
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {[lindex $argv 0] eq "short"} {
    set run [sequence::run offset_running $sequence::running_start {}]
} else {
    # residual read 0.5 us after lna_on, over 0.3 us
    set read_start [expr {$sequence::lna_start + 0.5e-6}]
    set read_stop [expr {$read_start + 0.3e-6}]
    set run [sequence::run offset_running $read_stop {}]
    set residual [sequence::differential [dict get $run data] $read_start $read_stop]
    report residual_mv [expr {1e3 * abs($residual)}]
    report residual_signed_mv [expr {1e3 * $residual}]
}
dict for {name value} $run {
    if {$name ne "data"} {report $name $value}
}
