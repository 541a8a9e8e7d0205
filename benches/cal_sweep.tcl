# make cal-sweep: mismatch draws through the model at each corner of the sweep configuration.
# Nominal parameters come from the model bench, the spread of each mismatch-driven parameter
# from the offsets bench's fixed-seed samples, and the spread of the LO-induced offset from the
# lo_shift samples (offset_running's short run) less the part of the OTA offset. Writes the tables,
# summary and histogram.
#   tclsh benches/cal_sweep.tcl RUNS OUTPUT

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ngspice.tcl]
source [file join $root benches lib sweep.tcl]
lassign $argv runs output
if {$runs eq "" || $output eq ""} {error "usage: tclsh benches/cal_sweep.tcl RUNS OUTPUT"}

set corners {typ ss_wcs_hot}
set draws 200
set draw_seed 2441
set samples 20
set whole 5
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
set seed_rows {}
set summary {}
set lo_spread {}

foreach corner $corners {
    set nominal [read_log [file join $runs model spec model $corner command.log]]
    set offsets [sweep::samples [file join $runs offsets spec offsets] $corner command.log]
    set shifted [sweep::samples [file join $runs lo_shift spec lo_shift] $corner command.log]
    set running [sweep::samples [file join $runs running spec offset_running] $corner command.log]
    foreach {name found count} [list offsets $offsets $samples lo_shift $shifted $samples offset_running $running $whole] {
        if {[dict size $found] != $count} {
            error "cal-sweep: [dict size $found] $name samples at $corner, not $count"
        }
    }
    set values [dict create]
    foreach name $spread {
        dict set values $name [dict values [sweep::each $offsets $name]]
    }

    # LO-induced spread: the LO shift's, less what the model's noise-gain change gives
    foreach name {rf r_bb r_replica} {
        if {![dict exists $nominal $name]} {error "cal-sweep: no $name in the model bench's log at $corner"}
    }
    set shifts [sweep::each $shifted lo_shift_mv]
    if {[catch {sweep::running $running $whole} sequence]} {
        error "cal-sweep: offset_running at $corner: $sequence"
    }
    set lo [sweep::lo_sigma [dict values $shifts] [sweep::sigma [dict get $values vos_ota]] \
        [dict get $nominal rf] [dict get $nominal r_bb] [dict get $nominal r_replica]]
    set sigma_lo [dict get $lo sigma_lo]
    set mean_lo [expr {[tcl::mathop::+ {*}[dict values $shifts]] / double([dict size $shifts])}]
    dict set lo_spread $corner [dict merge $lo [dict create mean $mean_lo]]
    dict for {sample shift} $shifts {
        set whole_shift ""
        set residual ""
        if {[dict exists $sequence residual $sample]} {
            set whole_shift [dict get $sequence lo_shift $sample]
            set residual [dict get $sequence residual $sample]
        }
        lappend seed_rows [format "%s,%d,%s,%s,%s" $corner $sample $shift $whole_shift $residual]
    }
    foreach sample [dict keys [dict get $sequence residual]] {
        if {![dict exists $shifts $sample]} {error "cal-sweep: whole run of seed $sample has no lo_shift run"}
    }

    set handle [open [file join $work sweep_parameters.svh] w]
    puts $handle "localparam int SEED = $draw_seed;"
    puts $handle "localparam int DRAWS = $draws;"
    puts $handle "localparam string TABLE = \"[file join $work $corner.csv]\";"
    foreach name $spread {
        puts $handle [format "localparam real SIGMA_%s = %.9g;" [string toupper $name] [sweep::sigma [dict get $values $name]]]
    }
    puts $handle [format "localparam real SIGMA_VOS_LO = %.9g;" [expr {1e-3 * $sigma_lo}]]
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
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [lindex $lines 0]
    set lines [lrange $lines 1 end]
    if {[llength $lines] != $draws} {error "cal-sweep: [llength $lines] draws at $corner, not $draws"}

    foreach line $lines {
        lappend rows "$corner,$line"
    }
    dict set summary $corner [dict merge [sweep::summary $header $lines $limit_mv] [dict create \
        ota [expr {1e3 * [sweep::sigma [dict get $values vos_ota]]}] \
        comp [expr {1e3 * [sweep::sigma [dict get $values vos_comp]]}] \
        mid [expr {1e3 * [sweep::sigma [dict get $values v_mid]]}]]]
}

# the run that made these files
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set changed [string trim [exec git -C $root status --porcelain --untracked-files=no]]
set run "make cal-sweep at commit $commit[expr {$changed eq "" ? "" : " with uncommitted changes"}], [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"

set handle [open $output.csv w]
puts $handle "# written by benches/cal_sweep.tcl ($run)"
puts $handle "corner,$header"
puts $handle [join $rows \n]
close $handle

set handle [open ${output}_seeds.csv w]
puts $handle "# written by benches/cal_sweep.tcl ($run)"
puts $handle "corner,seed,lo_shift_mv,whole_run_lo_shift_mv,residual_mv"
puts $handle [join $seed_rows \n]
close $handle

set rule "==========  ============================  ==========  ==========  ==========  ======"
set handle [open $output.rst w]
puts $handle ".. written by benches/cal_sweep.tcl ($run)"
puts $handle ""
puts $handle $rule
puts $handle "corner      residual                      max mV      sigma mV    over limit  cycles"
puts $handle $rule
dict for {corner figures} $summary {
    foreach state {parked before running} \
            label {"parked" "running, before its search" "running, after its search"} \
            cycles [list [dict get $figures parked_cycles] "" [dict get $figures running_cycles]] {
        puts $handle [format "%-10s  %-28s  %10.2f  %10.2f  %10d  %6s" $corner $label \
            [dict get $figures ${state}_max] [dict get $figures ${state}_sigma] [dict get $figures ${state}_over] $cycles]
    }
}
puts $handle $rule
puts $handle ""
puts $handle "The limit is the specification's [format %g $limit_mv] mV. Cycles are the most from cal_en to cal_done of each search."
puts $handle ""
puts $handle "Spread drawn from $samples fixed-seed samples of the offsets bench, and of offset_running's short run for the"
puts $handle "LO-induced offset, one sigma in mV:"
puts $handle ""
dict for {corner figures} $summary {
    set lo [dict get $lo_spread $corner]
    puts $handle [format "- %s: OTA offset %.3f, comparator offset %.3f, mid-code output %.3f, LO-induced offset %.3f (the LO shift's %.3f less the noise-gain part's %.3f in variance, mean shift %.3f, not drawn)" \
        $corner [dict get $figures ota] [dict get $figures comp] [dict get $figures mid] \
        [dict get $lo sigma_lo] [dict get $lo shift_sigma] [dict get $lo gain_part_sigma] [dict get $lo mean]]
}
puts $handle ""
puts $handle "Seed by seed on transistors, the output shift when the LO starts from the short run, and for the"
puts $handle "seeds that ran the whole sequence its own shift and the residual read with the LO running and the"
puts $handle "LNA on, in mV:"
puts $handle ""
set rule "==========  ====  ========  ===================  ========"
puts $handle $rule
puts $handle "corner      seed  LO shift  whole run, LO shift  residual"
puts $handle $rule
foreach line $seed_rows {
    lassign [split $line ,] corner sample shift whole_shift residual
    foreach name {whole_shift residual} {
        if {[set $name] ne ""} {set $name [format %.2f [set $name]]}
    }
    puts $handle [format "%-10s  %4d  %8.2f  %19s  %8s" $corner $sample $shift $whole_shift $residual]
}
puts $handle $rule
close $handle

# histogram of the residuals, 0.5 mV bins
set plot [open [file join $work histogram.gp] w]
puts $plot "set terminal pngcairo size 640,480 font 'sans,9'"
puts $plot "set output '$output.png'"
puts $plot "set datafile separator ','"
puts $plot "set xlabel 'residual offset (mV)'"
puts $plot "set ylabel 'draws in 0.5 mV'"
puts $plot "set style fill transparent solid 0.45 noborder"
puts $plot "set key below maxrows 3 noenhanced"
puts $plot "bin(x) = 0.5 * floor(x / 0.5) + 0.25"
set series {}
set columns [split "corner,$header" ,]
foreach corner $corners color {"#1f77b4" "#d62728"} label {"typ" "ss, wcs, 85 C, 1.08 V"} {
    foreach name {parked_mv before_mv running_mv} state {parked "before the running search" running} \
            style [list "boxes lc rgb '$color'" "steps lw 1 lc rgb '$color'" "steps lw 2 dt 2 lc rgb '$color'"] {
        set column [expr {[lsearch -exact $columns $name] + 1}]
        lappend series "'$output.csv' every ::1 using (strcol(1) eq '$corner' ? bin(\$$column) : NaN):(1) smooth frequency with $style title '$label, $state'"
    }
}
puts $plot "plot [join $series {, }]"
close $plot
exec gnuplot [file join $work histogram.gp] 2>@1

puts "cal-sweep: [file tail $output].csv, [file tail $output]_seeds.csv, .rst and .png written ($run)"
