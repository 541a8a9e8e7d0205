# statistics of make cal-sweep

namespace eval sweep {}

# sample standard deviation
proc sweep::sigma {values} {
    set count [llength $values]
    if {$count < 2} {error "sweep: a spread needs two values or more, not $count"}
    foreach value $values {
        if {![string is double -strict $value]} {error "sweep: '$value' is not a number"}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [expr {sqrt($sum / ($count - 1))}]
}

# draws of one corner, each "draw,code,cycles,parked_mv,running_mv,..."; returns the largest
# magnitude, spread and count over the limit of the parked and the running residual, and the
# most cycles
proc sweep::summary {lines limit} {
    set parked {}
    set running {}
    set over_parked 0
    set over_running 0
    set slowest 0
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] < 5} {error "sweep: short line '$line'"}
        lassign $fields draw code cycles parked_mv running_mv
        foreach value [list $cycles $parked_mv $running_mv] {
            if {![string is double -strict $value]} {error "sweep: '$value' in '$line' is not a number"}
        }
        lappend parked $parked_mv
        lappend running $running_mv
        if {abs($parked_mv) > $limit} {incr over_parked}
        if {abs($running_mv) > $limit} {incr over_running}
        if {$cycles > $slowest} {set slowest $cycles}
    }
    return [dict create \
        parked_max [tcl::mathfunc::max {*}[lmap value $parked {expr {abs($value)}}]] \
        parked_sigma [sigma $parked] parked_over $over_parked \
        running_max [tcl::mathfunc::max {*}[lmap value $running {expr {abs($value)}}]] \
        running_sigma [sigma $running] running_over $over_running cycles $slowest]
}
