# Writes the lq_*.txt inputs of tests/lq.test: Z11 of R and L in series with
# C across them, computed exactly and printed as ngspice wrdata prints an AC
# vector. Run from anywhere with `tclsh tests/cases/lq_cases.tcl`.

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc z11 {r l c frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    # (r + jwl) / (1 - w^2 lc + jwrc)
    set nre $r
    set nim [expr {$w * $l}]
    set dre [expr {1.0 - $w * $w * $l * $c}]
    set dim [expr {$w * $r * $c}]
    set den [expr {$dre * $dre + $dim * $dim}]
    return [list [expr {($nre * $dre + $nim * $dim) / $den}] [expr {($nim * $dre - $nre * $dim) / $den}]]
}

proc sweep {start stop per_decade} {
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$start * pow(10.0, double($k) / $per_decade)}]
    }
    return $result
}

proc group {frequency re im} {
    return [format " %.8e  %.8e  %.8e " $frequency $re $im]
}

proc write_case {name lines} {
    set handle [open [file join $::here $name] w]
    fconfigure $handle -translation lf
    foreach line $lines {puts $handle $line}
    close $handle
}

# coil under test and a second, smaller one
set coil {5.0 3.7e-9 50e-15}
set other {1.5 1.0e-9 40e-15}
set full [sweep 1e8 1e11 100]

set plain {}
set double {}
set swapped {}
set two {}
foreach f $full {
    lassign [z11 {*}$coil $f] re im
    lassign [z11 [lindex $coil 0] [expr {2 * [lindex $coil 1]}] [lindex $coil 2] $f] re2 im2
    lassign [z11 {*}$other $f] reo imo
    lappend plain [group $f $re $im]
    lappend double [group $f $re2 $im2]
    lappend swapped [group $f $im $re]
    lappend two "[group $f $reo $imo][group $f $re $im]"
}
write_case lq_rlc.txt $plain
write_case lq_rlc_double_l.txt $double
write_case lq_rlc_swapped.txt $swapped
write_case lq_rlc_two_vectors.txt $two

# sweep that stops below the resonance
set short {}
foreach f [sweep 1e8 1e10 100] {
    lassign [z11 {*}$coil $f] re im
    lappend short [group $f $re $im]
}
write_case lq_rlc_below_srf.txt $short

# damaged copies: a word in a number column, and a line cut short
set garbled [lrange $plain 0 99]
lset garbled 50 [join [lreplace [lindex $garbled 50] 1 1 5.00II8e+00] "  "]
write_case lq_garbled.txt $garbled
set cut [lrange $plain 0 99]
lset cut 60 [join [lrange [lindex $cut 60] 0 1] "  "]
write_case lq_truncated.txt $cut
