# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_refmux.gds

source [file join [file dirname [info script]] draw.tcl]

# TRUNKS
# Ports first
set nets {ATEST VCM TEST_EN VDD VSS DRV ELEC REF_FOOT TEST_EN_N INV_STACK}
trunks $nets

# ROWS
# A unit is {type w l left gate right}. Every device has its own diffusion and its gate
# contact on top, and both diffusion strips run down to the Metal2 buses below the row.
# Returns the row's bottom and its right end.
proc row {top units gate_nets strip_nets} {
    global x_start
    set gap 0.62
    set w_max 0
    foreach unit $units {
        set w [lindex $unit 1]
        if {$w > $w_max} {set w_max $w}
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

        # The kit draws a 0.15 um device with its contacts off its centre line, so the gate
        # stub starts at least 0.16 um above the centre and the strips stop 0.1 um below it,
        # which keeps them 0.18 um apart (M1.b).
        set k [lsearch $gate_nets $gate]
        if {$k < 0} {error "no bus for gate net $gate"}
        set y_bus [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + max($w / 2.0 + 0.045, 0.16)}] [expr {$x + 0.13}] [expr {$y_bus + 0.18}]
        via via1 $x $y_bus
        dict lappend ends gate:$gate $x

        set offset [expr {$l / 2.0 + 0.19}]
        foreach net [list $left $right] side {-1 1} {
            set k [lsearch $strip_nets $net]
            if {$k < 0} {error "no bus for net $net"}
            set xs [expr {$x + $side * $offset}]
            set y_bus [expr {$strip_low - 0.5 - $k * 0.6}]
            rect m1 [expr {$xs - 0.13}] [expr {$y_bus - 0.18}] [expr {$xs + 0.13}] [expr {$y0 + min(0.1 - $w / 2.0, -0.1)}]
            via via1 $xs $y_bus
            dict lappend ends strip:$net $xs
        }
    }
    set x_end [expr {$x + $previous / 2.0 + 0.34}]

    set k 0
    foreach net $gate_nets {
        bus $net [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}] [tcl::mathfunc::max {*}[dict get $ends gate:$net]]
        incr k
    }
    set k 0
    foreach net $strip_nets {
        bus $net [expr {$strip_low - 0.5 - $k * 0.6}] [tcl::mathfunc::max {*}[dict get $ends strip:$net]]
        incr k
    }
    set bottom [expr {$strip_low - 0.5 - ([llength $strip_nets] - 1) * 0.6 - 0.18}]
    return [list $bottom $x_end]
}

# One row with a tie above and below. Returns the next free height and the row's right end.
proc tied_row {y units gate_nets strip_nets diffusion contact net} {
    lassign [row [expr {$y - 0.65}] $units $gate_nets $strip_nets] bottom x_end
    tap $y $x_end $diffusion $contact $net
    set bottom [expr {$bottom - 0.35}]
    tap $bottom $x_end $diffusion $contact $net
    return [list [expr {$bottom - 0.3}] $x_end]
}

# TOP CELL
cellname create gause_refmux
load gause_refmux

# LANES
# The resistor row's ends come in on Metal2 lanes across the top of the block, with the
# lowest lane to the leftmost end, so no rising end crosses another lane.
set lanes {VSS DRV REF_FOOT ELEC}
set lane_low [expr {-0.3 - ([llength $lanes] - 1) * 0.6}]

# SWITCHES AND INVERTER
# MN_REF is drawn as four 3 um fingers in parallel, turned alternately.
set n_ref  {sg13_lv_nmos 3 0.13}
set n_test {sg13_lv_nmos 1 0.13}
set n_inv  {sg13_lv_nmos 0.15 0.13}
set p_sw   {sg13_lv_pmos 0.5 0.13}
set p_inv  {sg13_lv_pmos 0.15 1}

set nwell_top [expr {$lane_low - 0.5}]
lassign [tied_row [expr {$nwell_top - 1.0}] [list \
        [list {*}$p_sw REF_FOOT TEST_EN_N VCM] \
        [list {*}$p_sw ATEST TEST_EN_N ELEC] \
        [list {*}$p_inv VDD TEST_EN TEST_EN_N]] \
    {TEST_EN_N TEST_EN} {REF_FOOT VCM ATEST ELEC TEST_EN_N VDD} nsd nsc VDD] y x_p
set nwell_bottom [expr {$y - 0.6}]
rect nwell [expr {$x_start - 1.6}] $nwell_top [expr {$x_p + 1.6}] $nwell_bottom

lassign [tied_row [expr {$nwell_bottom - 1.5}] [list \
        [list {*}$n_ref REF_FOOT TEST_EN VCM] \
        [list {*}$n_ref VCM TEST_EN REF_FOOT] \
        [list {*}$n_ref REF_FOOT TEST_EN VCM] \
        [list {*}$n_ref VCM TEST_EN REF_FOOT] \
        [list {*}$n_test ELEC TEST_EN ATEST] \
        [list {*}$n_inv TEST_EN_N TEST_EN INV_STACK] \
        [list {*}$n_inv INV_STACK TEST_EN VSS]] \
    {TEST_EN} {REF_FOOT VCM ELEC ATEST TEST_EN_N INV_STACK VSS} psd psc VSS] y x_n

# RDIVIDER AND RREF
# One rppd row of 42 strips, 2 um by 38.42 um: a dummy at each end and the 40 units in
# between as A B B A groups, A for Rdivider and B for Rref, so both strings share one
# centroid. Rdivider runs from DRV on the first unit to ELEC on the last. Rref runs back
# from ELEC on the last B to REF_FOOT on the first B, next to the switches. Neighbours
# are joined on Metal2 at their heads, and links that skip two strips on Metal3.
set strips 42
set length 38.42
set width 2.0
set pitch 2.48
set head 19.45
set res_y [expr {$lane_low - 0.8 - 20.38}]
set x_first [expr {max($x_p + 1.6, $x_n + 0.6) + 1.0 + 1.74}]
set x_last [expr {$x_first + ($strips - 1) * $pitch}]
set res_x [expr {($x_first + $x_last) / 2.0}]
place rppd $res_x $res_y w $width l $length nx $strips bar 0 guard 1

proc strip_x {unit} {
    global x_first pitch
    return [expr {$x_first + ($unit + 1) * $pitch}]
}
proc head_y {end} {
    global res_y head
    return [expr {$end eq "top" ? $res_y + $head : $res_y - $head}]
}
proc link {a b end} {
    set y [head_y $end]
    set xa [strip_x [expr {min($a, $b)}]]
    set xb [strip_x [expr {max($a, $b)}]]
    if {abs($a - $b) == 1} {
        rect m2 [expr {$xa - 0.93}] [expr {$y - 0.185}] [expr {$xb + 0.93}] [expr {$y + 0.185}]
    } else {
        via via2 $xa $y
        via via2 $xb $y
        rect m3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    }
}

set divider {}
set reference {}
for {set group 0} {$group < 10} {incr group} {
    lappend divider [expr {4 * $group}] [expr {4 * $group + 3}]
    set reference [linsert $reference 0 [expr {4 * $group + 2}] [expr {4 * $group + 1}]]
}
foreach string [list $divider $reference] {
    for {set k 0} {$k < 19} {incr k} {
        link [lindex $string $k] [lindex $string $k+1] [expr {$k % 2 ? "top" : "bottom"}]
    }
}

# dummies tied to the guard ring at both heads
foreach unit {-1 40} {
    set x [strip_x $unit]
    rect m1 [expr {$x - 0.98}] [expr {[head_y top] - 0.145}] [expr {$x + 0.98}] [expr {$res_y + 20.28}]
    rect m1 [expr {$x - 0.98}] [expr {$res_y - 20.28}] [expr {$x + 0.98}] [expr {[head_y bottom] + 0.145}]
}

# ENDS
link 38 39 top
set ends [list VSS -1 DRV [lindex $divider 0] REF_FOOT [lindex $reference end] ELEC [lindex $divider end]]
set k 0
foreach net $lanes {
    set x [strip_x [dict get $ends $net]]
    set lane_y [expr {$lane_low + $k * 0.6}]
    bus $net $lane_y $x
    rect m2 [expr {$x - 0.2}] [head_y top] [expr {$x + 0.2}] $lane_y
    incr k
}

# TRUNKS AND PORTS
draw_trunks $nets {DRV ELEC ATEST VCM TEST_EN VDD VSS}

# GDS
# EXTBlock over the resistor row, 0.18 um around its poly
set poly_x [expr {$width / 2.0 + 0.18}]
set poly_y [expr {$length / 2.0 + 0.43 + 0.18}]
write_gds build/gds/gause_refmux.gds [list [expr {$x_first - $poly_x}] [expr {$res_y - $poly_y}] \
    [expr {$x_last + $poly_x}] [expr {$res_y + $poly_y}]]
report_block
quit -noprompt
