# R_bb: differential resistance that the running mixer presents across inp and inn

namespace eval rbb {
    variable lo 2.440e9
    variable probe 4e6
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

# The mixer's resistance depends on what the TIA inputs present at the LO harmonics, so it is
# measured in place: a differential probe current into the TIA inputs, and 0 V sources between
# mixer and TIA that read the share the mixer takes.
proc rbb::measure {{amplitude 10e-6}} {
    variable probe
    # one probe period read after 0.1 us, within 0.1 ohm of the reading after 0.25 us at each corner
    set settle 0.1e-6
    set stop [expr {$settle + 1.0 / $probe}]
    set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]
    set body [join [list \
        $top \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "rs rfin_src 0 50" \
        "cblock rfin_src rfin 100p" \
        "xfront vdd 0 rfin lna_out bias_lna one kasrx_front" \
        "xmixer lna_out lop lon mixp mixn 0 kasrx_mixer" \
        [lo_sources 0] \
        "vmixp inp mixp 0" \
        "vmixn inn mixn 0" \
        "xtia vdd 0 inp inn bbp bbn bias_tia one kasrx_tia" \
        "xdac vdd 0 inp inn bias_dac one zero zero zero zero zero zero kasrx_dac" \
        "xhigh one vdd 0 sg13g2_tiehi" \
        "xlow zero vdd 0 sg13g2_tielo" \
        "xcomparator vdd 0 bbp bbn zero decision kasrx_comparator" \
        "cbbp bbp 0 2p" \
        "cbbn bbn 0 2p" \
        "iprobe inn inp dc 0 sin(0 $amplitude $probe 0 0 0)" \
        "* KLU: the extracted coupling capacitors made the default solver's factoring the larger cost." \
        "* A 2 uA probe moved the inputs apart by only 0.1 mV and its reading followed the integrator," \
        "* so the probe is 10 uA (about 25 mV a side at the outputs); trapezoidal steps of at most 5 ps" \
        "* read within 0.3 % of gear at reltol 3e-5 with 5 ps steps." \
        ".options method=trap reltol=1e-4 klu" \
        ".tran 5p $stop [expr {$settle - 2e-9}] 5p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(inp) v(inn) i(vmixp) i(vmixn)" \
        "run" \
        "rusage all" \
        "wrdata rbb.dat v(inp) v(inn) i(vmixp) i(vmixn)" \
        ".endc"] \n]
    ngspice::points rbb [ngspice::run rbb $body]

    set data [tone::read [file join [ngspice::setting DIR] rbb.dat]]
    foreach column {1 2 3 4} name {vp vn ip in} {
        lassign [tone::phasor $data $column $probe $settle $stop] ${name}_re ${name}_im
    }

    # i(vmixp) flows from inp into the mixer
    set vr [expr {$vp_re - $vn_re}]
    set vi [expr {$vp_im - $vn_im}]
    set ir [expr {($ip_re - $in_re) / 2.0}]
    set ii [expr {($ip_im - $in_im) / 2.0}]
    set magnitude [expr {$ir * $ir + $ii * $ii}]
    if {$magnitude <= 0} {error "rbb: no probe current reached the mixer"}
    set zr [expr {($vr * $ir + $vi * $ii) / $magnitude}]
    set zi [expr {($vi * $ir - $vr * $ii) / $magnitude}]
    set common_mode [expr {([tone::mean $data 1 $settle $stop] + [tone::mean $data 2 $settle $stop]) / 2}]
    return [dict create r_bb_ohm [expr {hypot($zr, $zi)}] r_bb_re $zr r_bb_im $zi cm_v $common_mode]
}

# R_bb replica inside kasrx_tia, switch included: the inputs are held 2 mV apart at their own
# common mode, and the replica's share is the change in input current when lo_on falls. The
# OTA sees the same inputs in both states, so its outputs drop out of the difference.
proc rbb::replica {common_mode} {
    set body [join [list \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "vdac vdd bias_dac 0" \
        "vinp inp 0 [expr {$common_mode + 1e-3}]" \
        "vinn inn 0 [expr {$common_mode - 1e-3}]" \
        "vlo lo_src 0 {vdd}" \
        "rlo lo_src lo_on 50" \
        "xtia vdd 0 inp inn bbp bbn bias_tia lo_on kasrx_tia" \
        "cbbp bbp 0 2p" \
        "cbbn bbn 0 2p" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "op" \
        "let running = (i(vinn) - i(vinp)) / 2" \
        "set running = \"\$&running\"" \
        "alter vlo dc = 0" \
        "op" \
        "let parked = (i(vinn) - i(vinp)) / 2" \
        "let r_replica = 2e-3 / (parked - \$running)" \
        "echo \"r_replica = \$&r_replica\"" \
        ".endc"] \n]
    set log [ngspice::run replica $body 5]
    set r_replica [ngspice::figure $log r_replica]
    if {$r_replica <= 0} {error "rbb: replica reads $r_replica ohm"}
    return $r_replica
}
