# slack and route violations from OpenROAD's reports

namespace eval flow {}

proc flow::text {path} {
    if {![file isfile $path]} {error "flow: no report $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# worst slack of each path type (max, min) in the paths of report_checks
proc flow::slacks {path} {
    set worst [dict create]
    set type ""
    set number 0
    foreach line [split [flow::text $path] \n] {
        incr number
        if {[regexp {^\s*Startpoint:} $line]} {
            if {$type ne ""} {error "flow: $path line $number: a path of type $type has no slack"}
            set type none
        } elseif {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> found]} {
            if {$type ne "none" || $found ni {max min}} {
                error "flow: $path line $number: garbled path type '[string trim $line]'"
            }
            set type $found
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]
                    || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "flow: $path line $number: unparsed slack '[string trim $line]'"
            }
            if {$type ni {max min}} {error "flow: $path line $number: a slack outside a path"}
            if {![dict exists $worst $type] || $value < [dict get $worst $type]} {
                dict set worst $type $value
            }
            set type ""
        }
    }
    if {$type ne ""} {error "flow: $path ends inside a path"}
    foreach type {max min} {
        if {![dict exists $worst $type]} {error "flow: $path holds no path of type $type"}
    }
    return $worst
}

# records of a DRC report from detailed_route or check_drc, which leave the file empty when clean
proc flow::violations {path} {
    set count 0
    set open 0
    set number 0
    foreach line [split [flow::text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {error "flow: $path line $number: the violation before has no box"}
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+} $line]} {
            set open 0
        } elseif {!$open || ![regexp {^\s+\S} $line]} {
            error "flow: $path line $number: garbled line '$line'"
        }
    }
    if {$open} {error "flow: $path ends inside a violation"}
    return $count
}

# lowest value of a dict of corners
proc flow::worst {values} {
    if {[dict size $values] == 0} {error "flow: no corners to compare"}
    set worst {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {error "flow: '$value' at $corner is not a number"}
        if {$worst eq "" || $value < $worst} {set worst $value}
    }
    return $worst
}

# CPU time, user plus system, of every child this process has waited for, in minutes
proc flow::children_cpu_minutes {} {
    set text [flow::text /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $text [string last ) $text]+1 end]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK]) / 60.0}]
}
