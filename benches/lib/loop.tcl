# loop gain, margins and corners from ngspice AC data (wrdata with wr_singlescale and wr_vecnames)

namespace eval loop {}

# columns of a wrdata file: frequency as a list, every other vector as a list of {re im}
proc loop::read {path} {
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows of data"
    }
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency"} {
        error "$path: header does not start with frequency"
    }

    # a complex vector has two columns under one name
    set names {}
    set columns {}
    set position 1
    set width [llength $header]
    while {$position < $width} {
        set name [lindex $header $position]
        if {[lindex $header $position+1] eq $name} {
            lappend names $name
            lappend columns [list $position [expr {$position + 1}]]
            incr position 2
        } else {
            lappend names $name
            lappend columns [list $position]
            incr position
        }
    }

    set data [dict create frequency {}]
    foreach name $names {dict set data $name {}}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "$path: row with [llength $line] columns where the header has $width: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
        dict lappend data frequency [lindex $line 0]
        foreach name $names column $columns {
            set entry {}
            foreach index $column {lappend entry [lindex $line $index]}
            if {[llength $entry] == 1} {lappend entry 0.0}
            dict lappend data $name $entry
        }
    }
    return $data
}

proc loop::column {data name} {
    if {![dict exists $data $name]} {
        error "no vector $name in the AC data"
    }
    return [dict get $data $name]
}

# complex helpers on {re im}
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {error "division by zero in loop data"}
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injection ratios
proc loop::combine {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "voltage and current injection runs differ in length"
    }
    set result {}
    foreach tv $voltage ti $current {
        lassign [mul $tv $ti] pr pi
        lassign $tv vr vi
        lassign $ti ir ii
        lappend result [div [list [expr {$pr - 1}] $pi] [list [expr {$vr + $ir + 2}] [expr {$vi + $ii}]]]
    }
    return $result
}

# phase in degrees, unwrapped from the first point
proc loop::phase {values} {
    set result {}
    set previous {}
    foreach value $values {
        lassign $value re im
        set angle [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$angle - $previous > 180} {set angle [expr {$angle - 360}]}
            while {$angle - $previous < -180} {set angle [expr {$angle + 360}]}
        }
        lappend result $angle
        set previous $angle
    }
    return $result
}

# frequencies where |values| falls through level, with the phase there, interpolated in log f
proc loop::crossings {frequency values level} {
    set phases [phase $values]
    set result {}
    set count [llength $frequency]
    for {set i 1} {$i < $count} {incr i} {
        set m0 [magnitude [lindex $values $i-1]]
        set m1 [magnitude [lindex $values $i]]
        if {$m0 > $level && $m1 <= $level} {
            set f0 [lindex $frequency $i-1]
            set f1 [lindex $frequency $i]
            if {$m1 <= 0 || $f0 <= 0} {error "magnitude or frequency not positive near $f1 Hz"}
            set share [expr {log($m0 / $level) / log($m0 / $m1)}]
            set at [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases $i-1]
            set p1 [lindex $phases $i]
            lappend result [list $at [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    return $result
}

# phase margin of a loop gain T (negative feedback: T positive at low frequency),
# the worst over every unity-gain crossing; returns {pm_deg crossover_hz}
proc loop::margin {frequency values} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $values]} {
        error "loop data is empty or ragged"
    }
    set first [lindex [phase $values] 0]
    if {abs($first) > 90} {
        error "loop gain is negative at the lowest frequency (phase $first deg): positive feedback or a sign error"
    }
    if {[magnitude [lindex $values 0]] <= 1} {
        error "loop gain is below one at the lowest frequency"
    }
    set found [crossings $frequency $values 1.0]
    if {$found eq ""} {
        error "loop gain never falls through one"
    }
    set worst {}
    foreach item $found {
        lassign $item at angle
        set pm [expr {180 + $angle}]
        if {$worst eq "" || $pm < [lindex $worst 0]} {
            set worst [list $pm $at]
        }
    }
    return $worst
}

# first frequency where a gain falls through one
proc loop::unity {frequency values} {
    set found [crossings $frequency $values 1.0]
    if {$found eq ""} {
        error "gain never falls through one"
    }
    return [lindex $found 0 0]
}

# -3 dB frequency of a response, against its value at the lowest frequency
proc loop::corner {frequency values} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $values]} {
        error "response data is empty or ragged"
    }
    set level [expr {[magnitude [lindex $values 0]] / sqrt(2)}]
    if {$level <= 0} {error "response is zero at the lowest frequency"}
    set found [crossings $frequency $values $level]
    if {$found eq ""} {
        error "response never falls 3 dB below its low-frequency value"
    }
    return [lindex $found 0 0]
}

# lower of two figures, for margins taken in two states
proc loop::worst {a b} {
    foreach value [list $a $b] {
        if {![string is double -strict $value]} {error "'$value' is not a number"}
    }
    return [expr {min($a, $b)}]
}
