# writes the loop and corner cases of tests/loop.test in ngspice wrdata layout
# (wr_singlescale, wr_vecnames): tclsh tests/cases/loop_cases.tcl

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc sweep {} {
    set result {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend result [expr {10 * pow(10, $k / 20.0)}]
    }
    return $result
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cinv {a} {
    lassign $a re im
    set d [expr {$re * $re + $im * $im}]
    list [expr {$re / $d}] [expr {-$im / $d}]
}

# gain / ((1 + j f / p1) (1 + sign j f / p2)); sign -1 puts p2 in the right half plane
proc two_pole {f gain p1 p2 {sign 1}} {
    set d [cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$sign * $f / $p2}]]]
    set v [cinv $d]
    list [expr {$gain * [lindex $v 0]}] [expr {$gain * [lindex $v 1]}]
}

proc write {name header rows} {
    global here
    set handle [open [file join $here $name] w]
    puts $handle " [join $header {  }]"
    foreach row $rows {
        set text {}
        foreach value $row {append text [format " %.10e" $value]}
        puts $handle $text
    }
    close $handle
}

foreach {name gain sign} {loop_two_pole.data 1000 1 loop_two_pole_gain2.data 2000 1 loop_rhp_pole.data 1000 -1 loop_inverted.data -1000 1} {
    set rows {}
    foreach f [sweep] {
        lappend rows [concat $f [two_pole $f $gain 1e4 2e7 $sign]]
    }
    write $name {frequency t t} $rows
}

# Middlebrook runs of a loop whose driver and load impedances differ: A two-pole, Zout/Zin = 0.25,
# so Tv = A + 0.25, Ti = (1 + A) / 0.25 and T = A / 1.25
set rows {}
foreach f [sweep] {
    lassign [two_pole $f 1000 1e4 2e7] ar ai
    lappend rows [list $f [expr {$ar + 0.25}] $ai [expr {(1 + $ar) / 0.25}] [expr {$ai / 0.25}]]
}
write loop_middlebrook.data {frequency tv tv ti ti} $rows

# one-pole transimpedance, 2 kOhm and 1.5 MHz
set rows {}
foreach f [sweep] {
    set v [cinv [list 1.0 [expr {$f / 1.5e6}]]]
    lappend rows [list $f [expr {2000 * [lindex $v 0]}] [expr {2000 * [lindex $v 1]}]]
}
write corner_one_pole.data {frequency h h} $rows

# two unity crossings, near 300 kHz at -150 deg (margin 30) and near 30 MHz at -120 deg (margin 60);
# the second file has the margins the other way round
foreach {name a b} {loop_two_crossings.data -150 -120 loop_two_crossings_swapped.data -120 -150} {
    set rows {}
    foreach {f m p} [list 1e4 10 -10 1e5 2 $a 1e6 0.5 $a 1e7 2 $b 1e8 0.5 $b 1e9 0.1 -170] {
        set r [expr {$p * $pi / 180}]
        lappend rows [list $f [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    write $name {frequency t t} $rows
}

# broken copies of the two-pole case: a mangled number, a short row, and a header alone
set handle [open [file join $here loop_two_pole.data]]
set lines [split [string trim [read $handle]] \n]
close $handle
set mangled [lreplace $lines 40 40 [string map {e+ x+} [lindex $lines 40]]]
set short [lreplace $lines 40 40 [lrange [lindex $lines 40] 0 1]]
foreach {name content} [list loop_garbled.data $mangled loop_short_row.data $short loop_header_only.data [lrange $lines 0 0]] {
    set handle [open [file join $here $name] w]
    puts $handle [join $content \n]
    close $handle
}
