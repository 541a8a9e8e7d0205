# coils bench: Z11 of each coil model from 100 MHz to 100 GHz, far end grounded

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]
source [file join $root coils hexcoil.tcl]
source [file join $root coils lq.tcl]

set coils {lg coil_lg ls coil_ls ld coil_ld}
set top 100e9
set frequency 2.44e9

# 1 A AC into port a, so v(a) is Z11
set body ".options num_threads=1\n"
dict for {short cell} $coils {
    append body "I$short 0 a_$short dc 0 ac 1\n"
    append body "X$short a_$short 0 $cell\n"
}
append body ".control\n"
append body "ac dec 100 100e6 $top\n"
dict for {short cell} $coils {
    append body "wrdata z11_$short.txt v(a_$short)\n"
}
append body ".endc\n"
ngspice::run coils $body

set directory [ngspice::setting DIR]
set geometry [hexcoil::models]
set resonances {}
dict for {short cell} $coils {
    set result [lq::measure [file join $directory z11_$short.txt] $frequency]
    dict set resonances $cell [dict create frequency [dict get $result srf] found [dict get $result srf_found]]
    set model [dict get $geometry $cell]
    puts [format "%s_l_nh = %.4f" $short [expr {[dict get $result l] * 1e9}]]
    puts [format "%s_q = %.3f" $short [dict get $result q]]
    puts [format "%s_srf_ghz = %.3f" $short [expr {[dict get $result srf] / 1e9}]]
    if {![dict get $result srf_found]} {
        puts "note: $cell does not resonate below the sweep top, so ${short}_srf_ghz is a lower bound"
    }
    puts [format "%s_width_um = %.2f" $short [dict get $model width]]
    puts [format "%s_q_trace = %.3f" $short [dict get $model q_trace]]
}

set lowest [lq::lowest_resonance $resonances]
puts [format "srf_min_ghz = %.3f" [expr {[dict get $lowest frequency] / 1e9}]]
if {![dict get $lowest found]} {
    puts "note: srf_min_ghz is the sweep top, a lower bound, set by [dict get $lowest name]"
}
