package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib model.tcl]

set run [file join $root build tests model]
file delete -force $run
file mkdir $run
set env(SIGNOFF_DIR) $run

# trim run outputs: Rf 3000 ohm, R_replica 250 ohm, so the replica's noise gain is 25; an OTA
# offset of 0.2 mV reads 0.2 mV open and 5 mV with the replica, over a mid-code output of 1 mV
set trim {open_v 0.0012 forced_v 0.0072 mid_v 0.006 low_v -0.09 bit0_v 0.009 bit1_v 0.012
          bit2_v 0.018 bit3_v 0.03 bit4_v 0.054 half_v 0.0045 mid_cm 0.3}

test model-1 {offsets: Rf, OTA offset and mid-code output} -body {
    set result [model::offsets $trim 250.0]
    format "%.1f %.4f %.4f" [dict get $result RF] [expr {1e3 * [dict get $result VOS_OTA]}] \
        [expr {1e3 * [dict get $result V_MID]}]
} -result "3000.0 0.2000 1.0000"

test model-2 {offsets: steps of each bit and the half unit, signed} -body {
    set result [model::offsets $trim 250.0]
    lmap name {STEP5 STEP4 STEP0 HALF_STEP} {format %.4f [expr {1e3 * [dict get $result $name]}]}
} -result "96.0000 48.0000 3.0000 -1.5000"

test model-3 {offsets: the open and replica states swapped give the offset's sign reversed} -body {
    set swapped [dict merge $trim {open_v 0.006 mid_v 0.0012 forced_v 0.012}]
    format %.4f [expr {1e3 * [dict get [model::offsets $swapped 250.0] VOS_OTA]}]
} -result -0.2000

test model-4 {offsets: a missing state fails} -body {
    model::offsets [dict remove $trim bit3_v] 250.0
} -returnCodes error -match glob -result "*no bit3_v*"

# gain at 1 MHz: (2/pi) Gm d ZT over the pole, 20 mS, 2.0 and 2000 ohm at 1 MHz against a
# 2 MHz pole give 50.93 / sqrt(1.25), 33.17 dB
set parameters {GM 0.02 SHARE 2.0 ZT 2000.0 POLE 2e6 RF 3000.0 R_BB 250.0 R_REPLICA 250.0
                VOS_OTA 0.0 V_MID 0.0 STEP5 0.096 STEP4 0.048 STEP3 0.024 STEP2 0.012 STEP1 0.006
                STEP0 0.003 HALF_STEP -0.0015 VOS_COMP 0.0 VCM 0.3}

test model-5 {model gain, known answer} -body {
    set figures [model::simulate $parameters]
    format %.2f [dict get $figures model_gain_db]
} -result 33.17

test model-6 {model gain follows the share, so a factor of 2 shows as 6 dB} -body {
    set figures [model::simulate [dict replace $parameters SHARE 1.0]]
    format %.2f [dict get $figures model_gain_db]
} -result 27.15

test model-7 {model noise gains: parked 1, replica and running 1 + 2 Rf / R} -body {
    set figures [model::simulate [dict replace $parameters R_REPLICA 300.0]]
    lmap name {model_noise_gain_parked model_noise_gain_replica model_noise_gain_running} {
        format %.2f [dict get $figures $name]
    }
} -result "1.00 21.00 25.00"

test model-8 {model calibration: a 20 mV offset at the mid code is trimmed to the nearest code} -body {
    set figures [model::simulate [dict replace $parameters V_MID 0.020]]
    list [dict get $figures model_code] [expr {abs([dict get $figures model_residual_parked_mv]) < 1.6}]
} -result "-7 1"

test model-9 {a parameter left out fails} -body {
    model::simulate [dict remove $parameters POLE]
} -returnCodes error -match glob -result "*POLE was not measured*"

cleanupTests
