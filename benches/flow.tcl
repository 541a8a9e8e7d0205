# stock OpenROAD flow on the SAR logic, then timing at each corner and DRC of the final layout
# usage: tclsh benches/flow.tcl ?FOLDER?, by default in $SIGNOFF_DIR

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib flow.tcl]

if {[llength $argv]} {
    set dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "flow: no run folder given"
    exit 1
}
set dir [file normalize $dir]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $root flow sar.mk]]
set openroad [list openroad -no_init -no_splash -exit -threads 2]

# Yosys's abc can hang under a long TMPDIR.
set env(TMPDIR) /tmp
file mkdir $dir
cd $dir

proc run {log command} {
    if {[catch {exec {*}$command >& $log}]} {
        puts stderr "flow: [lindex $command 0] failed, see [file join [pwd] $log]"
        exit 1
    }
}

proc setting {name} {
    set line [exec {*}$::make print-$name]
    if {![regexp "^$name: (\\S.*)\$" $line -> value]} {
        error "flow: no value of $name in '$line'"
    }
    return $value
}

# flow
run flow.log $make
set results [setting RESULTS_DIR]
set env(SAR_ODB) [file join $results 6_final.odb]
set env(SAR_SPEF) [file join $results 6_final.spef]
set env(SAR_SDC) [file join $root flow sar.sdc]
foreach file [list $env(SAR_ODB) $env(SAR_SPEF)] {
    if {![file isfile $file]} {
        puts stderr "flow: the flow left no $file"
        exit 1
    }
}

# timing, one corner loaded at a time
set setup [dict create]
set hold [dict create]
foreach corner {slow fast} {
    set env(SAR_LIBERTY) [setting [string toupper $corner]_LIB_FILES]
    set env(SAR_REPORT) timing_$corner.rpt
    run timing_$corner.log [list {*}$openroad [file join $root flow timing.tcl]]
    set slacks [flow::slacks $env(SAR_REPORT)]
    dict set setup $corner [dict get $slacks max]
    dict set hold $corner [dict get $slacks min]
}

# DRC of the final layout, fill cells included, beside the router's own report
set env(SAR_REPORT) drc_final.rpt
run drc_final.log [list {*}$openroad [file join $root flow drc.tcl]]
set violations [flow::violations drc_final.rpt]
set router [flow::violations [file join [setting REPORTS_DIR] 5_route_drc.rpt]]

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $setup $corner]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $hold $corner]]
}
puts [format "setup_slack_ns = %.4f" [flow::worst $setup]]
puts [format "hold_slack_ns = %.4f" [flow::worst $hold]]
puts "route_violations = $violations"
puts "route_violations_router = $router"
puts [format "flow_cpu_min = %.2f" [flow::children_cpu_minutes]]
