package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib pairs.tcl]
set cases [file join $root tests cases]
set known [file join $cases pairs_known.spice]
set caps [pairs::read $known known]

proc field {result name {scale 1}} {
    format %.4f [expr {[dict get $result $name] * $scale}]
}

# known answer

test pairs-totals {totals of both halves} -body {
    set result [pairs::compare $caps a b]
    list [field $result ca 1e15] [field $result cb 1e15]
} -result {14.3000 13.8000}

test pairs-known {mismatch of 0.5 fF on 14.3 fF} -body {
    field [pairs::compare $caps a b] mismatch
} -result 3.4965

test pairs-order {the halves either way round give the same mismatch} -body {
    list [field [pairs::compare $caps a b] mismatch] [field [pairs::compare $caps b a] mismatch]
} -result {3.4965 3.4965}

test pairs-mutual {the coupling between the halves is not a neighbour} -body {
    field [pairs::compare $caps a b {{a b} {c d}}] mutual 1e15
} -result 2.0000

# neighbours

test pairs-mirrored-neighbour {c and d as a pair face each other, so vss differs most} -body {
    set result [pairs::compare $caps a b {{a b} {c d}}]
    list [field $result neighbour 1e15] [lrange [dict get $result worst] 0 1]
} -result {0.5000 {vss vss}}

test pairs-unpaired-neighbour {c and d not listed as a pair} -body {
    set result [pairs::compare $caps a b]
    list [field $result neighbour 1e15] [lindex [dict get $result worst] 0]
} -match regexp -result {^1\.5000 [cd]$}

test pairs-unnamed {joints named by position count as one neighbour, so 0.8 fF on each is no difference} -body {
    set result [pairs::compare $caps a b {{c d}}]
    list [field $result neighbour 1e15] [lindex [dict get $result worst] 0]
} -result {0.5000 vss}

# worst over pairs

test pairs-worst-first {the worse pair listed first} -body {
    set results [pairs::survey [list known $known {{c d} {a b}}]]
    set worst [pairs::worst $results mismatch]
    list [dict get $worst a] [field $worst mismatch]
} -result {c 18.1818}

test pairs-worst-last {the worse pair listed last} -body {
    set results [pairs::survey [list known $known {{a b} {d c}}]]
    set worst [pairs::worst $results mismatch]
    list [dict get $worst a] [field $worst mismatch]
} -result {d 18.1818}

test pairs-worst-neighbour {the largest neighbour difference in both orders} -body {
    set one [pairs::worst [pairs::survey [list known $known {{a b} {c d}}]] neighbour]
    set two [pairs::worst [pairs::survey [list known $known {{c d} {a b}}]] neighbour]
    list [dict get $one a] [field $one neighbour 1e15] [dict get $two a] [field $two neighbour 1e15]
} -result {c 5.0000 c 5.0000}

test pairs-line {one line a pair} -body {
    pairs::line [lindex [pairs::survey [list known $known {{a b} {c d}}]] 0]
} -result {known a b: 14.30 fF and 13.80 fF, mismatch 3.50 %, 2.00 fF between them, worst neighbour a to vss 10.000 fF against b to vss 9.500 fF}

# inputs that must fail

test pairs-missing {a missing file fails} -body {
    pairs::read [file join $cases no_such_file.spice] known
} -returnCodes error -match glob -result {pairs: no file*}

test pairs-garbled {a value that is no number fails} -body {
    pairs::read [file join $cases pairs_garbled.spice] known
} -returnCodes error -result {pairs: unreadable value '9.5x'}

test pairs-short {a capacitor line cut short fails} -body {
    pairs::read [file join $cases pairs_short.spice] known
} -returnCodes error -match glob -result {pairs: garbled capacitor at line 4*}

test pairs-truncated {a netlist cut off inside its subcircuit fails} -body {
    pairs::read [file join $cases pairs_truncated.spice] known
} -returnCodes error -match glob -result {pairs: * ends inside its subcircuit}

test pairs-other-cell {a netlist of another cell fails} -body {
    pairs::read $known kasrx_dac
} -returnCodes error -match glob -result {pairs: * holds known, not kasrx_dac}

test pairs-net-not-found {a net that is not in the netlist fails} -body {
    pairs::compare $caps a bb
} -returnCodes error -result {pairs: net bb not found among the capacitors of known}

test pairs-bench-empty {the bench on a folder without netlists exits with an error} -body {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kasrx-pairs-[pid]]
    file mkdir $folder
    set code [catch {exec [info nameofexecutable] [file join $root benches pairs.tcl] $folder 2>@1} output]
    file delete -force $folder
    list $code [string match "*pairs: no file*" $output] [string match "*pair_mismatch_pct*" $output]
} -result {1 1 0}

cleanupTests
