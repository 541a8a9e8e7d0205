# rules bench: LU.b, wide-line space and MIM area on the drawn cells, flattened

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# the layout script writes the three cells into one library
set arguments {}
foreach cell {kasrx_tia kasrx_comparator kasrx_dac} {
    lappend arguments --cell $cell
}
lappend arguments [file join $root build layout kasrx_core.gds]

if {[catch {exec $python [file join $root layout rules.py] {*}$arguments 2>@1} output]} {
    puts $output
    puts stderr "rules: the rule script failed, so no figure is given"
    exit 1
}
puts $output

foreach name {lub_violations wide_space_violations mim_area_um2} {
    if {![regexp -line "^$name = \\S+$" $output]} {
        puts stderr "rules: the rule script printed no $name"
        exit 1
    }
}
