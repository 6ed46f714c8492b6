# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_bias.gds

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cell for each device geometry, each placed by its origin
array set cells {}
proc place {type x y args} {
    global cells
    set key [list $type {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
}

# TRUNKS
# Every shared net runs on a vertical Metal3 trunk in the channel at the left edge. Nets in
# braces share a track, one above the other, and the script stops if their spans meet.
set nets {
    IBIAS EN IBP PD EN_I VDDL RDY VDD VSS
    NBIAS {REF_MID NOR_MID} LEG_TOP LEG_MID REFA_TOP REFA_MID SINK_MID SENSE_REF SENSE SENSE_B
}
set trunk_pitch 0.9
set index 0
foreach track $nets {
    foreach net $track {
        set trunk($net) [expr {0.6 + $index * $trunk_pitch}]
        set span($net) {}
    }
    incr index
}
set x_start [expr {0.6 + $index * $trunk_pitch + 1.5}]

proc reach {net y} {
    global span
    lappend span($net) $y
}

# Metal2 bus from the trunk of net to x_end, joined at its trunk
proc bus {net y x_end} {
    global trunk
    rect m2 [expr {$trunk($net) - 0.2}] [expr {$y - 0.15}] [expr {$x_end + 0.2}] [expr {$y + 0.15}]
    via via2 $trunk($net) $y
    reach $net $y
}

# ROWS
# A unit is {type w l left gate right}. Every device has its own diffusion and its gate
# contact on top, and both diffusion strips run down to the Metal2 buses below the row.
# Buses are stacked in the order given, the first nearest the devices, and a - leaves a
# track empty. Returns the row's bottom, its right end and the height of each strip bus.
proc row {top units gate_nets strip_nets} {
    global x_start
    set gap 0.62
    set w_max 0
    foreach unit $units {
        lassign $unit type w l left gate right
        if {$w > $w_max} {set w_max $w}
        if {$gate ni $gate_nets && $gate ne $left} {error "no bus for gate net $gate"}
        foreach net [list $left $right] {
            if {$net ni $strip_nets} {error "no bus for net $net"}
        }
    }
    set pad_top_max [expr {$w_max / 2.0 + 0.205}]
    set y0 [expr {$top - $pad_top_max - 0.45 - ([llength $gate_nets] - 1) * 0.6 - 0.18}]
    set strip_low [expr {$y0 - $w_max / 2.0 - 0.025}]

    set x [expr {$x_start + [lindex $units 0 2] / 2.0}]
    set previous ""
    set ends {}
    foreach unit $units {
        lassign $unit type w l left gate right
        if {$previous ne ""} {
            set x [expr {$x + $previous / 2.0 + $l / 2.0 + 0.68 + $gap}]
        }
        set previous $l
        place $type $x $y0 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

        # gate stub to its bus, or a dummy's gate tied to its left strip
        set k [lsearch $gate_nets $gate]
        if {$k < 0} {
            rect m1 [expr {$x - $l / 2.0 - 0.32}] [expr {$y0 + $w / 2.0 - 0.3}] \
                [expr {$x - $l / 2.0 + 0.2}] [expr {$y0 + $w / 2.0 + 0.205}]
        } else {
            set y_bus [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}]
            rect m1 [expr {$x - 0.13}] [expr {$y0 + $w / 2.0 + 0.045}] [expr {$x + 0.13}] [expr {$y_bus + 0.18}]
            via via1 $x $y_bus
            dict lappend ends gate:$gate $x
        }

        # diffusion strips to their buses
        set offset [expr {$l / 2.0 + 0.19}]
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $offset}]
            set k [lsearch $strip_nets $net]
            set y_bus [expr {$strip_low - 0.5 - $k * 0.6}]
            rect m1 [expr {$xs - 0.13}] [expr {$y_bus - 0.18}] [expr {$xs + 0.13}] [expr {$y0 - $w / 2.0 + 0.1}]
            via via1 $xs $y_bus
            dict lappend ends strip:$net $xs
        }
    }
    set x_end [expr {$x + $previous / 2.0 + 0.34}]

    set k 0
    foreach net $gate_nets {
        if {$net ne "-"} {
            bus $net [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}] [tcl::mathfunc::max {*}[dict get $ends gate:$net]]
        }
        incr k
    }
    set k 0
    set lanes {}
    foreach net $strip_nets {
        if {$net ne "-"} {
            set y_bus [expr {$strip_low - 0.5 - $k * 0.6}]
            bus $net $y_bus [tcl::mathfunc::max {*}[dict get $ends strip:$net]]
            dict set lanes $net $y_bus
        }
        incr k
    }
    set bottom [expr {$strip_low - 0.5 - ([llength $strip_nets] - 1) * 0.6 - 0.18}]
    return [list $bottom $x_end $lanes]
}

# Substrate or well tie along a row, strapped on Metal2 to its supply trunk
proc tap {top x_end diffusion contact net} {
    global x_start
    set x1 [expr {$x_start - 0.6}]
    set x2 [expr {$x_end + 0.6}]
    set y [expr {$top - 0.15}]
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via via1 $x $y
    }
    bus $net $y [expr {$x2 - 0.2}]
    return [expr {$top - 0.3}]
}

# Rows stacked downwards from y, a tie above each row and one below the last. Each tie is
# as long as the longer of its two neighbours. A fourth element in a row's spec is the
# highest its tie may sit, and a second tie is added there when the first is higher.
# Returns the next free height, the right end of every row and the strip buses of every row.
proc stack {y rows diffusion contact net} {
    set x_ends {}
    set lanes {}
    set ties {}
    set x_previous 0
    foreach spec $rows {
        lassign $spec units gate_nets strip_nets limit
        if {$limit ne "" && $y > $limit} {
            lappend ties [list $y $x_previous]
            set y $limit
            set x_previous 0
        }
        set tie_y $y
        lassign [row [expr {$y - 0.65}] $units $gate_nets $strip_nets] y x_end row_lanes
        lappend ties [list $tie_y [expr {max($x_previous, $x_end)}]]
        lappend x_ends $x_end
        lappend lanes $row_lanes
        set x_previous $x_end
        set y [expr {$y - 0.35}]
    }
    lappend ties [list $y $x_previous]
    foreach tie $ties {
        tap {*}$tie $diffusion $contact $net
    }
    return [list [expr {$y - 0.3}] $x_ends $lanes]
}

# TOP CELL
cellname create gause_bias
load gause_bias

# UNITS
# The dummies at both ends of every matched row have gate and diffusions on their supply.
set n_top    {sg13_lv_nmos 4 1}
set n_bottom {sg13_lv_nmos 1 10}
set n_switch {sg13_lv_nmos 0.3 0.13}
set p_sense  {sg13_lv_pmos 1 2}
set p_diode  {sg13_lv_pmos 2 8}

proc unit {size args} {
    return [list {*}$size {*}$args]
}

set top_dummy    [unit $n_top VSS VSS VSS]
set ref_top      [unit $n_top REF_MID IBIAS IBIAS]
set leg_top      [unit $n_top LEG_MID NBIAS LEG_TOP]
set refa_top     [unit $n_top REFA_MID NBIAS REFA_TOP]
set sink_top     [unit $n_top SINK_MID NBIAS SENSE]

set bottom_dummy [unit $n_bottom VSS VSS VSS]
set ref_bottom   [unit $n_bottom VSS IBIAS REF_MID]
set leg_bottom   [unit $n_bottom VSS NBIAS LEG_MID]
set refa_bottom  [unit $n_bottom VSS NBIAS REFA_MID]
set sink_bottom  [unit $n_bottom VSS NBIAS SINK_MID]

set sense_dummy  [unit $p_sense VDD VDD VDD]
set sense_left   [unit $p_sense VDDL SENSE_REF SENSE]
set sense_right  [unit $p_sense SENSE SENSE_REF VDDL]
set sense_ref    [unit $p_sense VDD SENSE_REF SENSE_REF]
set diode_dummy  [unit $p_diode VDD VDD VDD]
set diode        [unit $p_diode VDD IBP IBP]

# NBIAS MIRRORS
# Every NBIAS copy is a 4u/1u over 1u/10u self-cascode unit. The five units of the IBIAS
# reference take the odd places of both rows, and the two IBP leg units, the RDY reference
# and the RDY sink sit between them about the middle, with the same order in both rows.
set order {ref leg ref sink ref refa ref leg ref}
set tops [list $top_dummy]
set bottoms [list $bottom_dummy]
foreach name $order {
    lappend tops [set ${name}_top]
    lappend bottoms [set ${name}_bottom]
}
lappend tops $top_dummy
lappend bottoms $bottom_dummy

set rows_n [list \
    [list $tops {IBIAS NBIAS} {IBIAS REF_MID LEG_MID LEG_TOP SINK_MID SENSE REFA_MID REFA_TOP VSS}] \
    [list $bottoms {IBIAS NBIAS} {VSS REF_MID LEG_MID SINK_MID REFA_MID}] \
    [list [list \
            [unit $n_switch VSS EN PD] \
            [unit $n_switch VSS PD EN_I] \
            [unit $n_switch VSS PD NBIAS] \
            [unit $n_switch IBIAS EN_I NBIAS] \
            [unit $n_switch LEG_TOP EN_I IBP] \
            [unit $n_switch REFA_TOP EN_I SENSE_REF] \
            [unit $n_switch VSS PD SENSE] \
            [unit $n_switch VSS SENSE SENSE_B] \
            [unit $n_switch VSS SENSE_B RDY] \
            [unit $n_switch VSS PD RDY]] \
        {EN PD EN_I SENSE SENSE_B} \
        {VSS PD EN_I NBIAS IBIAS LEG_TOP IBP REFA_TOP SENSE_REF SENSE SENSE_B RDY}]]
set y [lindex [stack 0 $rows_n psd psc VSS] 0]
set nwell_top [expr {$y - 1.5}]

# PMOS
# MSENSE_REF stands between the ten MSENSE fingers, which face it in mirror image, then the
# four MDIODE fingers and the logic.
set senses [list $sense_dummy]
for {set i 0} {$i < 5} {incr i} { lappend senses $sense_left }
lappend senses $sense_ref
for {set i 0} {$i < 5} {incr i} { lappend senses $sense_right }
lappend senses $sense_dummy

set rows_p [list \
    [list $senses {SENSE_REF} {VDDL SENSE SENSE_REF VDD}] \
    [list [list $diode_dummy $diode $diode $diode $diode $diode_dummy] {IBP} {IBP VDD}] \
    [list [list \
            [unit {sg13_lv_pmos 0.6 0.5} VDD EN PD] \
            [unit {sg13_lv_pmos 1 0.5} VDD PD EN_I] \
            [unit {sg13_lv_pmos 0.3 0.13} VDD EN_I IBP] \
            [unit {sg13_lv_pmos 2 0.3} VDD PD VDDL] \
            [unit {sg13_lv_pmos 0.6 0.5} VDD SENSE SENSE_B] \
            [unit {sg13_lv_pmos 1 0.5} VDD SENSE_B NOR_MID] \
            [unit {sg13_lv_pmos 1 0.5} NOR_MID PD RDY]] \
        {EN PD EN_I SENSE SENSE_B} \
        {VDD PD EN_I IBP VDDL SENSE_B NOR_MID RDY}]]
lassign [stack [expr {$nwell_top - 1.0}] $rows_p nsd nsc VDD] nwell_bottom x_ends_p
set nwell_bottom [expr {$nwell_bottom - 0.6}]
rect nwell [expr {$x_start - 1.6}] $nwell_top [expr {[tcl::mathfunc::max {*}$x_ends_p] + 1.6}] $nwell_bottom

# VDDL DECOUPLING
# CDECAP1 and CDECAP2 stand side by side over the rows, whose wiring stops at Metal3, so the
# VSS bottom plates (Metal5) lie between the rows and the VDDL top plates. The bottom plates
# are joined between the two and fed from the VSS trunk, and a TopMetal1 strap joins the top
# plates and drops to the VDDL trunk through a via stack in the channel.
set cap_half 30.0
set cap_gap 2.0
set cap_y [expr {0.3 - $cap_half - 0.6}]
set cap_x1 [expr {$x_start + $cap_half + 0.6}]
set cap_x2 [expr {$cap_x1 + 2 * ($cap_half + 0.6) + $cap_gap}]
foreach cap_x [list $cap_x1 $cap_x2] {
    place cap_cmim $cap_x $cap_y w [expr {2 * $cap_half}] l [expr {2 * $cap_half}]
}
rect m5 [expr {$cap_x1 + $cap_half}] [expr {$cap_y - 1.0}] [expr {$cap_x2 - $cap_half}] [expr {$cap_y + 1.0}]

proc drop {net x y} {
    via via3 $x $y
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via4 $x $y
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    reach $net $y
}

set vss_y [expr {$cap_y - $cap_half / 2.0}]
drop VSS $trunk(VSS) $vss_y
rect m5 [expr {$trunk(VSS) - 0.6}] [expr {$vss_y - 0.6}] [expr {$cap_x1 - $cap_half + 1.0}] [expr {$vss_y + 0.6}]

set vddl_y [expr {$cap_y + $cap_half / 2.0}]
drop VDDL $trunk(VDDL) $vddl_y
via via5 $trunk(VDDL) $vddl_y 0.31
rect m6 [expr {$trunk(VDDL) - 0.9}] [expr {$vddl_y - 0.9}] [expr {$cap_x2 - $cap_half + 1.0}] [expr {$vddl_y + 0.9}]

# TRUNKS AND PORTS
foreach track $nets {
    set taken {}
    foreach net $track {
        set low [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]
        foreach other $taken {
            if {$low < [lindex $other 1] + 0.5 && $high > [lindex $other 0] - 0.5} {
                error "trunks of $net and [lindex $other 2] overlap"
            }
        }
        lappend taken [list $low $high $net]
        rect m3 [expr {$trunk($net) - 0.2}] $low [expr {$trunk($net) + 0.2}] $high
        set port_top($net) $high
    }
}
set port_index 1
foreach net {IBIAS EN IBP PD EN_I VDDL RDY VDD VSS} {
    box values [expr {$trunk($net) - 0.2}]um [expr {$port_top($net) - 0.4}]um [expr {$trunk($net) + 0.2}]um $port_top($net)um
    label $net c metal3
    port make $port_index
    incr port_index
}

# GDS
set gds build/gds/gause_bias.gds
file mkdir [file dirname $gds]
gds write $gds
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block: %.2f x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
