package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# reports typed here in the shapes that OpenSTA's report_checks and OpenROAD's check_drc write

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib flow.tcl]
set scratch [file join $root build tests]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc path {group type slack {status MET}} {
    return "Startpoint: code\[5\]\$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: code\[5\] (output port clocked by clk)
Path Group: $group
Path Type: $type

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.3505    0.3505   clock network delay (propagated)
   0.3083    0.6588 v code\[5\]\$_DFFE_PN1P_/Q (sg13g2_dfrbpq_1)
             0.9158   data arrival time
-------------------------------------------------------------
            39.5000   data required time
            -0.9158   data arrival time
-------------------------------------------------------------
            $slack   slack ($status)


"
}

set slow [write flow_slow.rpt [join [list \
    [path asynchronous max 38.7958] [path clk max 38.5842] \
    [path asynchronous min 1.0807] [path clk min 0.3656]] ""]]
set fast [write flow_fast.rpt [join [list \
    [path asynchronous max 39.2095] [path clk max 39.1175] \
    [path asynchronous min 0.9651] [path clk min 0.0962]] ""]]

test flow-slacks-known {worst setup and hold over the path groups of one corner} -body {
    flow::slacks $slow
} -result {max 38.5842 min 0.3656}

test flow-slacks-violated {a negative slack is read with its sign} -body {
    set path [write flow_violated.rpt "[path clk max 12.5][path clk min -0.0310 VIOLATED]"]
    dict get [flow::slacks $path] min
} -result -0.0310

test flow-worst-fast-last {the lower corner is picked when it comes last} -body {
    set setup [dict create]
    set hold [dict create]
    foreach {corner path} [list slow $slow fast $fast] {
        dict set setup $corner [dict get [flow::slacks $path] max]
        dict set hold $corner [dict get [flow::slacks $path] min]
    }
    list [flow::worst $setup] [flow::worst $hold]
} -result {38.5842 0.0962}

test flow-worst-fast-first {the lower corner is picked when it comes first} -body {
    set setup [dict create]
    set hold [dict create]
    foreach {corner path} [list fast $fast slow $slow] {
        dict set setup $corner [dict get [flow::slacks $path] max]
        dict set hold $corner [dict get [flow::slacks $path] min]
    }
    list [flow::worst $setup] [flow::worst $hold]
} -result {38.5842 0.0962}

test flow-worst-empty {no corners fails} -body {
    flow::worst {}
} -returnCodes error -result {flow: no corners to compare}

test flow-slacks-missing {a missing timing report fails} -body {
    flow::slacks [file join $scratch flow_no_such.rpt]
} -returnCodes error -match glob -result {flow: no report *}

test flow-slacks-empty {an empty timing report fails} -body {
    flow::slacks [write flow_empty.rpt ""]
} -returnCodes error -match glob -result {*holds no path of type max}

test flow-slacks-no-paths {a report of no paths fails} -body {
    flow::slacks [write flow_no_paths.rpt "No paths found.\nNo paths found.\n"]
} -returnCodes error -match glob -result {*holds no path of type max}

test flow-slacks-no-hold {a report without its hold paths fails} -body {
    flow::slacks [write flow_setup_only.rpt [path clk max 38.5842]]
} -returnCodes error -match glob -result {*holds no path of type min}

test flow-slacks-garbled {a word in place of the slack fails} -body {
    flow::slacks [write flow_garbled.rpt "[path clk max 38.5842][path clk min 0.3x56]"]
} -returnCodes error -match glob -result {*unparsed slack*}

test flow-slacks-cut {a report cut inside a path fails} -body {
    set text "[path clk max 38.5842][path clk min 0.3656]"
    flow::slacks [write flow_cut.rpt [string range $text 0 [string first "data required" $text end-400]]]
} -returnCodes error -match glob -result {*ends inside a path}

test flow-slacks-no-type {a path without its type fails} -body {
    set text [string map {"Path Type: min" "Path Tpye: min"} "[path clk max 38.5842][path clk min 0.3656]"]
    flow::slacks [write flow_no_type.rpt $text]
} -returnCodes error -match glob -result {*slack outside a path}

set drc "violation type: Metal Spacing
\tsrcs: net:net4 net:VSS
\tbbox = (35.1850, 89.7750) - (35.3050, 89.9850) on Layer Metal1
violation type: Short
\tsrcs: inst:busy\$_DFF_PN0_ net:net33
\tbbox = (46.2240, 115.1050) - (46.2260, 115.1850) on Layer Metal1
violation type: Short
\tsrcs: net:clknet_2_1__leaf_clk net:busy
\tcongestion information: 
\tbbox = (50.3650, 114.9750) - (50.5450, 115.1850) on Layer Metal2
"

test flow-violations-known {three violations} -body {
    flow::violations [write flow_drc.rpt $drc]
} -result 3

test flow-violations-clean {the empty report of a clean layout reads zero} -body {
    flow::violations [write flow_drc_clean.rpt ""]
} -result 0

test flow-violations-missing {a missing DRC report fails} -body {
    flow::violations [file join $scratch flow_no_such_drc.rpt]
} -returnCodes error -match glob -result {flow: no report *}

test flow-violations-garbled {an unknown line fails} -body {
    flow::violations [write flow_drc_garbled.rpt "$drc\[ERROR DRT-0613\] -output_file is required\n"]
} -returnCodes error -match glob -result {*garbled line*}

test flow-violations-cut {a violation without its box fails} -body {
    flow::violations [write flow_drc_cut.rpt [string range $drc 0 [string last "\tbbox" $drc]-1]]
} -returnCodes error -match glob -result {*ends inside a violation}

cleanupTests
