# channel pole from two tones with the LO running: 1 MHz and 3 MHz above a 2.440 GHz LO

set here [file dirname [file normalize [info script]]]
foreach library {ngspice tone rbb} {
    source [file join $here lib $library.tcl]
}

set dir [ngspice::setting DIR]
set lo 2.440e9
set low 1e6
set high 3e6
set settle 0.5e-6
set stop [expr {$settle + 1.0e-6}]

# two tones of -56 dBm available from 50 ohm each
set emf [expr {sqrt(8 * 50 * 1e-3 * pow(10, -56 / 10.0))}]

set top [ngspice::inline [file join $ngspice::root cells kasrx_rx.spice]]
set body [join [list \
    $top \
    "vdd vdd 0 {vdd}" \
    "iref 0 iref 10u" \
    "xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias" \
    "vrf rf_src 0 dc 0 sin(0 $emf [expr {$lo + $low}] 0 0 0)" \
    "vrf2 rf_top rf_src dc 0 sin(0 $emf [expr {$lo + $high}] 0 0 0)" \
    "rs rf_top rf_block 50" \
    "cblock rf_block rfin 100p" \
    "xfront vdd 0 rfin lna_out bias_lna one kasrx_front" \
    "xmixer lna_out lop lon inp inn 0 kasrx_mixer" \
    [rbb::lo_sources 0] \
    "xtia vdd 0 inp inn bbp bbn bias_tia one kasrx_tia" \
    "xdac vdd 0 inp inn bias_dac one zero zero zero zero zero zero kasrx_dac" \
    "xhigh one vdd 0 sg13g2_tiehi" \
    "xlow zero vdd 0 sg13g2_tielo" \
    "xcomparator vdd 0 bbp bbn zero decision kasrx_comparator" \
    "cbbp bbp 0 2p" \
    "cbbn bbn 0 2p" \
    ".options method=gear reltol=1e-4" \
    ".tran 10p $stop [expr {$settle - 2e-9}]" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "save v(bbp) v(bbn)" \
    "run" \
    "wrdata pole.dat v(bbp) v(bbn)" \
    ".endc"] \n]
ngspice::run pole $body 40

# both tones see the same source and an LNA that is flat over 2 MHz, so the ratio of the
# baseband outputs is the channel's own response
set data [tone::read [file join $dir pole.dat]]
foreach frequency [list $low $high] name {low high} {
    lassign [tone::phasor $data 1 $frequency $settle $stop] pr pi
    lassign [tone::phasor $data 2 $frequency $settle $stop] nr ni
    set amplitude($name) [expr {hypot($pr - $nr, $pi - $ni)}]
}
if {$amplitude(low) <= 0} {error "pole: no output at [expr {$low / 1e6}] MHz"}
set ratio [expr {$amplitude(high) / $amplitude(low)}]

# one pole: ratio^2 = (1 + (low/p)^2) / (1 + (high/p)^2)
set r2 [expr {$ratio * $ratio}]
set lower [expr {pow($low / $high, 2)}]
if {$r2 >= 1 || $r2 <= $lower} {error "pole: ratio $ratio lies outside a one-pole response"}
set pole [expr {sqrt(($high * $high * $r2 - $low * $low) / (1 - $r2))}]

puts [format "two_tone_low_mv = %.6g" [expr {1000 * $amplitude(low)}]]
puts [format "two_tone_high_mv = %.6g" [expr {1000 * $amplitude(high)}]]
puts [format "two_tone_ratio = %.6g" $ratio]
puts [format "two_tone_pole_mhz = %.6g" [expr {$pole / 1e6}]]
