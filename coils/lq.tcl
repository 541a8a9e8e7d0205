# Inductance, Q and self-resonance of a one-port from ngspice AC data.
#
# Input is the text that `wrdata FILE v(a) ...` writes after an AC run
# with a 1 A AC current into port a, so that v(a) is Z11. Every line holds
# one frequency point as groups of three numbers, one group per written
# vector: frequency, real part, imaginary part. ngspice repeats the
# frequency at the head of every group. Blank lines are skipped; no header
# line is allowed (leave wr_vecnames unset), and every other line must hold
# the same number of groups.
#
# L = Im(Z11)/(2 pi f) and Q = Im(Z11)/Re(Z11) are equations (1) and (4) of
# Section II of "Large-Scale EM Dataset-Driven Inverse Machine Learning
# Surrogate Model for RF On-Chip Balun Performance Prediction".

namespace eval lq {
    variable pi [expr {acos(-1)}]
}

# list of {frequency real imaginary} for the vector in group `index` (from 0)
proc lq::load {path {index 0}} {
    if {![file readable $path]} {
        error "no AC data at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set points {}
    set groups -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        foreach field $fields {
            # Tcl reads nan and inf as doubles
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        if {[llength $fields] % 3 != 0} {
            error "$path line $number: [llength $fields] fields, expected groups of frequency, real, imaginary"
        }
        if {$groups < 0} {
            set groups [expr {[llength $fields] / 3}]
            if {$index < 0 || $index >= $groups} {
                error "$path holds $groups vectors, no vector $index"
            }
        } elseif {[llength $fields] / 3 != $groups} {
            error "$path line $number: [llength $fields] fields, earlier lines hold [expr {3 * $groups}]"
        }
        set frequency [lindex $fields 0]
        foreach {other -> ->} $fields {
            if {$other != $frequency} {
                error "$path line $number: frequency columns disagree ($frequency and $other)"
            }
        }
        if {$frequency <= 0} {
            error "$path line $number: frequency $frequency is not positive"
        }
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            error "$path line $number: frequency $frequency does not rise"
        }
        lappend points [lrange $fields [expr {3 * $index}] [expr {3 * $index + 2}]]
    }
    if {[llength $points] < 2} {
        error "$path holds [llength $points] frequency points, at least 2 are needed"
    }
    return $points
}

# Z11 at a frequency inside the sweep, interpolated linearly between points
proc lq::impedance {points frequency} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$frequency < $first || $frequency > $last} {
        error "$frequency Hz lies outside the sweep ($first to $last Hz)"
    }
    set previous [lindex $points 0]
    foreach point $points {
        lassign $point f re im
        if {$f >= $frequency} {
            lassign $previous f0 re0 im0
            if {$f == $f0} {return [list $re $im]}
            set t [expr {($frequency - $f0) / ($f - $f0)}]
            return [list [expr {$re0 + $t * ($re - $re0)}] [expr {$im0 + $t * ($im - $im0)}]]
        }
        set previous $point
    }
}

# dict l (H) and q at a frequency
proc lq::at {points frequency} {
    variable pi
    lassign [impedance $points $frequency] re im
    if {$re == 0} {
        error "Re(Z11) is zero at $frequency Hz, Q is undefined"
    }
    return [dict create l [expr {$im / (2.0 * $pi * $frequency)}] q [expr {$im / $re}]]
}

# First crossing of Im(Z11) from positive to negative, interpolated.
# Returns dict frequency and found: found 1 is a crossing, found 0 means
# the resonance lies above the sweep's top, which is then the frequency.
proc lq::resonance {points} {
    set inductive 0
    set previous {}
    foreach point $points {
        lassign $point f re im
        if {$im > 0} {
            set inductive 1
        } elseif {$inductive && $im <= 0} {
            # interpolate Im(1/Z11), which runs nearly straight through a
            # parallel resonance where Im(Z11) bends sharply
            lassign $previous f0 re0 im0
            set b0 [expr {-$im0 / ($re0 * $re0 + $im0 * $im0)}]
            set b1 [expr {-$im / ($re * $re + $im * $im)}]
            set crossing [expr {$f0 + ($f - $f0) * $b0 / ($b0 - $b1)}]
            return [dict create frequency $crossing found 1]
        }
        set previous $point
    }
    if {!$inductive} {
        error "Im(Z11) is never positive, so the port is not inductive anywhere in the sweep"
    }
    return [dict create frequency [lindex $points end 0] found 0]
}

proc lq::measure {path frequency {index 0}} {
    set points [load $path $index]
    set result [at $points $frequency]
    set srf [resonance $points]
    dict set result srf [dict get $srf frequency]
    dict set result srf_found [dict get $srf found]
    return $result
}

# Lowest self-resonance over several coils, given as a dict of name to a
# resonance dict. The result is found only when a crossing lies at or below
# every bound, because a coil resonating above its sweep can still be the lowest.
proc lq::lowest_resonance {resonances} {
    if {[dict size $resonances] == 0} {
        error "no coils to compare"
    }
    set lowest {}
    dict for {name resonance} $resonances {
        set frequency [dict get $resonance frequency]
        set found [dict get $resonance found]
        if {$lowest eq ""
                || $frequency < [dict get $lowest frequency]
                || ($frequency == [dict get $lowest frequency] && $found)} {
            set lowest [dict create name $name frequency $frequency found $found]
        }
    }
    return $lowest
}
