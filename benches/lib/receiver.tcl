# receiver baseband for the NF estimate: the TIA with its DAC and comparator, inputs terminated by R_bb

namespace eval receiver {}

# TIA with its DAC at code 0 and its comparator, lo_on high, inputs terminated by R_bb and driven
# by inoise (ac 1) between inp and inn
proc receiver::terminated {r_bb} {
    return [list \
        "vdd vdd 0 {vdd}" \
        "iref 0 iref 10u" \
        "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
        "xtia vdd 0 inp inn bbp bbn bias_tia one kasrx_tia" \
        "xdac vdd 0 inp inn bias_dac one zero zero zero zero zero zero kasrx_dac" \
        "xhigh one vdd 0 sg13g2_tiehi" \
        "xlow zero vdd 0 sg13g2_tielo" \
        "xcomparator vdd 0 bbp bbn zero decision kasrx_comparator" \
        "* measured termination, standing in for the running mixer" \
        "rbb inp inn [format %.4g $r_bb]" \
        "inoise inp inn dc 0 ac 1" \
        "cbbp bbp 0 2p" \
        "cbbn bbn 0 2p"]
}

# differential output noise in V^2/Hz at frequency, LO parked and code 0
proc receiver::baseband_noise {r_bb frequency} {
    set body [join [list \
        {*}[terminated $r_bb] \
        ".control" \
        "op" \
        "noise v(bbp,bbn) inoise lin 1 $frequency $frequency 1" \
        "print all" \
        "setplot noise1" \
        "let v_bb_sq = onoise_spectrum * onoise_spectrum" \
        "echo \"v_bb_sq = \$&v_bb_sq\"" \
        ".endc"] \n]
    set log [ngspice::run noise $body]
    set v_bb_sq [ngspice::figure $log v_bb_sq]
    if {![regexp -line {^onoise_rbb\s*=} $log]} {
        error "receiver: the R_bb termination makes no noise in .noise"
    }
    return $v_bb_sq
}
