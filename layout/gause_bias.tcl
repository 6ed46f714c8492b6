# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_bias.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# TRUNKS
set nets {
    IBIAS EN IBP PD EN_I VDDL RDY VDD VSS
    NBIAS {REF_MID NOR_MID} LEG_TOP LEG_MID REFA_TOP REFA_MID SINK_MID SENSE_REF SENSE SENSE_B
}
trunks $nets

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
draw_trunks $nets {IBIAS EN IBP PD EN_I VDDL RDY VDD VSS}

# GDS
write_gds build/gds/gause_bias.gds
report_block
quit -noprompt
