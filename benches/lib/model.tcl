# parameters of the real-number model, measured on the blocks at the bench's corner and seed,
# and the model's own run in Icarus

namespace eval model {
    variable names {GM SHARE ZT POLE RF R_BB R_REPLICA VOS_OTA V_MID
                    STEP5 STEP4 STEP3 STEP2 STEP1 STEP0 HALF_STEP VOS_COMP VCM}
}

# TIA with its DAC, bias and parked mixer, as during calibration: the code and the half unit
# through standard-cell buffers, LO and lo_on through 50 ohm; the comparator, parked, is the load
proc model::trim_deck {} {
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "xmd bias_lna bias_lna 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u" \
        "vlop lop_src 0 0" \
        "rlop lop_src lop 50" \
        "vlon lon_src 0 0" \
        "rlon lon_src lon 50" \
        "xrl vdd lna_out 0 rsil w=2e-6 l=20e-6 b=0 m=1" \
        "xmixer lna_out lop lon inp inn 0 kasrx_mixer" \
        "xtia vdd 0 inp inn bbp bbn bias_tia lo_on kasrx_tia" \
        "xdac vdd 0 inp inn bias_dac b5 b4 b3 b2 b1 b0 half kasrx_dac" \
        "vlo_on lo_on_src 0 0" \
        "rlo_on lo_on_src lo_on 50"]
    foreach bit {b5 b4 b3 b2 b1 b0 half} {
        lappend lines "v$bit ${bit}_src 0 0" "x$bit $bit ${bit}_src vdd 0 sg13g2_buf_1"
    }
    lappend lines \
        "itest inp inn dc 0" \
        "cbbp bbp 0 2p" \
        "cbbn bbn 0 2p" \
        "vck ck 0 0" \
        "xcomparator vdd 0 bbp bbn ck decision kasrx_comparator"
    return $lines
}

# one operating point: every source set, then the differential output as NAME_v
proc model::state {name code half lo_on current} {
    set vdd [ngspice::setting VDD]
    set lines {}
    foreach bit {5 4 3 2 1 0} {
        lappend lines "alter vb$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines \
        "alter vhalf dc = [expr {$half ? $vdd : 0}]" \
        "alter vlo_on dc = [expr {$lo_on ? $vdd : 0}]" \
        "alter itest dc = $current" \
        "destroy all" \
        "op" \
        "let ${name}_v = v(bbp) - v(bbn)" \
        "let ${name}_cm = (v(bbp) + v(bbn)) / 2" \
        "let ${name}_input_cm = (v(inp) + v(inn)) / 2" \
        "echo \"${name}_input_cm = \$&${name}_input_cm\"" \
        "echo \"${name}_v = \$&${name}_v\"" \
        "echo \"${name}_cm = \$&${name}_cm\""
    return $lines
}

# OTA offset, Rf, and the DAC's mid-code output and steps, from operating points with the
# mixer parked. Without the replica the offset sees a noise gain of one and with it 1 + 2 Rf /
# R_replica, so the two mid-code outputs separate the OTA offset from the rest.
proc model::trim {{r_replica {}}} {
    set mid 32
    set lines [trim_deck]
    lappend lines ".control" "optran 1 1 1 0 10u 0"
    lappend lines {*}[state open $mid 0 1 0]
    lappend lines {*}[state forced $mid 0 1 1e-6]
    lappend lines {*}[state mid $mid 0 0 0]
    lappend lines {*}[state low 0 0 0 0]
    foreach bit {0 1 2 3 4} {
        lappend lines {*}[state bit$bit [expr {$mid | (1 << $bit)}] 0 0 0]
    }
    lappend lines {*}[state half $mid 1 0 0]
    lappend lines ".endc"
    set log [ngspice::run trim [join $lines \n] 10]
    set out [ngspice::figures $log]

    # the replica at the parked input common mode where the caller has none
    if {$r_replica eq ""} {
        if {![dict exists $out mid_input_cm]} {error "model: no mid_input_cm in the trim run"}
        set r_replica [rbb::replica [dict get $out mid_input_cm]]
    }
    return [offsets $out $r_replica]
}

# parameters from the trim run's outputs (NAME_v, differential, and mid_cm)
proc model::offsets {out r_replica} {
    foreach name {open forced mid low bit0 bit1 bit2 bit3 bit4 half} {
        if {![dict exists $out ${name}_v]} {error "model: no ${name}_v in the trim run"}
        set $name [dict get $out ${name}_v]
    }
    if {![dict exists $out mid_cm]} {error "model: no mid_cm in the trim run"}

    # itest draws 1 uA out of inp into inn, so inp minus inn current is -2 uA
    set rf [expr {abs($forced - $open) / 2e-6}]
    set vos [expr {($mid - $open) / (2.0 * $rf / $r_replica)}]
    set result [dict create R_REPLICA $r_replica RF $rf VOS_OTA $vos V_MID [expr {$open - $vos}] \
                    VCM [dict get $out mid_cm] STEP5 [expr {$mid - $low}] HALF_STEP [expr {$half - $mid}]]
    foreach bit {0 1 2 3 4} {
        dict set result STEP$bit [expr {[set bit$bit] - $mid}]
    }
    return $result
}

# differential transimpedance at dc and its pole, on the receiver's terminated baseband
proc model::transimpedance {r_bb} {
    set lines [receiver::terminated $r_bb]
    lappend lines \
        ".control" \
        "op" \
        "ac dec 50 1e4 1e8" \
        "let zt = mag(v(bbp) - v(bbn)) / 2" \
        "meas ac zt_dc find zt at=1e4" \
        "meas ac zt_1mhz find zt at=1e6" \
        "let zt_corner = zt_dc / sqrt(2)" \
        "meas ac pole when zt=zt_corner fall=1" \
        "echo \"zt_dc = \$&zt_dc\"" \
        "echo \"zt_1mhz = \$&zt_1mhz\"" \
        "echo \"pole = \$&pole\"" \
        ".endc"
    set log [ngspice::run transimpedance [join $lines \n] 10]
    set out [ngspice::figures $log]
    foreach name {zt_dc zt_1mhz pole} {
        if {![dict exists $out $name]} {error "model: no $name in the transimpedance run"}
    }
    return [dict create ZT [dict get $out zt_dc] POLE [dict get $out pole] zt_1mhz [dict get $out zt_1mhz]]
}

# comparator input offset: the comparator bench's own bisection, run at this corner and seed
proc model::comparator {} {
    set handle [open [file join $ngspice::root benches comparator.sp]]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set body [join [lsearch -all -inline -not -regexp $lines {^\s*\.end\s*$}] \n]
    set log [ngspice::run comparator $body 10]
    return [expr {1e-3 * [ngspice::figure $log comp_offset_mv]}]
}

# every parameter, from the LNA figures (lna::measure), R_bb and the replica
proc model::measure {lna r_bb r_replica} {
    set parameters [trim $r_replica]
    dict set parameters GM [expr {1e-3 * [dict get $lna gm_ms]}]
    dict set parameters SHARE [dict get $lna share]
    dict set parameters R_BB $r_bb
    dict set parameters R_REPLICA $r_replica
    set parameters [dict merge $parameters [transimpedance $r_bb]]
    dict set parameters VOS_COMP [comparator]
    return $parameters
}

# run the model around the SAR logic on the rx bench's timeline; returns its figures
proc model::simulate {parameters} {
    variable names
    set dir [ngspice::setting DIR]
    set handle [open [file join $dir model_parameters.svh] w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $handle
            error "model: parameter $name was not measured"
        }
        puts $handle [format "defparam model.%s = %.9g;" $name [dict get $parameters $name]]
    }
    close $handle

    set root $ngspice::root
    set image [file join $dir rx_model.vvp]
    exec iverilog -g2012 -I $dir -o $image \
        [file join $root rtl sar.sv] [file join $root rtl kasrx_model.sv] \
        [file join $root benches model rx_model.sv] 2>@1
    set log [exec vvp -n $image 2>@1]
    set handle [open [file join $dir rx_model.log] w]
    puts $handle $log
    close $handle
    if {[regexp -nocase -line {^.*(error|fatal).*$} $log line]} {
        error "model: '$line', see [file join $dir rx_model.log]"
    }
    set figures [ngspice::figures $log]
    foreach name {model_gain_db model_code model_residual_parked_mv model_residual_running_mv} {
        if {![dict exists $figures $name]} {error "model: no $name in the model's run"}
    }
    return $figures
}
