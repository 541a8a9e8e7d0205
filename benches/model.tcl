# parameters of the real-number model at one corner, for make cal-sweep

set here [file dirname [file normalize [info script]]]
foreach library {ngspice tone rbb lna receiver model} {
    source [file join $here lib $library.tcl]
}

set termination [rbb::measure]
set r_bb [dict get $termination r_bb_ohm]
set r_replica [rbb::replica [dict get $termination cm_v]]
set lna [lna::measure]
set parameters [model::measure $lna $r_bb $r_replica]

dict for {name value} $parameters {
    puts [format "%s = %.9g" [string tolower $name] $value]
}
