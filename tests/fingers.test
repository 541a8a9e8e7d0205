package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}

# layout/fingers.py on small netlists written here; each case's answer is worked by hand

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout fingers.py]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $temporary kasrx-fingers-[pid]]
file mkdir $folder

proc merged {text} {
    set in [file join $::folder in.spice]
    set out [file join $::folder out.spice]
    set handle [open $in w]
    puts -nonewline $handle $text
    close $handle
    exec python3 $::script $in $out
    set handle [open $out]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [lrange $lines 1 end]
}

set two {.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 d s 1e-15
.ends
}

test fingers-swapped {two fingers with drain and source either way round become one of ng=2} -body {
    merged $two
} -result {{.subckt pair d g s b} {X0 d g s b sg13_lv_nmos w=4u l=0.5u ng=2 as=5p ad=2p ps=14u pd=8u pre_layout=0} {C0 d s 1e-15} .ends}

test fingers-widths {fingers of different widths stay apart} -body {
    llength [lsearch -all [merged ".subckt a d g s b
X0 d g s b sg13_lv_pmos w=2u l=1u
X1 d g s b sg13_lv_pmos w=3u l=1u
.ends
"] X*]
} -result 2

test fingers-lengths {fingers of different lengths stay apart} -body {
    llength [lsearch -all [merged ".subckt a d g s b
X0 d g s b sg13_lv_pmos w=2u l=1u
X1 d g s b sg13_lv_pmos w=2u l=2u
.ends
"] X*]
} -result 2

test fingers-gates {fingers on different gate nets stay apart} -body {
    llength [lsearch -all [merged ".subckt a d g h s b
X0 d g s b sg13_lv_nmos w=2u l=1u
X1 d h s b sg13_lv_nmos w=2u l=1u
.ends
"] X*]
} -result 2

test fingers-other {a resistor and a MIM pass unchanged} -body {
    merged ".subckt a p n
X0 p n vss rsil l=70u w=0.5u
X1 p n cap_cmim l=58u w=58u
.ends
"
} -result {{.subckt a p n} {X0 p n vss rsil l=70u w=0.5u} {X1 p n cap_cmim l=58u w=58u} .ends}

test fingers-bad-number {an unreadable width stops the merge} -body {
    merged ".subckt a d g s b
X0 d g s b sg13_lv_nmos w=2q l=1u
.ends
"
} -returnCodes error -match glob -result {*unreadable number*}

file delete -force $folder
cleanupTests
