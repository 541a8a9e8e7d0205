# The receiver through its calibration sequence: reset, parked search, LO start, running search
# with the LNA muted, then lna_on. Shared by the rx bench (with a tone once the LNA is on) and
# offset_running (antenna terminated, no tone).

namespace eval sequence {
    variable parked_start 0.4e-6
    variable lo_start 4.0e-6
    variable running_start 4.5e-6
    variable lna_start 7.7e-6
    variable period 50e-9
}

# trim code bits, msb first, as saved and measured
proc sequence::bits {} {
    set names {}
    foreach index {5 4 3 2 1 0} {
        lappend names "v(xrx.code$index)"
    }
    return $names
}

proc sequence::code_measures {name time} {
    set lines {}
    foreach index {5 4 3 2 1 0} {
        lappend lines "meas tran ${name}_b$index find v(xrx.code$index) at=$time"
    }
    return $lines
}

# signed code from the bits that code_measures found
proc sequence::code {log name} {
    set vdd [ngspice::setting VDD]
    set code -32
    foreach index {5 4 3 2 1 0} {
        if {[ngspice::figure $log ${name}_b$index] > $vdd / 2} {
            incr code [expr {1 << $index}]
        }
    }
    return $code
}

# deck body; rf is the tone (frequency and EMF amplitude, started with lna_on) or {} for none
proc sequence::body {stop rf {short 0}} {
    variable parked_start
    variable lo_start
    variable running_start
    variable lna_start
    set enable_fall [expr {$lo_start - 0.2e-6}]
    if {$rf eq ""} {
        set source "vrf rf_src 0 dc 0"
    } else {
        lassign $rf frequency emf
        set source "vrf rf_src 0 dc 0 sin(0 $emf $frequency $lna_start 0 0)"
    }
    set running {}
    if {!$short} {
        lappend running \
            "meas tran t_running_enable when enable_level=0.5 rise=2" \
            "meas tran t_running_done when done_level=0.5 rise=2" \
            {*}[code_measures running $stop]
    }
    set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]
    return [join [list \
        $top \
        "xrx vdd 0 rfin lop lon iref clk rst_n cal_en cal_done lo_on lna_on bbp bbn kasrx_rx" \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        $source \
        "rs rf_src rf_block 50" \
        "cblock rf_block rfin 100p" \
        [rbb::lo_sources $lo_start] \
        "vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)" \
        "rclk clk_src clk 50" \
        "vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})" \
        "rrst rst_src rst_n 50" \
        "ven en_src 0 pwl(0 0 $parked_start 0 [expr {$parked_start + 1e-9}] {vdd} $enable_fall {vdd} [expr {$enable_fall + 1e-9}] 0 $running_start 0 [expr {$running_start + 1e-9}] {vdd})" \
        "ren en_src cal_en 50" \
        "vlo_on lo_on_src 0 pwl(0 0 $lo_start 0 [expr {$lo_start + 1e-9}] {vdd})" \
        "rlo_on lo_on_src lo_on 50" \
        "vlna_on lna_on_src 0 pwl(0 0 $lna_start 0 [expr {$lna_start + 1e-9}] {vdd})" \
        "rlna_on lna_on_src lna_on 50" \
        "cbbp bbp 0 2p" \
        "cbbn bbn 0 2p" \
        "cdone cal_done 0 10f" \
        "* KLU: the extracted coupling capacitors made the default solver's factoring the larger cost." \
        "* Trapezoidal integration keeps the coils' Q, where gear's damping lowered the gain." \
        ".options method=trap reltol=3e-4 klu" \
        "* 2 ns past the last window, so that no window reaches past the data as written" \
        ".tran 1n [expr {$stop + 2e-9}] 0 1n" \
        ".control" \
        "* ngspice tightens trtol from 7 to 1 where XSPICE bridges are present, which doubled the" \
        "* points with the LO running; the usual truncation-error tolerance is kept" \
        "set xtrtol=7" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(rfin) v(bbp) v(bbn) i(vdd) v(cal_done) v(cal_en) v(vdd) [join [bits]]" \
        "run" \
        "rusage all" \
        "let done_level = v(cal_done) / v(vdd)" \
        "let enable_level = v(cal_en) / v(vdd)" \
        "meas tran t_done when done_level=0.5 rise=1" \
        {*}$running \
        {*}[code_measures parked [expr {$lo_start - 0.1e-6}]] \
        "wrdata sequence.dat v(rfin) v(bbp) v(bbn) i(vdd)" \
        ".endc"] \n]
}

# runs the sequence to stop; returns a dict of its figures and the data (tone::read), and
# prints the transient's points and CPU seconds under name. A stop before the running search
# (a short run) gives the parked search and the LO start alone.
proc sequence::run {name stop rf} {
    variable lo_start
    variable running_start
    variable lna_start
    variable period
    set short [expr {$stop <= $running_start}]
    set log [ngspice::run $name [body $stop $rf $short] 120]
    ngspice::points $name $log

    set done [ngspice::figure $log t_done]
    if {$done > $lo_start} {error "$name: the parked search was not done before the LO started ($done s)"}
    set data [tone::read [file join [ngspice::setting DIR] sequence.dat]]
    set parked [differential $data [expr {$lo_start - 0.25e-6}] [expr {$lo_start - 0.05e-6}]]
    set shifted [differential $data [expr {$lo_start + 0.3e-6}] [expr {min($stop, $running_start)}]]
    set figures [dict create data $data \
        cal_done_us [expr {1e6 * $done}] \
        parked_code [code $log parked] \
        parked_offset_mv [expr {1e3 * $parked}] \
        lo_shift_mv [expr {1e3 * ($shifted - $parked)}]]
    if {$short} {return $figures}

    set running_done [ngspice::figure $log t_running_done]
    if {$running_done > $lna_start} {error "$name: the running search was not done before lna_on rose ($running_done s)"}
    set enable [ngspice::figure $log t_running_enable]
    return [dict merge $figures [dict create \
        running_done_us [expr {1e6 * $running_done}] \
        running_cal_cycles [expr {int(ceil(($running_done - $enable) / $period))}] \
        running_code [code $log running]]]
}

# mean of bbp - bbn over a window
proc sequence::differential {data start stop} {
    return [expr {[tone::mean $data 2 $start $stop] - [tone::mean $data 3 $start $stop]}]
}
