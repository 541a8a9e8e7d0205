# LNA figures at 2.44 GHz for the receiver bench: noise factor, Gm and input match

namespace eval lna {
    variable frequency 2.44e9
    variable t0 290.0
    variable kept {xfront_a xbias_a}
}

# one kasrx_front (LNA, coils and gate wire) with its bias; suffix names the copy
proc lna::front {suffix load} {
    set lines [list "xfront_$suffix vdd 0 rfin_$suffix out_$suffix bias_$suffix lna_on_$suffix kasrx_front" \
        "xlna_on_$suffix lna_on_$suffix vdd 0 sg13g2_tiehi"]
    if {$load eq "stand_in"} {
        lappend lines "* what the bias block's LNA branch supplies" \
            "iref_$suffix vdd bias_$suffix dc 135u"
    } else {
        lappend lines \
            "iref_$suffix vdd iref_$suffix dc 10u" \
            "xbias_$suffix vdd 0 iref_$suffix bias_$suffix tia_$suffix dac_$suffix kasrx_bias" \
            "* the DAC leg of the bias sinks from vdd, since no DAC is placed" \
            "vdac_$suffix vdd dac_$suffix dc 0"
    }
    return [join $lines \n]
}

# deck body: copy a is loaded as in the s11 bench and gives the match, the noise and the
# quad's share of the LNA current (LO held high), copy b has lna_out shorted to AC ground and
# gives Gm
proc lna::body {load} {
    variable frequency
    set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]
    set lines [list $top ".options num_threads=1" "vdd vdd 0 {vdd}"]

    lappend lines \
        "vport port_a 0 dc 0 ac 1" \
        "rport port_a p_a 50" \
        "cblock_a p_a rfin_a 100p" \
        [front a $load]
    if {$load eq "stand_in"} {
        lappend lines \
            "vquad_a out_a quad_a 0" \
            "xcc_a quad_a load_a cap_cmim w=36e-6 l=36e-6" \
            "xrload_a load_a 0 0 rsil w=4e-6 l=21e-6 b=0"
    } else {
        lappend lines \
            "vquad_a out_a quad_a 0" \
            "xmixer_a quad_a lop_a lon_a inp_a inn_a 0 kasrx_mixer" \
            "vlop lop_src 0 dc {vdd}" \
            "rlop lop_src lop_a 50" \
            "vlon lon_src 0 dc 0" \
            "rlon lon_src lon_a 50" \
            "xtia_a vdd 0 inp_a inn_a outp_a outn_a tia_a lo_on_a kasrx_tia" \
            "xlo_on_a lo_on_a vdd 0 sg13g2_tiehi" \
            "cbbp outp_a 0 2p" \
            "cbbn outn_a 0 2p"
    }

    lappend lines \
        "vsource_b port_b 0 dc 0 ac 1" \
        "rsource_b port_b p_b 50" \
        "cblock_b p_b rfin_b 100p" \
        [front b $load] \
        "cshort out_b short_b 1u" \
        "vshort short_b 0 dc 0"

    lappend lines \
        ".control" \
        "op" \
        "ac lin 1 $frequency $frequency" \
        "let pin_to_emf = mag(v(rfin_a))" \
        "let s11_db = db(2 * v(p_a) - 1)" \
        "let gm_ms = 1000 * mag(i(vshort)) / mag(v(rfin_b))" \
        "print pin_to_emf" \
        "print s11_db" \
        "print gm_ms" \
        "let share = (mag(i(vquad_a)) / mag(v(rfin_a))) / (mag(i(vshort)) / mag(v(rfin_b)))" \
        "print share" \
        "noise v(out_a) vport lin 1 $frequency $frequency 1" \
        "print all" \
        ".endc"
    return [join $lines \n]
}

# noise contributions of a .noise summary, V/rtHz by device, components dropped
proc lna::contributions {log} {
    set all {}
    foreach {-> name value} [regexp -all -inline -line {^onoise_(.+?)\s+=\s+(\S+)\s*$} $log] {
        if {![string is double -strict $value]} {
            error "lna: noise contribution of $name is not a number: '$value'"
        }
        dict set all $name $value
    }
    set devices {}
    dict for {name value} $all {
        if {$name eq "spectrum"} continue
        set part 0
        foreach other [dict keys $all] {
            if {$other ne $name && [string first $other $name] == 0
                    && [string index $name [string length $other]] in {_ " "}} {
                set part 1
                break
            }
        }
        if {!$part} {dict set devices $name $value}
    }
    if {![dict exists $all spectrum]} {
        error "lna: no output noise spectrum in the ngspice log"
    }
    return [list $devices [dict get $all spectrum]]
}

# dict f_lna gm_ms share pin_to_emf s11_db; load is mixer (kasrx_mixer into kasrx_tia,
# lop held at vdd and lon at 0) or stand_in (cap_cmim into 40 ohm of rsil)
proc lna::measure {{load mixer}} {
    variable t0
    variable kept
    if {$load ni {mixer stand_in}} {
        error "lna: load is mixer or stand_in, not '$load'"
    }
    if {$load eq "mixer"} {
        set handle [open [ngspice::setting NETLIST]]
        set netlist [read $handle]
        close $handle
        foreach cell {kasrx_bias kasrx_mixer kasrx_tia} {
            if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
                error "lna: $cell is not in the bench's netlist"
            }
        }
    }

    set log [ngspice::run lna [body $load]]
    set figures [ngspice::figures $log]
    foreach name {pin_to_emf s11_db gm_ms share} {
        if {![dict exists $figures $name]} {
            error "lna: no $name in the ngspice log"
        }
    }

    lassign [contributions $log] devices spectrum
    set source 0.0
    set added 0.0
    set total 0.0
    set rsil 0.0
    dict for {name value} $devices {
        set power [expr {$value * $value}]
        set total [expr {$total + $power}]
        if {$name eq "rport"} {
            set source $power
        } elseif {[regexp {^\w+\.(\w+)\.} $name -> instance] && $instance in $kept} {
            set added [expr {$added + $power}]
            if {[string match *xfront_a.xlna.xr* $name]} {
                set rsil [expr {$rsil + $power}]
            }
        }
    }
    if {$source <= 0} {
        error "lna: the port resistor makes no noise at the output"
    }
    if {$rsil <= 0} {
        error "lna: the LNA's rsil bias resistor makes no thermal noise in .noise"
    }
    if {abs($total - $spectrum * $spectrum) > 0.01 * $spectrum * $spectrum} {
        error "lna: device contributions ($total V^2/Hz) do not add up to the output noise ([expr {$spectrum * $spectrum}] V^2/Hz)"
    }

    # the port resistor is at the circuit temperature; F is referred to 290 K
    set kelvin [expr {[ngspice::setting TEMP] + 273.15}]
    set f_lna [expr {1.0 + $added / $source * $kelvin / $t0}]

    return [dict create f_lna $f_lna gm_ms [dict get $figures gm_ms] share [dict get $figures share] \
                pin_to_emf [dict get $figures pin_to_emf] s11_db [dict get $figures s11_db]]
}

# dict lna_wake_us lna_mute_db: the LNA current into the stand-in load at 2.44 GHz while lna_on
# rises at 100 ns, its amplitude taken over windows of 50 LO periods (20.5 ns) from the edge on;
# wake is the end of the last window more than 1 % from the final amplitude, and at least the
# first window's end, which is the figure's resolution
proc lna::wake {} {
    variable frequency
    set edge 100e-9
    set stop 700e-9
    set window [expr {50.0 / $frequency}]
    set emf [expr {sqrt(8 * 50 * 1e-3 * pow(10, -50 / 10.0))}]
    set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]
    set body [join [list \
        $top \
        "vdd vdd 0 {vdd}" \
        "iref vdd iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "vdac vdd bias_dac dc 0" \
        "vrf rf_src 0 dc 0 sin(0 $emf $frequency 0 0 0)" \
        "rs rf_src rf_block 50" \
        "cblock rf_block rfin 100p" \
        "xfront vdd 0 rfin lna_out bias_lna lna_on kasrx_front" \
        "vlna_on lna_on_src 0 pwl(0 0 $edge 0 [expr {$edge + 1e-9}] {vdd})" \
        "rlna_on lna_on_src lna_on 50" \
        "vquad lna_out quad 0" \
        "xcc quad load cap_cmim w=36e-6 l=36e-6" \
        "xrload load 0 0 rsil w=4e-6 l=21e-6 b=0" \
        ".options method=gear reltol=1e-4" \
        ".tran 10p $stop 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save i(vquad) v(lna_on)" \
        "run" \
        "rusage all" \
        "wrdata wake.dat i(vquad)" \
        ".endc"] \n]
    set log [ngspice::run wake $body 10]
    ngspice::points wake $log

    set data [tone::read [file join [ngspice::setting DIR] wake.dat]]
    set muted [tone::amplitude $data 1 $frequency [expr {$edge - $window}] $edge]
    set amplitudes {}
    for {set start $edge} {$start + $window <= $stop} {set start [expr {$start + $window}]} {
        lappend amplitudes [list [expr {$start + $window}] [tone::amplitude $data 1 $frequency $start [expr {$start + $window}]]]
    }
    set final [expr {([lindex $amplitudes end 1] + [lindex $amplitudes end-1 1]) / 2.0}]
    if {$final <= 0} {error "lna: no signal current with lna_on high"}
    set settled [lindex $amplitudes 0 0]
    foreach pair $amplitudes {
        lassign $pair end amplitude
        if {abs($amplitude - $final) > 0.01 * $final} {set settled $end}
    }
    if {$settled >= [lindex $amplitudes end-2 0]} {error "lna: the LNA current has not settled by $stop s"}
    return [dict create lna_wake_us [expr {1e6 * ($settled - $edge)}] \
                lna_mute_db [expr {20 * log10(max($muted, 1e-15) / $final)}]]
}
