# R_bb: differential resistance that the running mixer presents across inp and inn

namespace eval rbb {
    variable lo 2.440e9
    variable probe 5e6
}

# LO through 50 ohm, complementary, 50 % duty with 30 ps edges, running from start
proc rbb::lo_sources {start} {
    variable lo
    set period [expr {1.0 / $lo}]
    set edge 30e-12
    set width [expr {$period / 2 - $edge}]
    set late [expr {$start + $period / 2}]
    return [join [list \
        "vlop lop_src 0 pulse(0 {vdd} $start $edge $edge $width $period)" \
        "rlop lop_src lop 50" \
        "vlon lon_src 0 pulse(0 {vdd} $late $edge $edge $width $period)" \
        "rlon lon_src lon 50"] \n]
}

# inputs held at the TIA common mode with a differential probe, standing in for the virtual ground
proc rbb::measure {{common_mode 0.3} {amplitude 0.005}} {
    variable probe
    set settle 0.1e-6
    set stop [expr {$settle + 2.0 / $probe}]
    set body [join [list \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "rs rfin_src 0 50" \
        "cblock rfin_src rfin 100p" \
        "xlg rfin gate coil_lg" \
        "xls src 0 coil_ls" \
        "xld vdd lna_out coil_ld" \
        "xlna vdd 0 gate src lna_out bias_lna kasrx_lna" \
        "xmixer lna_out lop lon inp inn 0 kasrx_mixer" \
        [lo_sources 0] \
        "vprobep inp 0 dc $common_mode sin($common_mode $amplitude $probe 0 0 0)" \
        "vproben inn 0 dc $common_mode sin($common_mode -$amplitude $probe 0 0 0)" \
        ".options method=gear reltol=1e-4" \
        ".tran 1p $stop 0 20p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata rbb.dat v(inp) v(inn) i(vprobep) i(vproben)" \
        ".endc"] \n]
    ngspice::run rbb $body

    set data [tone::read [file join [ngspice::setting DIR] rbb.dat]]
    foreach column {1 2 3 4} name {vp vn ip in} {
        lassign [tone::phasor $data $column $probe $settle $stop] ${name}_re ${name}_im
    }

    # source currents flow out of inp into the source, so the mixer takes their negative
    set vr [expr {$vp_re - $vn_re}]
    set vi [expr {$vp_im - $vn_im}]
    set ir [expr {-($ip_re - $in_re) / 2.0}]
    set ii [expr {-($ip_im - $in_im) / 2.0}]
    set magnitude [expr {$ir * $ir + $ii * $ii}]
    if {$magnitude <= 0} {error "rbb: no probe current reached the mixer"}
    set zr [expr {($vr * $ir + $vi * $ii) / $magnitude}]
    set zi [expr {($vi * $ir - $vr * $ii) / $magnitude}]
    return [dict create r_bb_ohm [expr {hypot($zr, $zi)}] r_bb_re $zr r_bb_im $zi]
}
