# receiver bench: calibration parked and running, then a 2.441 GHz tone against a 2.440 GHz LO

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {ngspice tone nf rbb lna receiver model sequence} {
    source [file join $here lib $library.tcl]
}

# timeline of the sequence, then the tone from lna_on: 0.5 us of settling and 1 us of window
set rf 2.441e9
set baseband 1e6
set window_start [expr {$sequence::lna_start + 0.5e-6}]
set window_stop [expr {$window_start + 1.0e-6}]

# -50 dBm available from 50 ohm is 2 mV of EMF amplitude
set emf [expr {sqrt(8 * 50 * 1e-3 * pow(10, -50 / 10.0))}]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# receiver transient
set run [sequence::run rx $window_stop [list $rf $emf]]
set data [dict get $run data]
set pin [tone::amplitude $data 1 $rf $window_start $window_stop]
lassign [tone::phasor $data 2 $baseband $window_start $window_stop] pr pi
lassign [tone::phasor $data 3 $baseband $window_start $window_stop] nr ni
set out [expr {hypot($pr - $nr, $pi - $ni)}]
set gain [expr {$out / $pin}]
set idd [expr {-1000 * [tone::mean $data 4 $window_start $window_stop]}]
set running_offset [expr {[tone::mean $data 2 $window_start $window_stop] - [tone::mean $data 3 $window_start $window_stop]}]

# LNA back from its mute
set wake [lna::wake]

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
dict for {name value} $run {
    if {$name ne "data"} {report $name $value}
}
dict for {name value} $wake {
    report $name $value
}
dict for {name value} $model {
    report $name $value
}
report model_error_db [expr {abs([dict get $model model_gain_db] - $gain_db)}]
puts "note: model_ figures come from the real-number model in Icarus, with its parameters from the block runs of this bench"
puts "note: nf_dsb_db is an estimate from .noise (LNA at 2.44 GHz, baseband at 1 MHz terminated by R_bb) combined through the measured conversion gain; noise folded from the LO harmonics is not in it"
