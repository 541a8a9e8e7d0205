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

# draws of one corner as csv lines under HEADER; returns the largest magnitude, spread and count
# over the limit of the parked residual, the running one before its search and the running one
# after it, and the most cycles of each search
proc sweep::summary {header lines limit} {
    set columns [split $header ,]
    set states {parked before running}
    foreach name {parked_mv before_mv running_mv parked_cycles running_cycles} {
        set column($name) [lsearch -exact $columns $name]
        if {$column($name) < 0} {error "sweep: no column $name in '$header'"}
    }
    foreach state $states {
        set values($state) {}
        set over($state) 0
    }
    set slowest(parked) 0
    set slowest(running) 0
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {error "sweep: short line '$line'"}
        foreach name [array names column] {
            set value [lindex $fields $column($name)]
            if {![string is double -strict $value]} {error "sweep: '$value' in '$line' is not a number"}
        }
        foreach state $states {
            set value [lindex $fields $column(${state}_mv)]
            lappend values($state) $value
            if {abs($value) > $limit} {incr over($state)}
        }
        foreach search {parked running} {
            set cycles [lindex $fields $column(${search}_cycles)]
            if {$cycles > $slowest($search)} {set slowest($search) $cycles}
        }
    }
    set result [dict create]
    foreach state $states {
        dict set result ${state}_max [tcl::mathfunc::max {*}[lmap value $values($state) {expr {abs($value)}}]]
        dict set result ${state}_sigma [sigma $values($state)]
        dict set result ${state}_over $over($state)
    }
    dict set result parked_cycles $slowest(parked)
    dict set result running_cycles $slowest(running)
    return $result
}

# figures of every sample run of one corner, each in DIR/CORNER_sample_SEED/LOG, as a dict from
# seed to that run's figures (ngspice::figures), in seed order
proc sweep::samples {dir corner log} {
    set found [dict create]
    foreach folder [glob -nocomplain -types d -directory $dir ${corner}_sample_*] {
        set seed [string range [file tail $folder] [string length ${corner}_sample_] end]
        if {![string is digit -strict $seed]} {error "sweep: '$folder' is not a sample of $corner"}
        set path [file join $folder $log]
        if {![file exists $path]} {error "sweep: no $path"}
        set handle [open $path]
        dict set found [scan $seed %d] [ngspice::figures [read $handle]]
        close $handle
    }
    if {[dict size $found] == 0} {error "sweep: no samples of $corner in $dir"}
    set sorted [dict create]
    foreach seed [lsort -integer [dict keys $found]] {
        dict set sorted $seed [dict get $found $seed]
    }
    return $sorted
}

# one figure of every sample, as a dict from seed to value; a sample without it fails
proc sweep::each {samples name} {
    set values [dict create]
    dict for {seed figures} $samples {
        if {![dict exists $figures $name]} {error "sweep: no $name in sample $seed"}
        dict set values $seed [dict get $figures $name]
    }
    return $values
}

# the offset_running samples: lo_shift_mv from every seed, residual_mv from exactly WHOLE of them
# (those that ran the whole sequence)
proc sweep::running {samples whole} {
    set shifts [each $samples lo_shift_mv]
    set residuals [dict create]
    dict for {seed figures} $samples {
        if {[dict exists $figures residual_mv]} {
            dict set residuals $seed [dict get $figures residual_mv]
        }
    }
    if {[dict size $residuals] != $whole} {
        error "sweep: residual_mv in [dict size $residuals] samples, not $whole"
    }
    return [dict create lo_shift $shifts residual $residuals]
}

# spread of the LO-induced output offset in mV: the spread of the output shift when the LO starts
# (mV, one per seed) less, in variance, what the OTA offset spread (V, one sigma) gives through the
# noise-gain change from parked with the replica, 1 + 2 Rf / R_replica, to running, 1 + 2 Rf / R_bb.
# The shift and the OTA offset come from different decks, whose mismatch draws differ seed by seed,
# so only their spreads are compared. Returns sigma_lo, shift_sigma and gain_part_sigma, with
# sigma_lo 0 where the noise-gain part alone covers the spread.
proc sweep::lo_sigma {shifts ota_sigma rf r_bb r_replica} {
    foreach {name value} [list Rf $rf R_bb $r_bb R_replica $r_replica] {
        if {![string is double -strict $value] || $value <= 0} {error "sweep: $name '$value' is not a resistance"}
    }
    if {![string is double -strict $ota_sigma] || $ota_sigma < 0} {error "sweep: OTA offset sigma '$ota_sigma' is not a spread"}
    foreach value $shifts {
        if {![string is double -strict $value]} {error "sweep: LO shift '$value' is not a number"}
    }
    set shift_sigma [sigma $shifts]
    set gain_part [expr {1e3 * $ota_sigma * abs(2.0 * $rf / $r_bb - 2.0 * $rf / $r_replica)}]
    set rest [expr {$shift_sigma * $shift_sigma - $gain_part * $gain_part}]
    return [dict create sigma_lo [expr {$rest > 0 ? sqrt($rest) : 0.0}] \
        shift_sigma $shift_sigma gain_part_sigma $gain_part]
}
