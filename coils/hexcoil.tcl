# Lumped pi models of the hexagonal spiral coils on TopMetal2.
# Sourced as a library by the tests, or run as `tclsh coils/hexcoil.tcl ?directory?`
# (the directory defaults to coils/).

namespace eval hexcoil {
    variable pi [expr {acos(-1)}]

    # mu0 in nH/um
    variable mu0 [expr {4e-4 * acos(-1)}]

    # current-sheet coefficients c1 c2 c3 c4 (Mohan et al., simple accurate
    # expressions for planar spiral inductances); dout and din are taken
    # across the flats
    variable sheet {
        hexagon {1.09 2.23 0.00 0.17}
        square  {1.27 2.07 0.18 0.13}
    }

    # SG13G2 back end, from the PDK's parasitics/itf/sg13g2_typ.itf (oxide
    # er 4.1, TopMetal2 3.0 um thick at 0.011 ohm/sq, TopMetal1 at
    # 0.018 ohm/sq) and klayout/tech/d25/sg13g2_beol.lyd25 (TopMetal2 bottom
    # 11.23 um over active, TopVia2 2.8 um between TopMetal1 and TopMetal2)
    variable eps_f_um [expr {8.854e-3 * 4.1}]
    variable height_um 11.23
    variable thickness_um 3.0
    variable underpass_gap_um 2.8
    variable underpass_thickness_um 2.0
    variable sheet_tm2 0.011
    variable sheet_tm1 0.018

    variable frequency 2.44e9
    variable q_limit 10.0

    # name  L (nH)  turns  width (um)  space (um)
    # 5 um lines stay under the 5 um width at which TM2.bR asks for 5 um space
    variable coils {
        coil_lg 3.7 4.5 5.0 3.0
        coil_ls 1.0 3.5 8.0 5.0
        coil_ld 3.5 4.5 5.0 3.0
    }
}

proc hexcoil::coefficients {shape} {
    variable sheet
    if {![dict exists $sheet $shape]} {
        error "unknown spiral shape '$shape' (hexagon or square)"
    }
    return [dict get $sheet $shape]
}

proc hexcoil::inner {dout turns width space} {
    return [expr {$dout - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $space}]
}

# current-sheet inductance in nH, dimensions in um
proc hexcoil::inductance {shape dout turns width space} {
    variable mu0
    lassign [coefficients $shape] c1 c2 c3 c4
    set din [inner $dout $turns $width $space]
    if {$din <= 0} {
        error "spiral does not fit: dout $dout um leaves din $din um"
    }
    set davg [expr {($dout + $din) / 2.0}]
    set rho [expr {($dout - $din) / double($dout + $din)}]
    return [expr {$mu0 * $turns * $turns * $davg * $c1 / 2.0
                  * (log($c2 / $rho) + $c3 * $rho + $c4 * $rho * $rho)}]
}

# centre-line length in um: turns times the perimeter at the mean diameter
proc hexcoil::trace_length {shape dout turns width space} {
    set davg [expr {$dout - $turns * $width - ($turns - 1) * $space}]
    switch -- $shape {
        hexagon {set perimeter [expr {2.0 * sqrt(3.0) * $davg}]}
        square  {set perimeter [expr {4.0 * $davg}]}
        default {coefficients $shape}
    }
    return [expr {$turns * $perimeter}]
}

# outer diameter (um) that gives the inductance (nH)
proc hexcoil::outer_for {shape inductance turns width space} {
    set low [expr {2.0 * $turns * $width + 2.0 * ($turns - 1) * $space + 0.01}]
    set high 5000.0
    if {[hexcoil::inductance $shape $high $turns $width $space] < $inductance} {
        error "$inductance nH is out of reach below 5 mm"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[hexcoil::inductance $shape $middle $turns $width $space] > $inductance} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# trace (um) that a hexagon and a square of the same L, turns, width and space need
proc hexcoil::square_comparison {inductance turns width space} {
    set result {}
    foreach shape {hexagon square} {
        set dout [outer_for $shape $inductance $turns $width $space]
        dict set result $shape [trace_length $shape $dout $turns $width $space]
    }
    return $result
}

# area (um2) of a hexagonal winding between the outer and inner flats
proc hexcoil::footprint {dout din} {
    if {$din < 0 || $din >= $dout} {
        error "inner opening $din um does not lie inside the outer $dout um"
    }
    return [expr {sqrt(3.0) / 2.0 * ($dout * $dout - $din * $din)}]
}

# capacitance per um of a line over the substrate (Sakurai and Tamaru), fF/um
proc hexcoil::line_capacitance {width height thickness} {
    variable eps_f_um
    return [expr {$eps_f_um * (1.15 * $width / $height
                               + 2.80 * pow($thickness / $height, 0.222))}]
}

# plate and fringe capacitance to the substrate in fF, dimensions in um.
# A winding whose gaps are narrower than its height above the substrate acts
# as one plate over its footprint. Fringe is counted only along the outer and
# inner edges, because the turns shield each other's inner sides.
proc hexcoil::substrate {dout din width space length} {
    variable eps_f_um
    variable height_um
    variable thickness_um
    if {$space < $height_um} {
        set basis footprint
        set plate [expr {$eps_f_um * 1.15 * [footprint $dout $din] / $height_um}]
    } else {
        set basis trace
        set plate [expr {$eps_f_um * 1.15 * $width * $length / $height_um}]
    }
    set edges [expr {2.0 * sqrt(3.0) * ($dout + $din)}]
    set fringe [expr {$eps_f_um * 2.80 * pow($thickness_um / $height_um, 0.222) * $edges}]
    return [dict create basis $basis plate $plate fringe $fringe]
}

proc hexcoil::design {inductance turns width space} {
    variable pi
    variable underpass_gap_um
    variable underpass_thickness_um
    variable sheet_tm2
    variable sheet_tm1
    variable frequency
    variable q_limit

    set dout [outer_for hexagon $inductance $turns $width $space]
    set din [inner $dout $turns $width $space]
    set length [trace_length hexagon $dout $turns $width $space]

    # series resistance: spiral on TopMetal2, underpass on TopMetal1 at the same width
    set underpass [expr {($dout - $din) / 2.0 + $width}]
    set r_trace [expr {$sheet_tm2 * $length / $width + $sheet_tm1 * $underpass / $width}]
    set reactance [expr {2.0 * $pi * $frequency * $inductance * 1e-9}]
    set q_trace [expr {$reactance / $r_trace}]
    set r_series [expr {$q_trace > $q_limit ? $reactance / $q_limit : $r_trace}]

    set substrate [substrate $dout $din $width $space $length]
    set plate_basis [dict get $substrate basis]
    set plate [dict get $substrate plate]
    set fringe [dict get $substrate fringe]
    set c_substrate [expr {$plate + $fringe}]

    # underpass: one crossing under each turn it leaves
    set crossings [expr {int(ceil($turns)) - 1}]
    set c_underpass [expr {$crossings * $width
                           * [line_capacitance $width $underpass_gap_um $underpass_thickness_um]}]

    set c_end [expr {$c_substrate / 2.0}]
    set srf [expr {1.0 / (2.0 * $pi * sqrt($inductance * 1e-9 * ($c_end + $c_underpass) * 1e-15))}]

    return [dict create inductance $inductance turns $turns width $width space $space \
                dout $dout din $din length $length underpass $underpass \
                r_trace $r_trace q_trace $q_trace r_series $r_series \
                plate_basis $plate_basis c_plate $plate c_fringe $fringe \
                c_end $c_end c_underpass $c_underpass \
                srf_estimate $srf]
}

proc hexcoil::subckt {name model} {
    dict with model {}
    set text "* generated by coils/hexcoil.tcl; do not edit, change the generator and rerun it\n"
    append text [format "* hexagonal spiral on TopMetal2: %.1f turns, width %.1f um, space %.1f um,\n" \
                     $turns $width $space]
    append text [format "* dout %.2f um, din %.2f um, trace %.1f um, trace-only Q %.2f at 2.44 GHz\n" \
                     $dout $din $length $q_trace]
    append text [format "* substrate plate %.2f fF over the %s and fringe %.2f fF, split between the ends\n" \
                     $c_plate $plate_basis $c_fringe]
    append text ".subckt $name a b\n"
    append text [format "L1 a m %.4fn\n" $inductance]
    append text [format "R1 m b %.4f\n" $r_series]
    append text [format "C1 a 0 %.3ff\n" $c_end]
    append text [format "C2 b 0 %.3ff\n" $c_end]
    append text [format "C3 a b %.3ff\n" $c_underpass]
    append text ".ends $name\n"
    return $text
}

proc hexcoil::models {} {
    variable coils
    set result {}
    foreach {name inductance turns width space} $coils {
        dict set result $name [design $inductance $turns $width $space]
    }
    return $result
}

proc hexcoil::write {directory} {
    file mkdir $directory
    dict for {name model} [models] {
        set handle [open [file join $directory $name.spice] w]
        fconfigure $handle -translation lf
        puts -nonewline $handle [subckt $name $model]
        close $handle
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set directory [file dirname [file normalize [info script]]]
    if {[llength $::argv] > 0} {
        set directory [lindex $::argv 0]
    }
    hexcoil::write $directory
}
