# pairs bench: capacitance balance of the differential pairs in the extracted drawn cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib pairs.tcl]

set folder [expr {$argc ? [lindex $argv 0] : [file join $root build merged]}]

# Neighbours are compared through the other pairs of the cell, so that xp beside op is set
# against xn beside on. The DAC's bit lines and their complements are logic levels, not pairs,
# and the joints inside the TIA's resistors have no names to pair.
set cells {
    kasrx_comparator {
        {inp inn} {xp xn} {op on} {sn rn} {na nb} {out outb}
    }
    kasrx_tia {
        {inp inn} {outn outp} {x1p x1n} {s4p s4n} {zn zp} {rp rn} {d1 d2}
    }
    kasrx_dac {
        {inp inn}
    }
}

set survey {}
dict for {cell list} $cells {
    lappend survey $cell [file join $folder $cell.spice] $list
}

if {[catch {pairs::survey $survey} results]} {
    puts stderr $results
    puts stderr "pairs: no figure is given"
    exit 1
}

foreach result $results {
    puts [pairs::line $result]
}
set worst [pairs::worst $results mismatch]
set farthest [pairs::worst $results neighbour]
puts [format "worst pair: %s %s %s" [dict get $worst cell] [dict get $worst a] [dict get $worst b]]
puts [format "worst neighbour: %s %s %s" [dict get $farthest cell] [dict get $farthest a] [dict get $farthest b]]
puts [format "pair_mismatch_pct = %.2f" [dict get $worst mismatch]]
puts [format "pair_neighbour_ff = %.3f" [expr {[dict get $farthest neighbour] * 1e15}]]
