set out build/layout
file mkdir $out
drc off
random seed 1
units microns

proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a horizontal or vertical wire, 0.3 um wide unless told
proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via stack from metal bottom to metal top, each pad long in its metal's routing direction and of minimum area
proc via {x y bottom top} {
    for {set n $bottom} {$n < $top} {incr n} {
        if {$n == 5} {
            rect m5 [expr {$x - 0.55}] [expr {$y - 0.55}] [expr {$x + 0.55}] [expr {$y + 0.55}]
            rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            continue
        }
        foreach metal [list $n [expr {$n + 1}]] {
            if {$metal == 1} {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            } elseif {$metal % 2} {
                rect m$metal [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
            } else {
                rect m$metal [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
            }
        }
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# device placer: the kit's generator, gate contact on top only, source and drain in metal1.
# w is the finger width; top is the top edge of the diffusion. The generator centres the
# fingers on the cell's origin at a pitch of l + 0.38 um and, with the gate contact on top
# only, puts the diffusion 0.095 um below it; the stripes below are taken from that.
proc mos {name type w l nf x top {flip 0}} {
    global dev
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
        conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    set y [expr {$top - $w / 2.0 + 0.095}]
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 parent ${x}um ${y}um
    identify $name
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set offset [expr {($i - $nf / 2.0) * $pitch}]
        lappend stripes [expr {$flip ? $x - $offset : $x + $offset}]
    }
    dict set dev $name [dict create x $x top $top bottom [expr {$top - $w}] stripes $stripes \
        gate [expr {$top + 0.22}]]
}

proc track {net y x} {
    global tracks
    dict lappend tracks [list $net $y] $x
}

# Two nets a and b of a mirrored pair that both cross the axis exchange their tracks there:
# a runs at ya left of the axis and at yb right of it, b the other way round, so that the
# pair is its own mirror image but for the crossing, which is drawn in metal3 and metal4.
# b crosses farther out, and its tracks run on to where a's end, so that both halves carry
# the same length of metal2 beside the same neighbours.
proc paired {a b ya yb} {
    global exchanged
    dict set exchanged [list $a $ya] $yb
    dict set exchanged [list $b $yb] $ya
    set away [expr {$yb > $ya ? 0.3 : -0.3}]
    foreach net [list $a $b] from [list $ya $yb] to [list $yb $ya] x {0.6 1.4} \
            turn [list [expr {$ya - $away}] [expr {$yb + $away}]] {
        via -$x $from 2 3
        via $x $to 2 3
        vwire m3 -$x $from $turn
        vwire m3 $x $turn $to
        via -$x $turn 3 4
        via $x $turn 3 4
        hwire m4 $turn -$x $x
        track $net $from -$x
        track $net $to $x
    }
    track $b $yb -0.6
    track $b $ya 0.6
}

# the track that a connection at x reaches
proc level {net y x} {
    global exchanged
    if {$x > 0 && [dict exists $exchanged [list $net $y]]} { return [dict get $exchanged [list $net $y]] }
    return $y
}

# stripes of one parity (even, odd) dropped in metal1 to a metal2 track
proc drop {name parity net y} {
    global dev
    set stripes [dict get $dev $name stripes]
    set start [expr {[dict get $dev $name bottom] + 0.07}]
    for {set i [expr {$parity eq "odd"}]} {$i < [llength $stripes]} {incr i 2} {
        set x [lindex $stripes $i]
        set to [level $net $y $x]
        vwire m1 $x $start [expr {$to - 0.2}] 0.26
        via $x $to 1 2
        track $net $to $x
    }
}

# stripes dropped in metal1 onto the tap strip below
proc tie {name parity y} {
    global dev
    set stripes [dict get $dev $name stripes]
    set start [expr {[dict get $dev $name bottom] + 0.07}]
    for {set i [expr {$parity eq "odd"}]} {$i < [llength $stripes]} {incr i 2} {
        vwire m1 [lindex $stripes $i] $start $y 0.26
    }
}

# gate riser in metal1 from the gate contact up to a metal2 track, or with net "strip" onto the tap strip above
proc gate {name net y} {
    global dev
    set x [dict get $dev $name x]
    set start [expr {[dict get $dev $name gate] - 0.08}]
    if {$net eq "strip"} {
        vwire m1 $x $start $y 0.26
    } else {
        set y [level $net $y $x]
        vwire m1 $x $start [expr {$y + 0.2}] 0.26
        via $x $y 1 2
        track $net $y $x
    }
}

# metal3 riser joining the tracks of one net
proc riser {net x args} {
    set ys {}
    foreach y $args { lappend ys [level $net $y $x] }
    set ys [lsort -real $ys]
    vwire m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via $x $y 2 3
        track $net $y $x
    }
}

proc draw_tracks {} {
    global tracks
    dict for {key xs} $tracks {
        lassign $key net y
        set xs [lsort -real $xs]
        hwire m2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    }
    set tracks [dict create]
}

proc ntap {x1 x2 y1 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.3}]
    rect m1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
}

proc ptap {x1 x2 y1 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.3}]
    rect m1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
}

proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

proc start {cell} {
    global dev tracks exchanged
    set dev [dict create]
    set tracks [dict create]
    set exchanged [dict create]
    load $cell -silent
}

# comparator
start kasrx_comparator

# Rows by diffusion top, tracks from the bottom up. The latch core's tracks end at x = 19.8 and
# the sr latch's begin at 21.4, so nets in one brace share a level. Beside the sr latch the
# halves of each pair have their neighbours in mirror order, and vdd shields (shield_low,
# shield_high, vdd_low, vdd_mid) keep clkb and clk off them.
set ptap_y 0.0
set cd [expr {$ptap_y + 1.6}]
foreach nets {{sn rn clkb} {xp xn shield_low} {op on na nb} out outb shield_high} {
    foreach net $nets { set y_cd($net) $cd }
    set cd [expr {$cd + 0.6}]
}
set row_c [expr {$cd + 2.2}]
set bc [expr {$row_c + 0.9}]
foreach nets {clkb {clk shield_low} rn outb {out op} {sn on} shield_high} {
    foreach net $nets { set y_bcg($net) $bc }
    set bc [expr {$bc + 0.6}]
}
set bc [expr {$bc + 0.6}]
foreach nets {clkb vdd_low outb out vdd_mid {sn rn} {xp xn} {op on} vdd} {
    foreach net $nets { set y_bcs($net) $bc }
    set bc [expr {$bc + 0.6}]
}
set row_b [expr {$bc + 1.8}]
set ab [expr {$row_b + 0.9}]
foreach nets {{clk shield_low} rn outb {out op} {sn on}} {
    foreach net $nets { set y_abg($net) $ab }
    set ab [expr {$ab + 0.6}]
}
set ab [expr {$ab + 0.6}]
foreach net {tail vdd_low xp xn vdd} {
    set y_abs($net) $ab
    set ab [expr {$ab + 0.6}]
}
set row_a [expr {$ab + 4.0}]
# supply tracks between the inputs, the latch outputs and the clock above the input pair
set top [expr {$row_a + 0.9}]
foreach net {shield_low inp inn shield_inputs sn rn shield_clock clkb} {
    set y_top($net) $top
    set top [expr {$top + 0.6}]
}
set ntap_y $top

# op, on, xp and xn have a net of their own on each side of the axis except in these three
# channels, where the pair crosses
paired op on $y_abg(op) $y_abg(on)
paired op on $y_bcg(op) $y_bcg(on)
paired xp xn $y_abs(xp) $y_abs(xn)

# input pair in common centroid (M1 outside, M2 inside), tail in the middle, dummies at the ends.
# The tail is drawn as two fingers of 0.5 um, so that its drains lie symmetric about the axis.
mos MT pmos 0.5 1 2 0 $row_a
mos M2a pmos 4 1 4 -5.04 $row_a
mos M2b pmos 4 1 4 5.04 $row_a
mos M1a pmos 4 1 4 -11.46 $row_a
mos M1b pmos 4 1 4 11.46 $row_a
mos MDa pmos 4 1 2 -16.5 $row_a
mos MDb pmos 4 1 2 16.5 $row_a

# latch, mirrored about x = 0
mos M3 pmos 2 0.5 4 -2.6 $row_b
mos M4 pmos 2 0.5 4 2.6 $row_b 1
mos MIP pmos 1 0.13 1 -6.0 $row_b
mos MJP pmos 1 0.13 1 6.0 $row_b 1
mos M5 nmos 2 1 2 -2.4 $row_c
mos M6 nmos 2 1 2 2.4 $row_c 1
mos MR3 nmos 1 0.13 1 -5.0 $row_c
mos MR4 nmos 1 0.13 1 5.0 $row_c 1
mos MR1 nmos 1 0.13 1 -6.6 $row_c
mos MR2 nmos 1 0.13 1 6.6 $row_c 1
mos MIN nmos 0.5 0.13 1 -8.2 $row_c
mos MJN nmos 0.5 0.13 1 8.2 $row_c 1

# clock inverter and sr latch beside the core
mos MCKP pmos 2 0.13 2 23.0 $row_b
mos MCKN nmos 1 0.13 2 23.0 $row_c
mos MA1 pmos 1 0.13 1 24.6 $row_b
mos MA2 pmos 1 0.13 1 26.2 $row_b
mos MB1 pmos 1 0.13 1 27.8 $row_b
mos MB2 pmos 1 0.13 1 29.4 $row_b
mos MA3 nmos 1 0.13 1 24.6 $row_c
mos MA4 nmos 1 0.13 1 26.2 $row_c
mos MB3 nmos 1 0.13 1 27.8 $row_c
mos MB4 nmos 1 0.13 1 29.4 $row_c

# gates
gate MT clkb $y_top(clkb)
foreach name {M1a M1b} { gate $name inp $y_top(inp) }
foreach name {M2a M2b} { gate $name inn $y_top(inn) }
foreach name {MDa MDb} { gate $name strip [expr {$ntap_y + 0.5}] }
gate M3 on $y_abg(on)
gate M4 op $y_abg(op)
gate MIP op $y_abg(op)
gate MJP on $y_abg(on)
gate MCKP clk $y_abg(clk)
gate MA1 sn $y_abg(sn)
gate MA2 outb $y_abg(outb)
gate MB1 rn $y_abg(rn)
gate MB2 out $y_abg(out)
gate M5 on $y_bcg(on)
gate M6 op $y_bcg(op)
gate MIN op $y_bcg(op)
gate MJN on $y_bcg(on)
foreach name {MR1 MR2 MR3 MR4} { gate $name clkb $y_bcg(clkb) }
gate MCKN clk $y_bcg(clk)
gate MA3 sn $y_bcg(sn)
gate MA4 outb $y_bcg(outb)
gate MB3 rn $y_bcg(rn)
gate MB4 out $y_bcg(out)

# sources and drains
drop MT even tail $y_abs(tail)
drop MT odd vdd $y_abs(vdd)

# sources on the outer stripes, so that no drain stripe lies beside the tail device
foreach name {M1a M1b} { drop $name odd xn $y_abs(xn) }
foreach name {M2a M2b} { drop $name odd xp $y_abs(xp) }
foreach name {M1a M1b M2a M2b} { drop $name even tail $y_abs(tail) }
foreach name {MDa MDb} {
    drop $name even vdd $y_abs(vdd)
    drop $name odd vdd $y_abs(vdd)
}
drop M3 even op $y_bcs(op)
drop M3 odd xp $y_bcs(xp)
drop M4 even on $y_bcs(on)
drop M4 odd xn $y_bcs(xn)
drop MIP even sn $y_bcs(sn)
drop MIP odd vdd $y_bcs(vdd)
drop MJP even rn $y_bcs(rn)
drop MJP odd vdd $y_bcs(vdd)
drop MCKP odd clkb $y_bcs(clkb)
drop MCKP even vdd $y_bcs(vdd)
drop MA1 even out $y_bcs(out)
drop MA1 odd vdd $y_bcs(vdd)
drop MA2 even out $y_bcs(out)
drop MA2 odd vdd $y_bcs(vdd)
drop MB1 even outb $y_bcs(outb)
drop MB1 odd vdd $y_bcs(vdd)
drop MB2 even outb $y_bcs(outb)
drop MB2 odd vdd $y_bcs(vdd)
drop M5 odd op $y_cd(op)
tie M5 even $ptap_y
drop M6 odd on $y_cd(on)
tie M6 even $ptap_y
drop MR3 even op $y_cd(op)
drop MR4 even on $y_cd(on)
drop MR1 even xp $y_cd(xp)
drop MR2 even xn $y_cd(xn)
drop MIN even sn $y_cd(sn)
drop MJN even rn $y_cd(rn)
foreach name {MR1 MR2 MR3 MR4 MIN MJN MA4 MB4} { tie $name odd $ptap_y }
drop MCKN odd clkb $y_cd(clkb)
tie MCKN even $ptap_y
drop MA3 even out $y_cd(out)
drop MA3 odd na $y_cd(na)
drop MA4 even na $y_cd(na)
drop MB3 even outb $y_cd(outb)
drop MB3 odd nb $y_cd(nb)
drop MB4 even nb $y_cd(nb)

# risers, mirrored pairs at equal distance from the axis
riser xp -18.2 $y_abs(xp) $y_bcs(xp) $y_cd(xp)
riser xn 18.2 $y_abs(xn) $y_bcs(xn) $y_cd(xn)

# the input pair drains reach both risers, so that xp and xn carry the same wire
track xp [level xp $y_abs(xp) 18.2] 18.2
track xn [level xn $y_abs(xn) -18.2] -18.2
# the clock line reaches as far left as right over the latch, so that op and on see the same clkb
track clkb $y_bcg(clkb) -21.4
riser op -19.0 $y_abg(op) $y_bcs(op) $y_bcg(op) $y_cd(op)
riser on 19.0 $y_abg(on) $y_bcs(on) $y_bcg(on) $y_cd(on)

# sn and rn cross to the sr latch above the input pair, away from op and on
riser sn -19.8 $y_cd(sn) $y_bcs(sn) $y_top(sn)
riser rn 19.8 $y_cd(rn) $y_bcs(rn) $y_top(rn)
riser sn 33.4 $y_top(sn) $y_abg(sn) $y_bcg(sn)
riser rn 34.2 $y_top(rn) $y_abg(rn) $y_bcg(rn)
track sn $y_top(sn) 34.2
track rn $y_top(rn) -19.8
riser clk 21.4 $y_abg(clk) $y_bcg(clk)
riser out 31.0 $y_abg(out) $y_bcs(out) $y_bcg(out) $y_cd(out)
riser outb 31.8 $y_abg(outb) $y_bcs(outb) $y_bcg(outb) $y_cd(outb)
riser clkb 35.8 $y_top(clkb) $y_bcs(clkb) $y_bcg(clkb) $y_cd(clkb)

# the inputs run over the same span, and the shields over all that the clock passes
foreach x {-11.46 11.46} { track inn $y_top(inn) $x }
set shields [list $y_bcs(vdd_low) $y_bcs(vdd_mid) $y_bcs(vdd) \
    $y_top(shield_low) $y_top(shield_inputs) $y_top(shield_clock)]
foreach x {-20.6 20.6} {
    riser vdd $x $y_abs(vdd_low) $y_abs(vdd) {*}$shields
    via $x [expr {$ntap_y + 0.5}] 1 3
    vwire m3 $x $y_top(shield_clock) [expr {$ntap_y + 0.5}]
}
set latch_shields [list $y_cd(shield_low) $y_cd(shield_high) $y_bcg(shield_low) $y_bcg(shield_high) \
    $y_abg(shield_low)]
foreach y $latch_shields { track vdd $y 23.8 }

# The shield beside out has no via on the vdd track at the top of its channel, where the pad
# would stand closer to MB2's source pad than the metal2 notch rule allows.
foreach x {30.2 32.6 35.0} {
    set ys [concat $latch_shields $shields]
    if {$x < 31} { set ys [lsearch -all -inline -not -exact $ys $y_bcs(vdd)] }
    riser vdd $x {*}$ys
    via $x [expr {$ntap_y + 0.5}] 1 3
    vwire m3 $x $y_top(shield_clock) [expr {$ntap_y + 0.5}]
}

draw_tracks

# wells and ties
rect nwell -22.5 [expr {$row_b - 2.6}] 36.7 [expr {$ntap_y + 1.4}]
ntap -22 36.2 $ntap_y [expr {$ntap_y + 1.0}]
ptap -22 36.2 [expr {$ptap_y - 0.5}] [expr {$ptap_y + 0.5}]

pin vdd m1 0 [expr {$ntap_y + 0.15}]
pin vss m1 0 [expr {$ptap_y - 0.35}]
pin inp m2 -8.0 $y_top(inp)
pin inn m2 -2.0 $y_top(inn)
pin clk m2 22.2 $y_abg(clk)
pin out m2 30.5 $y_cd(out)

# inner nets that benches probe
foreach {net x y} [list op -15 $y_cd(op) on 15 $y_cd(on) xp -12 $y_cd(xp) xn 12 $y_cd(xn) \
        tail -9.4 $y_abs(tail) outb 30.0 $y_cd(outb) clkb -15 $y_bcg(clkb) sn -15 $y_top(sn) rn 15 $y_top(rn)] {
    pin $net m2 $x $y
}

# trim dac
start kasrx_dac

# unit array: 13 x 5 units inside a ring of dummies. The 32 positions before the centre are
# taken in bit-reversed order, so that each bit's pairs are spread evenly, and each unit is
# paired with its point reflection about the centre.
set owner [dict create 32 d0]
for {set j 0} {$j < 32} {incr j} {
    set k 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$j & (1 << $bit)} { incr k [expr {1 << (4 - $bit)}] }
    }
    if {$j == 0} {
        dict set owner $k dz
        dict set owner [expr {64 - $k}] dh
        continue
    }
    set net d[expr {int(log($j) / log(2)) + 1}]
    dict set owner $k $net
    dict set owner [expr {64 - $k}] $net
}
set drains {d0 d1 d2 d3 d4 d5 dz dh}
set unit [dict create]
set ibias_y {}
set pitch 3.3
set left -34.0
set right 42.0

set y 0.0
ntap $left $right [expr {$y - 1.0}] $y
set strip [expr {$y - 0.5}]
set y [expr {$y - 1.6}]
for {set r 0} {$r < 7} {incr r} {
    set top $y
    set nets {}
    for {set c 0} {$c < 15} {incr c} {
        set x [expr {($c - 7) * $pitch}]
        set name U${r}_$c
        mos $name pmos 0.75 2 1 $x $top
        set p [expr {($r - 1) * 13 + $c - 1}]
        if {$r >= 1 && $r <= 5 && $c >= 1 && $c <= 13} {
            set net [dict get $owner $p]
            dict set unit $name $net
            if {$net ni $nets} { lappend nets $net }
            gate $name ibias $gate_y
        } else {
            gate $name strip $strip
        }
    }

    # drain tracks of this row, then the tap strip, then the gate track of the next row
    set y [expr {$top - 0.75 - 0.9}]
    foreach net $drains {
        if {$net in $nets} {
            set drain_y($r,$net) $y
            set y [expr {$y - 0.6}]
        }
    }
    set y [expr {$y + 0.05}]
    ntap $left $right [expr {$y - 1.0}] $y
    set strip [expr {$y - 0.5}]
    for {set c 0} {$c < 15} {incr c} {
        set name U${r}_$c
        if {[dict exists $unit $name]} {
            set net [dict get $unit $name]
            drop $name even $net $drain_y($r,$net)
            tie $name odd $strip
        } else {
            tie $name even $strip
            tie $name odd $strip
        }
    }
    set gate_y [expr {$y - 1.6}]
    lappend ibias_y $gate_y
    set y [expr {$gate_y - 0.9}]
}
set ibias_y [lrange $ibias_y 0 4]
lappend ibias_y $gate_y

# mirror diode under the array
mos MBD pmos 0.75 2 18 0 $y
gate MBD ibias $gate_y
set y [expr {$y - 0.75 - 0.9}]
drop MBD odd ibias $y
lappend ibias_y $y
set y [expr {$y - 0.55}]
ntap $left $right [expr {$y - 1.0}] $y
tie MBD even [expr {$y - 0.5}]
set strip [expr {$y - 0.5}]

# switch row: gate tracks, devices, then source and drain tracks
set y [expr {$y - 1.6}]
foreach net {vss ibias halfb b5b b4b b3b b2b b1b b0b half b5 b4 b3 b2 b1 b0} {
    set switch_gate($net) $y
    set y [expr {$y - 0.6}]
}
lappend ibias_y $switch_gate(ibias)
set top [expr {$y - 0.3}]
mos MRP pmos 0.75 2 8 -18.0 $top
gate MRP ibias $switch_gate(ibias)
set x -6.4
foreach k {0 1 2 3 4 5} width {1 1 1 1 2 4} {
    mos MSP$k pmos $width 0.13 1 $x $top
    mos MSN$k pmos $width 0.13 1 [expr {$x + 1.6}] $top 1
    gate MSP$k b${k}b $switch_gate(b${k}b)
    gate MSN$k b$k $switch_gate(b$k)
    set x [expr {$x + 3.2}]
}
mos MSZ pmos 1 0.13 1 12.8 $top
mos MSH pmos 1 0.13 1 14.4 $top
mos MSD pmos 1 0.13 1 16.0 $top
gate MSZ vss $switch_gate(vss)
gate MSH halfb $switch_gate(halfb)
gate MSD half $switch_gate(half)
set x 17.6
foreach k {0 1 2 3 4 5 H} {
    set bit [expr {$k eq "H" ? "half" : "b$k"}]
    mos MIP$k pmos 1 0.13 1 $x $top
    gate MIP$k $bit $switch_gate($bit)
    set x [expr {$x + 1.6}]
}

set y [expr {$top - 4.0 - 0.9}]
foreach net {shield inn inp vss d0 d1 d2 d3 d4 d5 dz dh vbn b0b b1b b2b b3b b4b b5b halfb} {
    set switch_out($net) $y
    set y [expr {$y - 0.6}]
}
set y [expr {$y + 0.05}]
ntap $left $right [expr {$y - 1.0}] $y
set strip [expr {$y - 0.5}]
set well_bottom [expr {$y - 1.4}]
drop MRP odd vbn $switch_out(vbn)
tie MRP even $strip
foreach k {0 1 2 3 4 5} {
    drop MSP$k even inp $switch_out(inp)
    drop MSN$k even inn $switch_out(inn)
    drop MSP$k odd d$k $switch_out(d$k)
    drop MSN$k odd d$k $switch_out(d$k)
}
drop MSZ even inn $switch_out(inn)
drop MSZ odd dz $switch_out(dz)
drop MSH even inn $switch_out(inn)
drop MSH odd dh $switch_out(dh)
drop MSD even vss $switch_out(vss)
drop MSD odd dh $switch_out(dh)
foreach k {0 1 2 3 4 5 H} {
    set bit [expr {$k eq "H" ? "half" : "b$k"}]
    drop MIP$k even ${bit}b $switch_out(${bit}b)
    tie MIP$k odd $strip
}

# nmos: mirror, inverters, then the two sinks in four rows of cross-coupled pieces
set y [expr {$y - 3.0}]
foreach net {half b5 b4 b3 b2 b1 b0 vbn} {
    set sink_gate($net) $y
    set y [expr {$y - 0.6}]
}
set top [expr {$y - 0.3}]
mos MRN nmos 2 2 8 -18.0 $top
gate MRN vbn $sink_gate(vbn)
set x 17.6
foreach k {0 1 2 3 4 5 H} {
    set bit [expr {$k eq "H" ? "half" : "b$k"}]
    mos MIN$k nmos 0.5 0.13 1 $x $top
    gate MIN$k $bit $sink_gate($bit)
    set x [expr {$x + 1.6}]
}
set y [expr {$top - 2.0 - 0.9}]
foreach net {vbn b0b b1b b2b b3b b4b b5b halfb} {
    set sink_out($net) $y
    set y [expr {$y - 0.6}]
}
set y [expr {$y + 0.05}]
ptap $left $right [expr {$y - 1.0}] $y
set strip [expr {$y - 0.5}]
set vss_y $strip
drop MRN odd vbn $sink_out(vbn)
tie MRN even $strip
foreach k {0 1 2 3 4 5 H} {
    set bit [expr {$k eq "H" ? "half" : "b$k"}]
    drop MIN$k even ${bit}b $sink_out(${bit}b)
    tie MIN$k odd $strip
}
set vbn_y [list $switch_out(vbn) $sink_gate(vbn) $sink_out(vbn)]
# Each sink piece drains to the riser on its own side: inp and inn each have one riser on either
# side, inp's inner on the left and inn's inner on the right, so that the two nets are mirror
# images and their sink tracks never run beside each other.
set outputs(inp,-1) [list $switch_out(inp)]
set outputs(inp,1) [list $switch_out(inp)]
set outputs(inn,-1) [list $switch_out(inn)]
set outputs(inn,1) [list $switch_out(inn)]
foreach row {1 2 3 4} first {MKP MKN MKP MKN} second {MKN MKP MKN MKP} {
    set gate_y [expr {$y - 1.6}]
    lappend vbn_y $gate_y
    set top [expr {$gate_y - 0.9}]
    mos ${first}$row nmos 2 2 8 -10.3 $top
    mos ${second}$row nmos 2 2 8 10.3 $top
    set y [expr {$top - 2.0 - 0.9}]
    set out_y $y
    set y [expr {$y - 1.75}]
    ptap $left $right [expr {$y - 1.0}] $y
    set strip [expr {$y - 0.5}]
    foreach name [list ${first}$row ${second}$row] side {-1 1} {
        set net [expr {[string index $name 2] eq "P" ? "inp" : "inn"}]
        gate $name vbn $gate_y
        drop $name odd $net $out_y
        tie $name even $strip
        lappend outputs($net,$side) $out_y
    }
    set y [expr {$y - 1.0}]
}
set bottom_strip $strip

# risers
set x -26.0
foreach net $drains {
    set ys [list $switch_out($net)]
    for {set r 1} {$r <= 5} {incr r} {
        if {[info exists drain_y($r,$net)]} { lappend ys $drain_y($r,$net) }
    }
    riser $net $x {*}$ys
    set x [expr {$x - 0.8}]
}
riser ibias 26.0 {*}$ibias_y
riser inp -21.4 {*}$outputs(inp,-1)
riser inn -22.2 {*}$outputs(inn,-1)
riser inn 21.4 {*}$outputs(inn,1)
riser inp 22.2 {*}$outputs(inp,1)
riser vbn 29.2 {*}$vbn_y
riser vss 30.0 $switch_gate(vss) $switch_out(shield) $switch_out(vss)

# substrate tracks on both sides of the outputs, so that each sees vss on one side and the other
# output on the other
track vss $switch_out(shield) -22.2
track vss $switch_out(vss) -22.2
vwire m3 30.0 $vss_y $switch_out(vss)
via 30.0 $vss_y 1 3
set x 30.8
foreach k {0 1 2 3 4 5 H} {
    set bit [expr {$k eq "H" ? "half" : "b$k"}]
    riser $bit $x $switch_gate($bit) $sink_gate($bit)
    set x [expr {$x + 0.8}]
    riser ${bit}b $x $switch_gate(${bit}b) $switch_out(${bit}b) $sink_out(${bit}b)
    set x [expr {$x + 0.8}]
}
draw_tracks

# wells and supply bars
rect nwell [expr {$left - 0.5}] $well_bottom [expr {$right + 0.5}] 0.4
rect m1 [expr {$left - 1.0}] $well_bottom [expr {$left + 0.2}] -0.1
rect m1 [expr {$left - 1.0}] $bottom_strip [expr {$left + 0.2}] $vss_y

pin vdd m1 [expr {$left + 1.0}] -0.85
pin vss m1 [expr {$left + 1.0}] [expr {$vss_y - 0.35}]
pin inp m2 -20.8 $switch_out(inp)
pin inn m2 20.8 $switch_out(inn)
pin ibias m2 25.5 $switch_gate(ibias)
foreach bit {b0 b1 b2 b3 b4 b5 half} {
    pin $bit m2 29.0 $switch_gate($bit)
}

# tia
start kasrx_tia
# capacitor sides in um: feedback, input, and the miller capacitors C1 and C2
set plate 69.7
set input_plate 58.0
set miller 50.0

proc cap {name w x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# rsil in n straight segments in series, side by side from x at the given pitch, joined at
# alternate ends; n is even, so both ends of the resistor are at the bottom
proc serpentine {name w length n x pitch y} {
    global dev
    set segment [expr {double($length) / $n}]
    set cell [magic::gencell_makecell sg13g2::rsil w $w l $segment bar 0 guard 0 vias 0 doports 0]
    set head [expr {$segment / 2.0 + 0.2}]
    set ends {}
    for {set i 0} {$i < $n} {incr i} {
        set xi [expr {$x + $i * $pitch}]
        getcell $cell child 0 0 parent ${xi}um ${y}um
        identify ${name}_$i
        if {$i > 0} {
            set joint [expr {$i % 2 ? $y + $head : $y - $head}]
            hwire m1 $joint [expr {$xi - $pitch}] $xi 0.2
        }
        if {$i == 0 || $i == $n - 1} { lappend ends $xi }
    }
    dict set dev $name [dict create stripes $ends bottom [expr {$y - $head - 0.07}]]
}

# track levels of a channel, 0.6 um apart downwards; nets grouped in braces share a level
proc levels {channel y groups} {
    global level
    foreach group $groups {
        foreach net $group { set level($channel,$net) $y }
        set y [expr {$y - 0.6}]
    }
    return $y
}

# tap strip under the last track; returns its centre
proc strip {kind y} {
    global tia_left tia_right
    set top [expr {$y + 0.05}]
    $kind $tia_left $tia_right [expr {$top - 1.0}] $top
    return [expr {$top - 0.5}]
}

# metal3 riser joining tracks and running on to a tap strip
proc tap {net x strip args} {
    riser $net $x {*}$args
    set ys [lsort -real $args]
    set near [expr {abs([lindex $ys 0] - $strip) < abs([lindex $ys end] - $strip) ? [lindex $ys 0] : [lindex $ys end]}]
    vwire m3 $x $near $strip
    via $x $strip 1 3
}

set tia_left -92.5
set tia_right 92.5

# feedback and input capacitors, inp side left and inn side right
foreach {name x y w} [list \
        C20 -109 -36 $plate C21 -37 -36 $plate C22 -109 -108 $plate C23 -37 -108 $plate \
        C30 109 -36 $plate C31 37 -36 $plate C32 109 -108 $plate C33 37 -108 $plate \
        C51 -109 -178 $input_plate C50 -37 -178 $input_plate \
        C53 109 -178 $input_plate C52 37 -178 $input_plate \
        C2 -37 -245 $miller C1 37 -245 $miller] {
    cap $name $w $x $y
}
set edge [expr {109 + $plate / 2 + 0.6}]
rect m5 -$edge [expr {-108 - $plate / 2 - 0.6}] -1.55 [expr {-36 + $plate / 2 + 0.6}]
rect m5 1.55 [expr {-108 - $plate / 2 - 0.6}] $edge [expr {-36 + $plate / 2 + 0.6}]
set input_edge [expr {109 + $input_plate / 2 + 0.6}]
rect m5 -$input_edge [expr {-178 - $input_plate / 2 - 0.6}] $input_edge [expr {-178 + $input_plate / 2 + 0.6}]

# top plates joined in topmetal1
foreach side {-1 1} {
    hwire m6 -36 [expr {$side * 109}] [expr {$side * 37}] 3.0
    vwire m6 [expr {$side * 37}] [expr {-178 - $input_plate / 2 + 0.4}] [expr {-36 + $plate / 2 - 0.4}] 3.0
}

# resistors beside the miller capacitors, mirrored
set row_r -252.0
foreach side {-1 1} p {p n} {
    set x [expr {$side * 142.5}]
    set step [expr {-$side}]
    serpentine R8$p 1 459 6 $x [expr {$step * 2.0}] $row_r
    set x [expr {$x + $step * 13.0}]
    serpentine R7$p 2 300 4 $x [expr {$step * 3.0}] $row_r
    set x [expr {$x + $step * 12.5}]
    serpentine R5$p 0.5 710 10 $x [expr {$step * 1.5}] $row_r
    set x [expr {$x + $step * 16.0}]
    serpentine R10$p 2 32 2 $x [expr {$step * 3.0}] $row_r
    set x [expr {$x + $step * 6.0}]
    serpentine R3$p 0.5 535 8 $x [expr {$step * 1.5}] $row_r
}

# channel under the resistors: their ends, the capacitor stacks, then the first row's gates
set y -291.4
set y [levels 0 $y {cms r3m {inp inn} {outn outp} {zn zp} {rp rn} {vref vss} {x1n x1p} ibias}]
set row [expr {$y + 0.6 - 0.9}]

drop R8p even inp $level(0,inp)
drop R8p odd outn $level(0,outn)
drop R8n even inn $level(0,inn)
drop R8n odd outp $level(0,outp)
drop R7p even outn $level(0,outn)
drop R7p odd zn $level(0,zn)
drop R7n even outp $level(0,outp)
drop R7n odd zp $level(0,zp)
drop R5p even outn $level(0,outn)
drop R5p odd cms $level(0,cms)
drop R5n even outp $level(0,outp)
drop R5n odd cms $level(0,cms)
drop R10p even inp $level(0,inp)
drop R10p odd rp $level(0,rp)
drop R10n even inn $level(0,inn)
drop R10n odd rn $level(0,rn)
drop R3p even vref $level(0,vref)
drop R3p odd r3m $level(0,r3m)
drop R3n even vss $level(0,vss)
drop R3n odd r3m $level(0,r3m)

foreach side {-1 1} top {inp inn} bottom {outn outp} stage {x1n x1p} zero {zn zp} {
    set x [expr {$side * 109}]
    vwire m6 $x $level(0,$top) -36 3.0
    via $x $level(0,$top) 2 6
    track $top $level(0,$top) $x
    set x [expr {$side * 145.5}]
    rect m5 [expr {$x - 1.5}] $level(0,$bottom) [expr {$x + 1.5}] -72
    via $x $level(0,$bottom) 2 5
    track $bottom $level(0,$bottom) $x
    set x [expr {$side * 37}]
    vwire m6 $x $level(0,$stage) [expr {-245 - $miller / 2 + 0.4}] 3.0
    via $x $level(0,$stage) 2 6
    track $stage $level(0,$stage) $x
    set x [expr {$side * 52}]
    vwire m5 $x $level(0,$zero) [expr {-245 - $miller / 2}] 1.0
    via $x $level(0,$zero) 2 5
    track $zero $level(0,$zero) $x
}
vwire m5 0 $level(0,vss) [expr {-178 - $input_plate / 2}] 2.0
via 0 $level(0,vss) 2 5
track vss $level(0,vss) 0

# tail current source, two rows of four pieces
set well_top [expr {$row + 1.2}]
foreach r {1 2} {
    foreach x {-55.5 -18.5 18.5 55.5} {
        set name M3_${r}_[expr {int($x)}]
        mos $name pmos 8 2 15 $x $row
        gate $name ibias $level([expr {$r - 1}],ibias)
        lappend tail_row($r) $name
    }
    set y [expr {$row - 8 - 0.9}]
    set y [levels $r $y {tail}]
    set strip_vdd($r) [strip ntap $y]
    foreach name $tail_row($r) {
        drop $name even tail $level($r,tail)
        tie $name odd $strip_vdd($r)
    }
    set y [expr {$strip_vdd($r) - 0.5 - 0.6}]
    set y [levels $r $y {ibias}]
    set row [expr {$y + 0.6 - 0.9}]
}

# bias mirrors
foreach {name nf x net} {M21 8 -41.9 vref M0 4 -25.5 ibias M20 16 0 tc M25 4 25.5 vcn M11 4 36.5 nb} {
    mos $name pmos 4 2 $nf $x $row
    gate $name ibias $level(2,ibias)
    set mirror($name) $net
}
set y [expr {$row - 4 - 0.9}]
set y [levels 3 $y {vref ibias tc vcn nb}]
set strip_vdd(3) [strip ntap $y]
foreach name {M21 M0 M20 M25 M11} {
    drop $name even $mirror($name) $level(3,$mirror($name))
    tie $name odd $strip_vdd(3)
}
set y [expr {$strip_vdd(3) - 0.5 - 0.6}]
set y [levels 3 $y {pc lo_on}]
set row [expr {$y + 0.6 - 0.9}]

# second stage loads
mos M13 pmos 2 0.3 18 -8 $row
mos M14 pmos 2 0.3 2 0 $row
mos M12 pmos 2 0.3 18 8 $row 1
mos M31 pmos 1 0.13 1 30 $row
foreach name {M13 M14 M12} { gate $name pc $level(3,pc) }
gate M31 lo_on $level(3,lo_on)
set y [expr {$row - 2 - 0.9}]
set y [levels 4 $y {{outn outp} pc lo_off}]
set strip_vdd(4) [strip ntap $y]
drop M13 even outn $level(4,outn)
drop M12 even outp $level(4,outp)
drop M14 even pc $level(4,pc)
drop M31 even lo_off $level(4,lo_off)
foreach name {M13 M14 M12 M31} { tie $name odd $strip_vdd(4) }
set well_vdd [expr {$strip_vdd(4) - 1.0}]

# input pair in its own well at the tail, two rows in common centroid with dummies
set strip_tail(4) [strip ntap [expr {$strip_vdd(4) - 4.5}]]
set y [expr {$strip_tail(4) - 0.5 - 0.6}]
set y [levels 4 $y {inp inn}]
set row [expr {$y + 0.6 - 0.9}]
foreach r {5 6} order {{M1 M2 M2 M1} {M2 M1 M1 M2}} {
    set names {}
    foreach device $order x {-17.1 -5.7 5.7 17.1} {
        set name ${device}_${r}_[expr {int($x)}]
        mos $name pmos 10 0.5 12 $x $row
        gate $name [expr {$device eq "M1" ? "inp" : "inn"}] $level([expr {$r - 1}],[expr {$device eq "M1" ? "inp" : "inn"}])
        lappend names $name
    }
    foreach x {-24.16 24.16} {
        set name MD_${r}_[expr {int($x)}]
        mos $name pmos 10 0.5 2 $x $row
        gate $name strip $strip_tail([expr {$r - 1}])
        lappend dummies($r) $name
    }
    set y [expr {$row - 10 - 0.9}]
    set y [levels $r $y {x1p x1n}]
    set strip_tail($r) [strip ntap $y]
    foreach name $names {
        drop $name even [expr {[string match M1* $name] ? "x1p" : "x1n"}] $level($r,[expr {[string match M1* $name] ? "x1p" : "x1n"}])
        tie $name odd $strip_tail($r)
    }
    foreach name $dummies($r) {
        tie $name even $strip_tail($r)
        tie $name odd $strip_tail($r)
    }
    if {$r == 5} {
        set y [expr {$strip_tail($r) - 0.5 - 0.6}]
        set y [levels 5 $y {inp inn}]
        set row [expr {$y + 0.6 - 0.9}]
    }
}
set well_tail [list [expr {$strip_tail(4) + 1.0}] [expr {$strip_tail(6) - 1.0}]]

# common-mode sense pair in its own well at tc
set strip_tc(6) [strip ntap [expr {$strip_tail(6) - 4.5}]]
set y [expr {$strip_tc(6) - 0.5 - 0.6}]
set y [levels 6 $y {cms vref}]
set row [expr {$y + 0.6 - 0.9}]
foreach device {M18 M19 M19 M18} x {-9.1 -3.0 3.0 9.1} {
    set name ${device}_[expr {int($x)}]
    mos $name pmos 4 0.26 8 $x $row
    gate $name [expr {$device eq "M18" ? "cms" : "vref"}] $level(6,[expr {$device eq "M18" ? "cms" : "vref"}])
    lappend sense $name
}
set y [expr {$row - 4 - 0.9}]
set y [levels 7 $y {d1 d2}]
set strip_tc(7) [strip ntap $y]
foreach name $sense {
    drop $name even [expr {[string match M18* $name] ? "d1" : "d2"}] $level(7,[expr {[string match M18* $name] ? "d1" : "d2"}])
    tie $name odd $strip_tc(7)
}
set well_tc [list [expr {$strip_tc(6) + 1.0}] [expr {$strip_tc(7) - 1.0}]]

# cascodes
set y [expr {$strip_tc(7) - 0.5 - 3.0}]
set y [levels 7 $y {vcn}]
set row [expr {$y + 0.6 - 0.9}]
mos M23 nmos 2 0.18 24 -10 $row
mos M24 nmos 1 4 1 0 $row
mos M22 nmos 2 0.18 24 10 $row 1
foreach name {M23 M24 M22} { gate $name vcn $level(7,vcn) }
set y [expr {$row - 2 - 0.9}]
set y [levels 8 $y {{x1n x1p} {s4n s4p} vcn}]
set strip_sub(8) [strip ptap $y]
drop M23 even x1n $level(8,x1n)
drop M23 odd s4n $level(8,s4n)
drop M22 even x1p $level(8,x1p)
drop M22 odd s4p $level(8,s4p)
drop M24 even vcn $level(8,vcn)

# the diode's drain goes straight up to the gate track, so that no vcn track runs beside s4p alone
riser vcn [lindex [dict get $dev M24 stripes] 0] $level(8,vcn) $level(7,vcn)
tie M24 odd $strip_sub(8)
set y [expr {$strip_sub(8) - 0.5 - 0.6}]
set y [levels 8g $y {x1p x1n}]
set row [expr {$y + 0.6 - 0.9}]

# first-stage loads, cross-coupled halves
mos M5 nmos 3.3 1 5 -12 $row
mos M27 nmos 3.3 1 5 -4 $row
mos M26 nmos 3.3 1 5 4 $row 1
mos M4 nmos 3.3 1 5 12 $row 1
gate M5 x1n $level(8g,x1n)
gate M27 x1p $level(8g,x1p)
gate M26 x1n $level(8g,x1n)
gate M4 x1p $level(8g,x1p)
set y [expr {$row - 3.3 - 0.9}]
set y [levels 9 $y {{s4n s4p}}]
set strip_sub(9) [strip ptap $y]
foreach name {M5 M27} { drop $name even s4n $level(9,s4n) }
foreach name {M26 M4} { drop $name even s4p $level(9,s4p) }
foreach name {M5 M27 M26 M4} { tie $name odd $strip_sub(9) }
set y [expr {$strip_sub(9) - 0.5 - 0.6}]
set y [levels 9 $y {{x1n x1p} nb}]
set row [expr {$y + 0.6 - 0.9}]

# second stage
mos M9 nmos 2 0.5 16 -25.96 $row
mos M7 nmos 2 0.5 18 -9.9 $row
mos M10 nmos 2 0.5 2 0 $row
mos M6 nmos 2 0.5 18 9.9 $row 1
mos M8 nmos 2 0.5 16 25.96 $row 1
gate M7 x1n $level(9,x1n)
gate M6 x1p $level(9,x1p)
foreach name {M9 M10 M8} { gate $name nb $level(9,nb) }
set y [expr {$row - 2 - 0.9}]
set y [levels 10 $y {{outn outp} nb}]
set strip_sub(10) [strip ptap $y]
foreach name {M9 M7} { drop $name even outn $level(10,outn) }
foreach name {M6 M8} { drop $name even outp $level(10,outp) }
drop M10 even nb $level(10,nb)
foreach name {M9 M7 M10 M6 M8} { tie $name odd $strip_sub(10) }
set y [expr {$strip_sub(10) - 0.5 - 0.6}]
set y [levels 10 $y {{d1 d2} shield lo_off lo_on}]

# a substrate track between d1 and d2 and the lo_off and lo_on tracks on the right, joined to the
# tap strips' bar at x = 76
foreach x {-89 76 89} { track vss $level(10,shield) $x }
via 76 $level(10,shield) 1 2
set row [expr {$y + 0.6 - 0.9}]

# common-mode amplifier loads, replica switch and the lo_on inverter
mos M15 nmos 2 0.5 3 -12 $row
mos M16 nmos 2 0.5 1 -8 $row
mos M30 nmos 5 0.13 8 0 $row
mos M17 nmos 2 0.5 1 8 $row 1
mos M32 nmos 0.5 0.13 1 14 $row
foreach {name net} {M15 d1 M16 d1 M17 d2 M30 lo_off M32 lo_on} { gate $name $net $level(10,$net) }
set y [expr {$row - 5 - 0.9}]
set y [levels 11 $y {{pc lo_off} {d1 d2} rp rn}]
set strip_sub(11) [strip ptap $y]
drop M15 even pc $level(11,pc)
drop M16 even d1 $level(11,d1)
drop M17 even d2 $level(11,d2)
drop M30 even rp $level(11,rp)
drop M30 odd rn $level(11,rn)

# rn steps up to rp's level past the switch, so that both run out to their risers at one level
set x [expr {[lindex [dict get $dev M30 stripes] end] + 0.96}]
riser rn $x $level(11,rn) $level(11,rp)
drop M32 even lo_off $level(11,lo_off)
foreach name {M15 M16 M17 M32} { tie $name odd $strip_sub(11) }

# risers beside the rows, mirrored pairs at equal distance from the axis
tap tail -77 $strip_tail(4) $level(1,tail) $level(2,tail)
riser ibias -78 $level(0,ibias) $level(1,ibias) $level(2,ibias) $level(3,ibias)
riser vref -79 $level(0,vref) $level(3,vref) $level(6,vref)
riser pc -80 $level(3,pc) $level(4,pc) $level(11,pc)
riser cms -81 $level(0,cms) $level(6,cms)
foreach side {-1 1} output {outn outp} x1 {x1n x1p} in {inp inn} s4 {s4n s4p} r {rp rn} d {d1 d2} {
    riser $output [expr {$side * 84}] $level(0,$output) $level(4,$output) $level(10,$output)
    riser $x1 [expr {$side * 85}] $level(0,$x1) $level(5,$x1) $level(6,$x1) $level(8,$x1) $level(8g,$x1) $level(9,$x1)
    riser $in [expr {$side * 86}] $level(0,$in) $level(4,$in) $level(5,$in)
    riser $s4 [expr {$side * 87}] $level(8,$s4) $level(9,$s4)
    riser $r [expr {$side * 88}] $level(0,$r) $level(11,rp)
    riser $d [expr {$side * 89}] $level(7,$d) $level(10,$d) $level(11,$d)
}
tap tc 78 $strip_tc(6) $level(3,tc)
riser vcn 79 $level(3,vcn) $level(7,vcn)
riser nb 80 $level(3,nb) $level(9,nb) $level(10,nb)
riser lo_on 81 $level(3,lo_on) $level(10,lo_on)
riser lo_off 82 $level(4,lo_off) $level(10,lo_off) $level(11,lo_off)
tap vss 91 $strip_sub(8) $level(0,vss)
draw_tracks

# tap strips joined at the sides, and the three wells
rect m1 -76.6 $strip_vdd(4) -75.4 $strip_vdd(1)
rect m1 75.4 $strip_tail(6) 76.6 $strip_tail(4)
rect m1 -76.6 $strip_tc(7) -75.4 $strip_tc(6)
rect m1 75.4 $strip_sub(11) 76.6 $strip_sub(8)
rect nwell [expr {$tia_left - 0.5}] $well_vdd [expr {$tia_right + 0.5}] $well_top
rect nwell [expr {$tia_left - 0.5}] [lindex $well_tail 1] [expr {$tia_right + 0.5}] [lindex $well_tail 0]
rect nwell [expr {$tia_left - 0.5}] [lindex $well_tc 1] [expr {$tia_right + 0.5}] [lindex $well_tc 0]

pin vdd m1 -60 [expr {$strip_vdd(1) + 0.35}]
pin vss m1 -60 [expr {$strip_sub(11) - 0.35}]
pin tail m1 -60 [expr {$strip_tail(4) + 0.35}]
pin tc m1 -60 [expr {$strip_tc(6) + 0.35}]
foreach {net channel x} {inp 0 -100 inn 0 100 outn 0 -120 outp 0 120 zn 0 -60 zp 0 60 cms 0 -50
        rp 0 -95 rn 0 95 vref 0 -82 ibias 3 -60 lo_on 3 60 pc 3 -60 vcn 3 60 nb 3 70
        x1p 5 50 x1n 5 -50 s4p 8 50 s4n 8 -50 d1 7 -50 d2 7 50 lo_off 4 60} {
    pin $net m2 $x $level($channel,$net)
}

# the three blocks side by side
start kasrx_core
getcell kasrx_comparator child 0 0 parent 0um 0um
getcell kasrx_dac child 0 0 parent 80um 45um
getcell kasrx_tia child 0 0 parent 280um 45um
gds write $out/kasrx_core.gds
quit -noprompt
