# capacitance balance of differential pairs in an extracted netlist

namespace eval pairs {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
}

# adds value to the entry at keys of the dictionary in variable name
proc pairs::add {name keys value} {
    upvar 1 $name table
    set old [expr {[dict exists $table {*}$keys] ? [dict get $table {*}$keys] : 0.0}]
    dict set table {*}$keys [expr {$old + $value}]
}

proc pairs::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa prefix]} {
        error "pairs: unreadable value '$text'"
    }
    expr {$mantissa * [dict get $scale [string tolower $prefix]]}
}

# capacitors of the one subcircuit in path: totals per net and couplings between nets, in farads
proc pairs::read {path cell} {
    if {![file exists $path]} {error "pairs: no file $path"}
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set inside 0
    set found 0
    set totals [dict create]
    set couplings [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {[string index $first 0] eq "+"} {
            error "pairs: continuation line $number in $path is not expected"
        }
        if {$first eq ".subckt"} {
            if {$inside || $found} {error "pairs: more than one subcircuit in $path"}
            if {[lindex $words 1] ne $cell} {
                error "pairs: $path holds [lindex $words 1], not $cell"
            }
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {error "pairs: .ends without .subckt at line $number in $path"}
            set inside 0
            continue
        }
        if {[string index $first 0] ne "c"} continue
        if {!$inside} {error "pairs: capacitor outside the subcircuit at line $number in $path"}
        if {[llength $words] != 4} {error "pairs: garbled capacitor at line $number in $path: '$line'"}
        lassign $words -> a b text
        set value [number $text]
        if {$value < 0} {error "pairs: negative capacitor at line $number in $path"}
        if {$a eq $b} continue
        add totals $a $value
        add totals $b $value
        add couplings [list $a $b] $value
        add couplings [list $b $a] $value
    }
    if {!$found} {error "pairs: no subcircuit in $path"}
    if {$inside} {error "pairs: $path ends inside its subcircuit"}
    if {![dict size $totals]} {error "pairs: no capacitor in $path"}
    dict create path $path cell $cell totals $totals couplings $couplings
}

# Magic names the nets that the schematic lacks (joints inside a drawn resistor) by position, so
# that mirrored halves differ in name; they count as one neighbour
proc pairs::neighbour {net partners} {
    if {[regexp {^net_[n0-9_]+$} $net]} {return "(unnamed)"}
    if {[dict exists $partners $net]} {return [dict get $partners $net]}
    return $net
}

proc pairs::coupling {caps a b} {
    set couplings [dict get $caps couplings]
    expr {[dict exists $couplings $a $b] ? [dict get $couplings $a $b] : 0.0}
}

# one pair against the other pairs of its cell: total of each half, mismatch in percent, and the
# neighbour whose coupling to a differs most from that of its mirror image to b
proc pairs::compare {caps a b {others {}}} {
    set totals [dict get $caps totals]
    foreach net [list $a $b] {
        if {![dict exists $totals $net]} {
            error "pairs: net $net not found among the capacitors of [dict get $caps cell]"
        }
    }
    if {$a eq $b} {error "pairs: $a is paired with itself"}
    set ca [dict get $totals $a]
    set cb [dict get $totals $b]
    if {max($ca, $cb) <= 0} {error "pairs: $a and $b carry no capacitance"}

    set partners [dict create]
    foreach pair $others {
        lassign $pair x y
        dict set partners $x $y
        dict set partners $y $x
    }

    # couplings of a by neighbour, and those of b by the mirror image of each neighbour
    set side(a) [dict create]
    set side(b) [dict create]
    set couplings [dict get $caps couplings]
    foreach half {a b} net [list $a $b] {
        if {![dict exists $couplings $net]} continue
        dict for {other value} [dict get $couplings $net] {
            if {$other eq $a || $other eq $b} continue
            set key [expr {$half eq "a" ? [neighbour $other {}] : [neighbour $other $partners]}]
            add side($half) $key $value
        }
    }
    set worst {}
    set difference -1.0
    foreach key [lsort -unique [concat [dict keys $side(a)] [dict keys $side(b)]]] {
        set va [expr {[dict exists $side(a) $key] ? [dict get $side(a) $key] : 0.0}]
        set vb [expr {[dict exists $side(b) $key] ? [dict get $side(b) $key] : 0.0}]
        if {abs($va - $vb) > $difference} {
            set difference [expr {abs($va - $vb)}]
            set worst [list $key [neighbour $key $partners] $va $vb]
        }
    }
    if {$difference < 0} {set difference 0.0}
    dict create a $a b $b ca $ca cb $cb \
        mismatch [expr {abs($ca - $cb) / max($ca, $cb) * 100.0}] \
        mutual [coupling $caps $a $b] neighbour $difference worst $worst
}

# every listed pair of each cell; cells is a list of cell, path, pairs
proc pairs::survey {cells} {
    set results {}
    foreach {cell path list} $cells {
        set caps [read $path $cell]
        foreach pair $list {
            if {[llength $pair] != 2} {error "pairs: '$pair' in $cell is no pair"}
            set result [compare $caps {*}$pair $list]
            dict set result cell $cell
            lappend results $result
        }
    }
    if {![llength $results]} {error "pairs: no pair to compare"}
    return $results
}

proc pairs::worst {results field} {
    set best {}
    foreach result $results {
        if {$best eq "" || [dict get $result $field] > [dict get $best $field]} {set best $result}
    }
    return $best
}

proc pairs::line {result} {
    set text [format "%s %s %s: %.2f fF and %.2f fF, mismatch %.2f %%, %.2f fF between them" \
        [dict get $result cell] [dict get $result a] [dict get $result b] \
        [expr {[dict get $result ca] * 1e15}] [expr {[dict get $result cb] * 1e15}] \
        [dict get $result mismatch] [expr {[dict get $result mutual] * 1e15}]]
    set worst [dict get $result worst]
    if {[llength $worst]} {
        lassign $worst of image va vb
        append text [format ", worst neighbour %s to %s %.3f fF against %s to %s %.3f fF" \
            [dict get $result a] $of [expr {$va * 1e15}] [dict get $result b] $image [expr {$vb * 1e15}]]
    }
    return $text
}
