# make cal-sweep: mismatch draws through the model at each corner of the sweep configuration.
# Nominal parameters come from the model bench, the spread of each mismatch-driven parameter
# from the offsets bench's fixed-seed samples. Writes the table, summary and histogram.
#   tclsh benches/cal_sweep.tcl RUNS OUTPUT

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib sweep.tcl]
lassign $argv runs output
if {$runs eq "" || $output eq ""} {error "usage: tclsh benches/cal_sweep.tcl RUNS OUTPUT"}

set corners {typ ss_wcs_hot}
set draws 200
set seed 2441
set samples 20
set limit_mv 12.0
set spread {vos_ota v_mid vos_comp step0 step1 step2 step3 step4 step5 half_step}

proc read_log {path} {
    if {![file exists $path]} {error "cal-sweep: no $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [ngspice::figures $text]
}

set work [file join $runs sweep]
file mkdir $work
set rows {}
set summary {}

foreach corner $corners {
    set nominal [read_log [file join $runs model spec model $corner command.log]]
    set logs [lsort [glob -nocomplain [file join $runs offsets spec offsets ${corner}_sample_* command.log]]]
    if {[llength $logs] != $samples} {
        error "cal-sweep: [llength $logs] offset samples at $corner, not $samples"
    }
    set values [dict create]
    foreach path $logs {
        set figures [read_log $path]
        foreach name $spread {
            if {![dict exists $figures $name]} {error "cal-sweep: no $name in $path"}
            dict lappend values $name [dict get $figures $name]
        }
    }

    set handle [open [file join $work sweep_parameters.svh] w]
    puts $handle "localparam int SEED = $seed;"
    puts $handle "localparam int DRAWS = $draws;"
    puts $handle "localparam string TABLE = \"[file join $work $corner.csv]\";"
    foreach name $spread {
        puts $handle [format "localparam real SIGMA_%s = %.9g;" [string toupper $name] [sweep::sigma [dict get $values $name]]]
    }
    foreach name {gm share zt pole rf r_bb r_replica vos_ota v_mid step5 step4 step3 step2 step1 step0
                  half_step vos_comp vcm} {
        if {![dict exists $nominal $name]} {error "cal-sweep: no $name in the model bench's log at $corner"}
        puts $handle [format "defparam model.%s = %.9g;" [string toupper $name] [dict get $nominal $name]]
    }
    close $handle

    set image [file join $work cal_sweep.vvp]
    exec iverilog -g2012 -I $work -o $image [file join $root rtl sar.sv] \
        [file join $root rtl kasrx_model.sv] [file join $root benches model cal_sweep.sv] 2>@1
    set log [exec vvp -n $image 2>@1]
    if {![regexp -line "^draws = $draws\\s*\$" $log]} {error "cal-sweep: the model run at $corner did not finish: $log"}

    set handle [open [file join $work $corner.csv]]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    if {[llength $lines] != $draws} {error "cal-sweep: [llength $lines] draws at $corner, not $draws"}

    foreach line $lines {
        lappend rows "$corner,$line"
    }
    set figures [sweep::summary $lines $limit_mv]
    dict set summary $corner [list {*}[dict values $figures] \
        [expr {1e3 * [sweep::sigma [dict get $values vos_ota]]}] \
        [expr {1e3 * [sweep::sigma [dict get $values vos_comp]]}] \
        [expr {1e3 * [sweep::sigma [dict get $values v_mid]]}]]
}

# the run that made these files
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set changed [string trim [exec git -C $root status --porcelain --untracked-files=no]]
set run "make cal-sweep at commit $commit[expr {$changed eq "" ? "" : " with uncommitted changes"}], [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"

set handle [open $output.csv w]
puts $handle "# written by benches/cal_sweep.tcl ($run)"
puts $handle "corner,draw,code,cycles,parked_mv,running_mv,ota_offset_mv,mid_offset_mv,comp_offset_mv"
puts $handle [join $rows \n]
close $handle

set handle [open $output.rst w]
puts $handle ".. written by benches/cal_sweep.tcl ($run)"
puts $handle ""
puts $handle "=========================  =============  =============  ===========  =============  =============  ============  ======"
puts $handle "corner                     parked max mV  parked sigma   parked over  running max mV running sigma  running over  cycles"
puts $handle "=========================  =============  =============  ===========  =============  =============  ============  ======"
dict for {corner figures} $summary {
    lassign $figures worst_parked sigma_parked over_parked worst_running sigma_running over_running slowest
    puts $handle [format "%-25s  %13.2f  %13.2f  %11d  %13.2f  %13.2f  %12d  %6d" $corner \
        $worst_parked $sigma_parked $over_parked $worst_running $sigma_running $over_running $slowest]
}
puts $handle "=========================  =============  =============  ===========  =============  =============  ============  ======"
puts $handle ""
puts $handle "Spread drawn from $samples fixed-seed samples of the offsets bench, one sigma in mV:"
puts $handle ""
dict for {corner figures} $summary {
    lassign [lrange $figures 7 9] ota comp mid
    puts $handle [format "- %s: OTA offset %.3f, comparator offset %.3f, mid-code output %.3f" $corner $ota $comp $mid]
}
close $handle

# histogram of the residuals, 0.5 mV bins
set plot [open [file join $work histogram.gp] w]
puts $plot "set terminal pngcairo size 640,400 font 'sans,9'"
puts $plot "set output '$output.png'"
puts $plot "set datafile separator ','"
puts $plot "set xlabel 'residual offset (mV)'"
puts $plot "set ylabel 'draws in 0.5 mV'"
puts $plot "set style fill transparent solid 0.45 noborder"
puts $plot "set key top left noenhanced"
puts $plot "bin(x) = 0.5 * floor(x / 0.5) + 0.25"
set series {}
foreach corner $corners color {"#1f77b4" "#d62728"} label {"typ" "ss, wcs, 85 C, 1.08 V"} {
    foreach column {5 6} state {parked running} {
        set style [expr {$state eq "parked" ? "boxes lc rgb '$color'" : "steps lw 2 dt 2 lc rgb '$color'"}]
        lappend series "'$output.csv' every ::1 using (strcol(1) eq '$corner' ? bin(\$$column) : NaN):(1) smooth frequency with $style title '$label, $state'"
    }
}
puts $plot "plot [join $series {, }]"
close $plot
exec gnuplot [file join $work histogram.gp] 2>@1

puts "cal-sweep: [file tail $output].csv, .rst and .png written ($run)"
