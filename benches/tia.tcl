set here [file dirname [file normalize [info script]]]
foreach library {ngspice loop tone rbb} {
    source [file join $here lib $library.tcl]
}

set dir [ngspice::setting DIR]
set netlist [ngspice::inline [ngspice::setting NETLIST]]
set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]

# LO at 2.440 GHz, 30 ps edges
set lo_period [expr {1.0 / 2.44e9}]
set lo_width [expr {$lo_period / 2 - 30e-12}]

proc subckt_lines {text name} {
    set joined [regsub -all {\n\+} $text { }]
    set lines {}
    set inside 0
    foreach line [split $joined \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {set inside 1}
        if {$inside} {lappend lines $line}
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {return $lines}
    }
    error "no subcircuit $name in the netlist"
}

# Copy of kasrx_tia with the gates of the input pair, of the cmfb sense device and of the
# first-stage loads moved to ports of their own, so that a probe can break each loop there
# with the bias kept. The loads are the devices that drain into s4p or s4n.
proc break_copy {text} {
    set lines [subckt_lines $text kasrx_tia]
    set header [lindex $lines 0]
    set ports [lrange $header 2 end]
    set out [list ".subckt kasrx_tia_break $ports gp gn cg cms glp gln x1p x1n"]
    set moved [dict create inp 0 inn 0 cms 0 x1p 0 x1n 0]
    set map [dict create inp gp inn gn cms cg]
    set loads [dict create x1p glp x1n gln]
    foreach line [lrange $lines 1 end] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] > 5 && [string match -nocase sg13_lv_* [lindex $tokens 5]]} {
            lassign $tokens name drain gate
            if {[dict exists $map $gate]} {
                dict incr moved $gate
                set line [join [lreplace $tokens 2 2 [dict get $map $gate]]]
            } elseif {[dict exists $loads $gate] && $drain in {s4p s4n}} {
                dict incr moved $gate
                set line [join [lreplace $tokens 2 2 [dict get $loads $gate]]]
            }
        }
        lappend out $line
    }
    dict for {net count} $moved {
        if {$count == 0} {error "kasrx_tia has no MOS gate on net $net to break the loop at"}
    }
    return [join $out \n]
}

proc has_subckt {text name} {
    regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text
}

# comparator on the outputs, clock held low (reset)
proc comparator_load {text} {
    if {[has_subckt $text kasrx_comparator]} {
        return "vclk clk_src 0 0\nxrclk clk_src clk 0 rsil w=2u l=13u b=0 m=1\nxcmp vdd 0 outp outn clk cmp_out kasrx_comparator"
    }
    puts "note: kasrx_comparator is not in the netlist, so 20 fF cap_cmim stands in on each output"
    return "xcinp outp 0 cap_cmim w=3.6u l=3.6u m=1\nxcinn outn 0 cap_cmim w=3.6u l=3.6u m=1"
}

proc supplies {} {
    return {
vdd vdd 0 {vdd}
vtia vdd vdd_tia 0
iref vdd iref 10u
xbias vdd 0 iref lna_bias tia_sink dac_bias kasrx_bias
vtiab tia_bias tia_sink 0
vdac vdd dac_bias 0
vlnab lna_bias lna_ibias 0
xcl1 outp 0 cap_cmim w=36.5u l=36.5u m=1
xcl2 outn 0 cap_cmim w=36.5u l=36.5u m=1
}
}

# LNA with its coils from a 50 ohm antenna source, DC-blocked
proc front_end {} {
    return {
xrant rfin ant_dc 0 rsil w=2u l=13u b=0 m=1
xcant1 ant_dc 0 cap_cmim w=55u l=55u m=1
xcant2 ant_dc 0 cap_cmim w=55u l=55u m=1
xfront vdd 0 rfin lna_out lna_ibias lna_on kasrx_front
xlna_on lna_on vdd 0 sg13g2_tiehi
}
}

proc lo {running} {
    global lo_period lo_width
    if {$running} {
        set p "pulse(0 {vdd} 0 30p 30p $lo_width $lo_period)"
        set n "pulse({vdd} 0 0 30p 30p $lo_width $lo_period)"
    } else {
        set p "dc 0"
        set n "dc 0"
    }
    return "vlop lop_src 0 $p\nvlon lon_src 0 $n\nxrlop lop_src lop 0 rsil w=2u l=13u b=0 m=1\nxrlon lon_src lon 0 rsil w=2u l=13u b=0 m=1"
}

# R_bb with the LO running, measured in place
set termination [rbb::measure]
set r_bb [dict get $termination r_bb_ohm]
puts "r_bb_ohm = $r_bb"

# bias currents and levels at the operating point, LO running
set body "
.options num_threads=1 method=gear reltol=1e-4
$top
[supplies]
[front_end]
[lo 1]
xmix lna_out lop lon inp inn 0 kasrx_mixer
xtia vdd_tia 0 inp inn outp outn tia_bias lo_on kasrx_tia
xlo_on lo_on vdd 0 sg13g2_tiehi
[comparator_load $netlist]

* rsil at this corner, for the termination of the AC runs
vra ra 0 0.1
xra ra 0 0 rsil w=1u l=100u b=0 m=1
vrb rb 0 0.1
xrb rb 0 0 rsil w=1u l=200u b=0 m=1

.control
op
let rsil_100 = -0.1 / i(vra)
let rsil_200 = -0.1 / i(vrb)
let idd_tia = 1000 * i(vtia)
let ibias_tia = 1e6 * i(vtiab)
let ibias_lna = 1e6 * i(vlnab)
let ibias_dac = 1e6 * i(vdac)
let cm_in = (v(inp) + v(inn)) / 2
let cm_out = (v(outp) + v(outn)) / 2
echo rsil_100_ohm = \$&rsil_100
echo rsil_200_ohm = \$&rsil_200
echo idd_tia_ma = \$&idd_tia
echo ibias_lna_ua = \$&ibias_lna
echo ibias_tia_ua = \$&ibias_tia
echo ibias_dac_ua = \$&ibias_dac
echo cm_in_v = \$&cm_in
echo cm_out_v = \$&cm_out
.endc
"
set log [ngspice::run tia_op $body 5]
set figures [ngspice::figures $log]
foreach name {rsil_100_ohm rsil_200_ohm idd_tia_ma ibias_lna_ua ibias_tia_ua ibias_dac_ua cm_in_v cm_out_v} {
    if {![dict exists $figures $name]} {error "tia_op printed no $name"}
}
foreach name {idd_tia_ma ibias_lna_ua ibias_tia_ua ibias_dac_ua cm_in_v cm_out_v} {
    puts "$name = [dict get $figures $name]"
}

# rsil of length l reads a + b l at this corner
set slope [expr {([dict get $figures rsil_200_ohm] - [dict get $figures rsil_100_ohm]) / 100.0}]
set offset [expr {[dict get $figures rsil_100_ohm] - 100 * $slope}]
set length [expr {($r_bb - $offset) / $slope}]
if {$length < 1} {error "R_bb of $r_bb ohm is too short for an rsil termination"}
set termination [format "xrbb inp inn 0 rsil w=1u l=%.4fu b=0 m=1" $length]

# switch resistance with both LO phases high, at the TIA input common mode
set body "
.options num_threads=1
vdd vdd 0 {vdd}
vlo lo_src 0 {vdd}
xrlop lo_src lop 0 rsil w=2u l=13u b=0 m=1
xrlon lo_src lon 0 rsil w=2u l=13u b=0 m=1
vcm inp 0 [dict get $figures cm_in_v]
itest 0 inn 1m
xmix vdd lop lon inp inn 0 kasrx_mixer
.control
op
let ron = (v(inn) - v(inp)) / 1m
echo ron_ohm = \$&ron
.endc
"
set log [ngspice::run tia_ron $body 5]
puts "ron_ohm = [ngspice::figure $log ron_ohm]"

# AC: transimpedance, then Middlebrook voltage and current injection on each loop
proc ac_body {name network lo_on} {
    global netlist top
    return "
.options num_threads=1
$top
[break_copy $netlist]
[supplies]
$network
xtia vdd_tia 0 inp inn outp outn tia_bias lo_on gp gn cg cms glp gln x1p x1n kasrx_tia_break
xlo_on lo_on vdd 0 $lo_on
[comparator_load $netlist]
iin inn inp dc 0 ac 1
vzp gp inp dc 0 ac 0
vzn gn inn dc 0 ac 0 180
vzc cg cms dc 0 ac 0
izp 0 inp dc 0 ac 0
izn 0 inn dc 0 ac 0 180
izc 0 cms dc 0 ac 0
vzlp glp x1p dc 0 ac 0
vzln gln x1n dc 0 ac 0
izlp 0 x1p dc 0 ac 0
izln 0 x1n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 10g
let z = v(outp) - v(outn)
wrdata ${name}_z.data z

alter @iin\[acmag\] = 0
alter @vzp\[acmag\] = 0.5
alter @vzn\[acmag\] = 0.5
ac dec 20 10 10g
let tv = -(v(inp) - v(inn)) / (v(gp) - v(gn))
let a = (v(outp) - v(outn)) / (v(gp) - v(gn))
wrdata ${name}_dv.data tv a

alter @vzp\[acmag\] = 0
alter @vzn\[acmag\] = 0
alter @izp\[acmag\] = 0.5
alter @izn\[acmag\] = 0.5
ac dec 20 10 10g
let ti = (1 + i(vzp) - i(vzn)) / (i(vzn) - i(vzp))
wrdata ${name}_di.data ti

alter @izp\[acmag\] = 0
alter @izn\[acmag\] = 0
alter @vzc\[acmag\] = 1
ac dec 20 10 10g
let tv = -v(cms) / v(cg)
wrdata ${name}_cv.data tv

alter @vzc\[acmag\] = 0
alter @izc\[acmag\] = 1
ac dec 20 10 10g
let ti = (1 + i(vzc)) / (-i(vzc))
wrdata ${name}_ci.data ti

alter @izc\[acmag\] = 0
alter @vzlp\[acmag\] = 0.5
alter @vzln\[acmag\] = 0.5
ac dec 20 10 10g
let tv = -(v(x1p) + v(x1n)) / (v(glp) + v(gln))
wrdata ${name}_lv.data tv

alter @vzlp\[acmag\] = 0
alter @vzln\[acmag\] = 0
alter @izlp\[acmag\] = 0.5
alter @izln\[acmag\] = 0.5
ac dec 20 10 10g
let ti = (1 + i(vzlp) + i(vzln)) / (-(i(vzlp) + i(vzln)))
wrdata ${name}_li.data ti
.endc
"
}

proc loop_gain {name kind} {
    global dir
    set voltage [loop::read [file join $dir ${name}_${kind}v.data]]
    set current [loop::read [file join $dir ${name}_${kind}i.data]]
    return [list [loop::column $voltage frequency] \
        [loop::combine [loop::column $voltage tv] [loop::column $current ti]]]
}

proc loop_of {name kind} {
    return [loop::margin {*}[loop_gain $name $kind]]
}

# open: LO parked with lo_on still high, so the inputs see neither the mixer nor the replica
# and the feedback factor is highest; a state the SoC can leave the receiver in
set states {
    running sg13g2_tiehi {[front_end]\n$termination}
    parked sg13g2_tielo {[front_end]\n[lo 0]\nxmix lna_out lop lon inp inn 0 kasrx_mixer}
    open sg13g2_tiehi {[front_end]\n[lo 0]\nxmix lna_out lop lon inp inn 0 kasrx_mixer}
}
foreach {state tie network} $states {
    ngspice::run tia_$state [ac_body tia_$state [subst $network] $tie] 10
    set response [loop::read [file join $dir tia_${state}_z.data]]
    set frequency [loop::column $response frequency]
    set pole($state) [expr {[loop::corner $frequency [loop::column $response z]] / 1e6}]
    set forward [loop::read [file join $dir tia_${state}_dv.data]]
    set ugb($state) [expr {[loop::unity [loop::column $forward frequency] [loop::column $forward a]] / 1e6}]
    set z0($state) [expr {[loop::magnitude [lindex [loop::column $response z] 0]] / 1e3}]
    lassign [loop_of tia_$state d] pm($state) crossover($state)
    lassign [loop_of tia_$state c] cmfb($state) cmfb_crossover($state)
    # The first-stage loop is broken at the load gates, with the outer paths closed. Its return
    # ratio at 10 Hz is printed; where it is negative (the outer path through the tail's
    # output conductance outweighs the node's own conductance) the open loop has a right-half-
    # plane pole, a phase margin is not defined and none is printed, so the row is unmeasured.
    lassign [loop_gain tia_$state l] frequency_l gain_l
    set return_l [lindex [lindex $gain_l 0] 0]
    puts "first_cm_dc_return_${state} = $return_l"
    if {$return_l > 0} {
        lassign [loop::margin $frequency_l $gain_l] first($state) first_crossover($state)
    }
    puts "pm_${state}_deg = $pm($state)"
    puts "cmfb_pm_${state}_deg = $cmfb($state)"
    puts "loop_${state}_mhz = [expr {$crossover($state) / 1e6}]"
    puts "cmfb_loop_${state}_mhz = [expr {$cmfb_crossover($state) / 1e6}]"
    if {[info exists first($state)]} {
        puts "first_cm_pm_${state}_deg = $first($state)"
        puts "first_cm_loop_${state}_mhz = [expr {$first_crossover($state) / 1e6}]"
    }
    puts "ugb_${state}_mhz = $ugb($state)"
    puts "zt_${state}_kohm = $z0($state)"
    puts "pole_${state}_mhz = $pole($state)"
}

# Common-mode kick on the closed first stage, LO running state: 5 uA into each of x1p and x1n
# for 200 ns. The step and its overshoot show the first-stage common mode settling whatever
# the sign of the return ratio above.
set body "
.options num_threads=1 method=gear reltol=1e-4
$top
[break_copy $netlist]
[supplies]
[front_end]
$termination
xtia vdd_tia 0 inp inn outp outn tia_bias lo_on gp gn cg cms glp gln x1p x1n kasrx_tia_break
xlo_on lo_on vdd 0 sg13g2_tiehi
[comparator_load $netlist]
vzp gp inp 0
vzn gn inn 0
vzc cg cms 0
vzlp glp x1p 0
vzln gln x1n 0
ikp 0 x1p pulse(0 5u 100n 1n 1n 200n 10)
ikn 0 x1n pulse(0 5u 100n 1n 1n 200n 10)
.control
tran 0.5n 600n
rusage all
let cmx = (v(x1p) + v(x1n)) / 2
meas tran x_before find cmx at=95n
meas tran x_peak max cmx from=100n to=300n
meas tran x_held find cmx at=299n
meas tran x_after find cmx at=599n
let step = 1000 * (x_held - x_before)
let overshoot = 100 * (x_peak - x_held) / (x_held - x_before)
let back = 1000 * (x_after - x_before)
echo first_cm_kick_mv = \$&step
echo first_cm_kick_overshoot_pct = \$&overshoot
echo first_cm_kick_return_mv = \$&back
.endc
"
set log [ngspice::run tia_kick $body 10]
ngspice::points tia_kick $log
foreach name {first_cm_kick_mv first_cm_kick_overshoot_pct first_cm_kick_return_mv} {
    puts "$name = [ngspice::figure $log $name]"
}

puts "pole_mhz = $pole(running)"
puts "pm_deg = [loop::worst $pm(running) [loop::worst $pm(parked) $pm(open)]]"
puts "cmfb_pm_deg = [loop::worst $cmfb(running) [loop::worst $cmfb(parked) $cmfb(open)]]"
if {[array size first] == 3} {
    puts "first_cm_pm_deg = [loop::worst $first(running) [loop::worst $first(parked) $first(open)]]"
} else {
    puts "note: first_cm_pm_deg not printed: the first-stage return ratio is negative at 10 Hz in [expr {3 - [array size first]}] of 3 states"
}
puts "ugb_mhz = $ugb(parked)"
