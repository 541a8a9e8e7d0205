# ngspice runs for command benches: decks under $SIGNOFF_DIR with the corner's header and the cells

namespace eval ngspice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc ngspice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        if {$name eq "SEED"} {return ""}
        error "SIGNOFF_$name is not set: run this bench through signoff sim or signoff run"
    }
    return $::env(SIGNOFF_$name)
}

# project file with its project includes read in and $ROOT replaced
proc ngspice::inline {path} {
    variable root
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list {$ROOT} $root] $text]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]
                && ![string match *libs.tech* $name]} {
            if {[file pathtype $name] ne "absolute"} {
                set near [file join [file dirname $path] $name]
                set name [expr {[file exists $near] ? $near : [file join $root $name]}]
            }
            append out [inline $name] \n
        } else {
            append out $line \n
        }
    }
    return $out
}

proc ngspice::spiceinit {dir} {
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $pdk $model.osdi]"
    }
    close $handle
}

# run one deck; returns the log, and fails on any simulator error
proc ngspice::run {name body {minutes 30}} {
    set dir [setting DIR]
    spiceinit $dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* $name at [setting CORNER]"
    puts $handle ".include [setting HEADER]"
    puts $handle ".include [setting NETLIST]"
    puts $handle $body
    puts $handle ".end"
    close $handle

    set log [file join $dir $name.log]
    set err [file join $dir $name.err]
    set seconds [expr {int($minutes * 60)}]
    set status [catch {exec sh -c "cd '$dir' && exec timeout $seconds ngspice -b '$name.sp' >'$name.log' 2>'$name.err'"} message]
    foreach {path var} [list $log text $err errors] {
        set handle [open $path]
        set $var [read $handle]
        close $handle
    }
    if {$status} {
        error "ngspice $name failed ($message), see $log and $err"
    }
    check $name $text $errors "$log and $err"
    return $text
}

# Fails on any simulator error in a run's output (out) or its error stream (err).
# A singular-matrix warning passes only inside an operating-point search that ngspice then
# reports as recovered: on the error stream, where ngspice writes the search in order, the
# lines after the warning may be only further singular-matrix warnings and the search's own
# steps (starting or failing gmin or source stepping, the transient op starting) until a
# line that says gmin stepping, source stepping or the transient op completed. Any other
# line first, or none, fails, so a warning is never recovered by a later, separate search.
# The KLU solver warns so on the first try at some PSP noise nodes.
proc ngspice::check {name out err log} {
    foreach pattern {
        {^\s*error}
        {timestep too small}
        {measure.*failed}
        {\mmeas\M.*failed}
        {no such vector}
        {simulation\(s\) aborted}
        {cannot open}
        {could not find}
    } {
        foreach text [list $out $err] {
            if {[regexp -nocase -line "^.*(?:$pattern).*\$" $text line]} {
                error "ngspice $name: '$line', see $log"
            }
        }
    }
    if {[regexp -line {(?i)^.*singular matrix.*$} $out line]} {
        error "ngspice $name: '$line' outside the error stream, see $log"
    }
    set lines [split $err \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {singular matrix} $line]} continue
        if {![regexp -nocase {^\s*warning} $line]} {
            error "ngspice $name: '$line', see $log"
        }
        set recovered 0
        foreach next [lrange $lines $i+1 end] {
            if {[regexp -nocase {^\s*$|singular matrix|^\s*Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping\s*$|^\s*Warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed\s*$|^\s*Note: Transient op started\s*$} $next]} continue
            set recovered [regexp -nocase {^\s*Note: ((dynamic gmin|true gmin|source) stepping completed|Transient op finished successfully)\s*$} $next]
            break
        }
        if {!$recovered} {
            error "ngspice $name: '$line' not followed by a completed gmin, source or transient-op step, see $log"
        }
    }
}

# "name = number" lines of a log, as a dict
proc ngspice::figures {text} {
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $text] {
        dict set found $name $value
    }
    return $found
}

proc ngspice::figure {text name} {
    set found [figures $text]
    if {![dict exists $found $name]} {
        error "no figure $name in the ngspice output"
    }
    return [dict get $found $name]
}

# accepted and rejected points and CPU seconds of a transient, from 'rusage all' after its run;
# printed as name_accepted, name_rejected and name_cpu_s, and returned as a dict
proc ngspice::points {name text} {
    set found [dict create]
    foreach {key pattern} {
        accepted {^\s*Accepted timepoints\s*=\s*(\d+)\s*$}
        rejected {^\s*Rejected timepoints\s*=\s*(\d+)\s*$}
        cpu_s {^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)\s*$}
    } {
        set values [regexp -all -inline -line $pattern $text]
        if {[llength $values] != 2} {
            error "ngspice $name: [expr {[llength $values] / 2}] lines of '$key' in the rusage report, not one"
        }
        dict set found $key [lindex $values 1]
    }
    dict for {key value} $found {
        puts [format "%s_%s = %s" $name $key $value]
    }
    return $found
}
