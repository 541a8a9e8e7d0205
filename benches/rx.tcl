# receiver bench: calibration with the LO parked, then a 2.441 GHz tone against a 2.440 GHz LO

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {ngspice tone nf rbb lna receiver model} {
    source [file join $here lib $library.tcl]
}

set vdd [ngspice::setting VDD]
set dir [ngspice::setting DIR]

# timeline: reset, calibration from cal_en, then the LO starts
set lo 2.440e9
set rf 2.441e9
set baseband 1e6
set calibrate 0.4e-6
set lo_start 4.0e-6
set window_start [expr {$lo_start + 0.5e-6}]
set window_stop [expr {$window_start + 1.0e-6}]

# -50 dBm available from 50 ohm is 2 mV of EMF amplitude
set emf [expr {sqrt(8 * 50 * 1e-3 * pow(10, -50 / 10.0))}]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# receiver transient
set top [ngspice::inline [file join $root cells kasrx_rx.spice]]
set body [join [list \
    $top \
    "xrx vdd 0 rfin lop lon iref clk rst_n cal_en cal_done lo_on bbp bbn kasrx_rx" \
    "vdd vdd 0 {vdd}" \
    "iref 0 iref 10u" \
    "vrf rf_src 0 dc 0 sin(0 $emf $rf $lo_start 0 0)" \
    "rs rf_src rf_block 50" \
    "cblock rf_block rfin 100p" \
    [rbb::lo_sources $lo_start] \
    "vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)" \
    "rclk clk_src clk 50" \
    "vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})" \
    "rrst rst_src rst_n 50" \
    "ven en_src 0 pwl(0 0 $calibrate 0 [expr {$calibrate + 1e-9}] {vdd})" \
    "ren en_src cal_en 50" \
    "vlo_on lo_on_src 0 pwl(0 0 $lo_start 0 [expr {$lo_start + 1e-9}] {vdd})" \
    "rlo_on lo_on_src lo_on 50" \
    "cbbp bbp 0 2p" \
    "cbbn bbn 0 2p" \
    "cdone cal_done 0 10f" \
    "* breakpoints every 10 ps once the LO runs, so the RF tone is resolved" \
    "vtick tick 0 pulse(0 1 $lo_start 10p 10p 0 20p)" \
    "rtick tick 0 1k" \
    "* KLU: the extracted coupling capacitors made the default solver's factoring the larger cost" \
    ".options method=gear reltol=1e-4 klu" \
    ".tran 1n $window_stop 0 1n" \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "save v(rfin) v(bbp) v(bbn) i(vdd) v(cal_done) v(cal_en) v(vdd)" \
    "run" \
    "let done_level = v(cal_done) / v(vdd)" \
    "meas tran t_done when done_level=0.5 rise=1" \
    "wrdata rx.dat v(rfin) v(bbp) v(bbn) i(vdd)" \
    ".endc"] \n]
set log [ngspice::run rx $body 70]
set done [ngspice::figure $log t_done]
if {$done > $lo_start} {error "rx: calibration was not done before the LO started ($done s)"}

set data [tone::read [file join $dir rx.dat]]
set pin [tone::amplitude $data 1 $rf $window_start $window_stop]
lassign [tone::phasor $data 2 $baseband $window_start $window_stop] pr pi
lassign [tone::phasor $data 3 $baseband $window_start $window_stop] nr ni
set out [expr {hypot($pr - $nr, $pi - $ni)}]
set gain [expr {$out / $pin}]
set idd [expr {-1000 * [tone::mean $data 4 $window_start $window_stop]}]
set running_offset [expr {[tone::mean $data 2 $window_start $window_stop] - [tone::mean $data 3 $window_start $window_stop]}]

# R_bb with the LO running
set termination [rbb::measure]
set r_bb [dict get $termination r_bb_ohm]
set r_replica [rbb::replica [dict get $termination cm_v]]

# baseband noise, inputs terminated by R_bb, LO parked, code 0
set v_bb_sq [receiver::baseband_noise $r_bb $baseband]

# LNA noise factor, transconductance and input match at 2.44 GHz
set lna [lna::measure]
set pin_to_emf [dict get $lna pin_to_emf]
set nf [nf::dsb_db [dict get $lna f_lna] $v_bb_sq $gain $pin_to_emf]

# real-number model from the block runs above and its own
set parameters [model::measure $lna $r_bb $r_replica]
set model [model::simulate $parameters]
set gain_db [expr {20 * log10($gain)}]

report gain_db $gain_db
report gain_emf_db [expr {20 * log10($gain * $pin_to_emf)}]
report pin_mv [expr {1000 * $pin}]
report baseband_mv [expr {1000 * $out}]
report r_bb_ohm $r_bb
report r_replica_ohm $r_replica
report running_offset_mv [expr {1000 * $running_offset}]
report idd_ma $idd
report nf_dsb_db $nf
report f_lna [dict get $lna f_lna]
report lna_gm_ms [dict get $lna gm_ms]
report cal_done_us [expr {1e6 * $done}]
dict for {name value} $model {
    report $name $value
}
report model_error_db [expr {abs([dict get $model model_gain_db] - $gain_db)}]
puts "note: model_ figures come from the real-number model in Icarus, with its parameters from the block runs of this bench"
puts "note: nf_dsb_db is an estimate from .noise (LNA at 2.44 GHz, baseband at 1 MHz terminated by R_bb) combined through the measured conversion gain"
