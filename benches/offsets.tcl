# mismatch-driven parameters of the real-number model at one corner and seed, for make cal-sweep

set here [file dirname [file normalize [info script]]]
foreach library {ngspice rbb model} {
    source [file join $here lib $library.tcl]
}

set parameters [model::trim]
dict set parameters VOS_COMP [model::comparator]

dict for {name value} $parameters {
    puts [format "%s = %.9g" [string tolower $name] $value]
}
