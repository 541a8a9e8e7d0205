# Writes the sample folders of tests/sweep.test under tests/cases/sweep: run logs of the
# offset_running deck and command logs of the offsets bench, laid out as signoff leaves them,
# with damaged copies. Run from anywhere with `tclsh tests/cases/sweep_cases.tcl`.

set here [file join [file dirname [file normalize [info script]]] sweep]
file delete -force $here

proc sample {set corner seed log lines} {
    global here
    set folder [file join $here $set ${corner}_sample_$seed]
    file mkdir $folder
    if {$log eq ""} return
    set handle [open [file join $folder $log] w]
    puts $handle "Circuit: offset_running"
    puts $handle ""
    puts $handle "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    puts $handle [join $lines \n]
    close $handle
}

# four seeds, 10 among them to catch a sort by text; two ran the whole sequence
foreach {seed shift residual} {1 -6.1 0.42 2 3.5 {} 3 0.25 -1.3 10 -2.0 {}} {
    set lines [list "lo_shift_mv = $shift" "cal_cycles = 63"]
    if {$residual ne ""} {lappend lines "residual_mv             =  $residual"}
    sample good typ $seed run.log $lines
}
sample good ss_wcs_hot 1 run.log {"lo_shift_mv = 9.0"}

# offsets bench: OTA offset in V for the same seeds
foreach {seed ota} {1 0.5e-3 2 -0.25e-3 3 0 10 1e-3} {
    sample offsets typ $seed command.log [list "vos_ota = $ota" "rf = 1000"]
}

# one measure that failed, one whole run without its residual, one folder without its log
sample garbled typ 1 run.log {"lo_shift_mv = -6.1" "residual_mv = 0.4"}
sample garbled typ 2 run.log {"lo_shift_mv = failed"}
sample short typ 1 run.log {"lo_shift_mv = -6.1" "residual_mv = 0.4"}
sample short typ 2 run.log {"lo_shift_mv = 3.5"}
sample nolog typ 1 run.log {"lo_shift_mv = -6.1"}
sample nolog typ 2 "" {}
set handle [open [file join $here nolog typ_sample_2 run.sp] w]
puts $handle "* deck without a run"
close $handle
