# tone amplitudes from ngspice transient data written by wrdata with one scale column

namespace eval tone {}

# columns: time, then one column a vector; the first line may hold the vector names
proc tone::read {path} {
    if {![file exists $path]} {error "tone: no file $path"}
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set names {}
    if {[llength $lines] && ![string is double -strict [lindex [lindex $lines 0] 0]]} {
        set names [lindex $lines 0]
        set lines [lrange $lines 1 end]
    }
    set width -1
    set rows {}
    set last -inf
    foreach line $lines {
        set row [regexp -all -inline {\S+} $line]
        if {$width < 0} {set width [llength $row]}
        if {[llength $row] != $width || $width < 2} {error "tone: garbled line in $path: '$line'"}
        foreach value $row {
            if {![string is double -strict $value]} {error "tone: garbled value '$value' in $path"}
        }
        if {[lindex $row 0] < $last} {error "tone: time runs backwards in $path at [lindex $row 0]"}
        set last [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 3} {error "tone: too few samples in $path"}
    return [dict create names $names rows $rows]
}

# pieces of the piecewise-linear waveform inside [start, stop], as a b v(a) slope
proc tone::segments {data column start stop} {
    set rows [dict get $data rows]
    if {$start < [lindex $rows 0 0] || $stop > [lindex $rows end 0] || $stop <= $start} {
        error "tone: window $start to $stop lies outside the data ([lindex $rows 0 0] to [lindex $rows end 0])"
    }
    set pieces {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne "" && $t > [lindex $previous 0]} {
            lassign $previous t1 v1
            set a [expr {max($t1, $start)}]
            set b [expr {min($t, $stop)}]
            if {$b > $a} {
                set slope [expr {($v - $v1) / ($t - $t1)}]
                lappend pieces $a $b [expr {$v1 + $slope * ($a - $t1)}] $slope
            }
        }
        set previous [list $t $v]
    }
    return $pieces
}

# complex amplitude (re im) of column at frequency over [start, stop], so that
# a cos(w t + phi) gives a e^{j phi}; exact for the piecewise-linear waveform
proc tone::phasor {data column frequency start stop} {
    if {$frequency <= 0} {error "tone: frequency $frequency"}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    foreach {a b va slope} [segments $data $column $start $stop] {
        set x [expr {$slope / ($omega * $omega)}]

        # F(t) = e^{-jwt} (slope / w^2 + j v(t) / w) integrates v(t) e^{-jwt}
        foreach edge [list $a $b] sign {-1 1} {
            set y [expr {($va + $slope * ($edge - $a)) / $omega}]
            set c [expr {cos($omega * $edge)}]
            set s [expr {sin($omega * $edge)}]
            set re [expr {$re + $sign * ($c * $x + $s * $y)}]
            set im [expr {$im + $sign * ($c * $y - $s * $x)}]
        }
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

proc tone::amplitude {data column frequency start stop} {
    lassign [phasor $data $column $frequency $start $stop] re im
    return [expr {hypot($re, $im)}]
}

proc tone::column {data name} {
    set index [lsearch -exact [dict get $data names] $name]
    if {$index < 1} {error "tone: no column $name (have: [dict get $data names])"}
    return $index
}

# mean of column over [start, stop]
proc tone::mean {data column start stop} {
    set sum 0.0
    foreach {a b va slope} [segments $data $column $start $stop] {
        set sum [expr {$sum + ($b - $a) * ($va + 0.5 * $slope * ($b - $a))}]
    }
    return [expr {$sum / ($stop - $start)}]
}
