# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_chopper.gds

# DRAWING HELPERS
# Coordinates go to Magic in its 5 nm internal units, because a value in um is snapped to
# 10 nm and the 0.13 um devices have edges on the 5 nm grid
proc grid {value} {
    return [expr {round($value / 0.005)}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cell for each device geometry, each placed by its origin under the instance name
array set cells {}
proc place {name type x y args} {
    global cells
    set key [list $type {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cells($key) child 0 0
    identify $name
}

# TRUNKS
# Every net shared by two rows runs on its own vertical Metal3 trunk in the channel at the
# left edge. The ports come first, with TOP and TOPB between the references.
set nets {
    TONE EN_I VREFP TOP TOPB VREFN VCM VDD VSS
    tb t ap an gp gpb gn gnb
}
set trunk_pitch 0.9
set index 0
foreach net $nets {
    set trunk($net) [expr {0.6 + $index * $trunk_pitch}]
    set span($net) {}
    incr index
}
set x_start [expr {0.6 + $index * $trunk_pitch + 1.5}]

proc reach {net y} {
    global span
    lappend span($net) $y
}

# Metal2 bus over the listed x, joined at its trunk when the net has one
proc bus {net y xs} {
    global trunk
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
        via via2 $trunk($net) $y
        reach $net $y
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ROWS
# A unit is {type w l left gate right name}. Every device has its own diffusion and its gate
# contact on top, and both diffusion strips run down to the Metal2 buses below the row.
# Buses are stacked in the order given, the first nearest the devices. Returns the row's
# bottom and its right end.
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
        lassign $unit type w l left gate right name
        if {$previous ne ""} {
            set x [expr {$x + $previous / 2.0 + $l / 2.0 + 0.68 + $gap}]
        }
        set previous $l
        place $name $type $x $y0 w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

        # The generator widens a diffusion under 0.3 um at its contacts, which sit further out
        if {$w < 0.3} {
            set gate_low [expr {$y0 + 0.155}]
            set strip_high [expr {$y0 - 0.1}]
            set offset [expr {$l / 2.0 + 0.22}]
        } else {
            set gate_low [expr {$y0 + $w / 2.0 + 0.045}]
            set strip_high [expr {$y0 - $w / 2.0 + 0.1}]
            set offset [expr {$l / 2.0 + 0.19}]
        }

        # gate stub to its bus, or a dummy's gate tied to its left strip
        set k [lsearch $gate_nets $gate]
        if {$k < 0} {
            set strip_x [expr {$x - $offset}]
            rect m1 [expr {$strip_x - 0.13}] $strip_high [expr {$strip_x + 0.13}] [expr {$gate_low + 0.16}]
            rect m1 [expr {$strip_x - 0.13}] $gate_low [expr {$x + 0.13}] [expr {$gate_low + 0.16}]
        } else {
            set y_bus [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}]
            rect m1 [expr {$x - 0.13}] $gate_low [expr {$x + 0.13}] [expr {$y_bus + 0.18}]
            via via1 $x $y_bus
            dict lappend ends gate:$gate $x
        }

        # diffusion strips to their buses
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $offset}]
            set k [lsearch $strip_nets $net]
            set y_bus [expr {$strip_low - 0.5 - $k * 0.6}]
            rect m1 [expr {$xs - 0.13}] [expr {$y_bus - 0.18}] [expr {$xs + 0.13}] $strip_high
            via via1 $xs $y_bus
            dict lappend ends strip:$net $xs
        }
    }
    set x_end [expr {$x + $previous / 2.0 + 0.34}]

    set k 0
    foreach net $gate_nets {
        if {[dict exists $ends gate:$net]} {
            bus $net [expr {$y0 + $pad_top_max + 0.45 + $k * 0.6}] [dict get $ends gate:$net]
        }
        incr k
    }
    set k 0
    foreach net $strip_nets {
        bus $net [expr {$strip_low - 0.5 - $k * 0.6}] [dict get $ends strip:$net]
        incr k
    }
    set bottom [expr {$strip_low - 0.5 - ([llength $strip_nets] - 1) * 0.6 - 0.18}]
    return [list $bottom $x_end]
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
    set xs {}
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via via1 $x $y
        lappend xs $x
    }
    bus $net $y $xs
    return [expr {$top - 0.3}]
}

# Rows stacked downwards from y, a tie above each row and one below the last, each as long
# as the longer of its two neighbours. Returns the next free height and the widest row's end.
proc stack {y rows diffusion contact net} {
    set ties {}
    set x_previous 0
    set x_widest 0
    foreach spec $rows {
        lassign $spec units gate_nets strip_nets
        set tie_y $y
        lassign [row [expr {$y - 0.65}] $units $gate_nets $strip_nets] y x_end
        lappend ties [list $tie_y [expr {max($x_previous, $x_end)}]]
        set x_previous $x_end
        set x_widest [expr {max($x_widest, $x_end)}]
        set y [expr {$y - 0.35}]
    }
    lappend ties [list $y $x_previous]
    foreach tie $ties {
        tap {*}$tie $diffusion $contact $net
    }
    return [list [expr {$y - 0.3}] $x_widest]
}

# TOP CELL
cellname create gause_chopper
load gause_chopper
snap internal

# UNITS
# The two fingers of MN13 to MN16 are MN13_1 and MN13_2 and so on. The dummies at both ends of
# the matched rows have gate and diffusions on their supply.
set n_logic    {sg13_lv_nmos 0.3 0.13}
set n_min      {sg13_lv_nmos 0.15 0.13}
set p_logic    {sg13_lv_pmos 0.3 0.5}
set p_drive    {sg13_lv_pmos 0.5 0.5}
set n_gate     {sg13_lv_nmos 1.25 0.13}
set p_gate     {sg13_lv_pmos 0.5 0.13}

proc unit {size args} {
    return [list {*}$size {*}$args]
}

# NMOS
# Input inverters, then each phase's NAND3 stack from its output down to VSS and its two
# drivers. The gates share one row, and the ten 1.25u fingers of the transmission gates a
# second row, with the TOP pair (MN13, MN14) and the TOPB pair (MN15, MN16) mirrored about
# its centre.
set rows_n [list \
    [list [list \
            [unit $n_min tb TONE VSS MN1] [unit $n_min t tb VSS MN2] \
            [unit $n_logic ap gnb ap1 MN5] [unit $n_logic ap1 t ap2 MN3] [unit $n_logic ap2 EN_I VSS MN4] \
            [unit $n_logic gp ap VSS MN6] [unit $n_min gpb gp VSS MN7] \
            [unit $n_logic an gpb an1 MN10] [unit $n_logic an1 tb an2 MN8] [unit $n_logic an2 EN_I VSS MN9] \
            [unit $n_logic gn an VSS MN11] [unit $n_min gnb gn VSS MN12]] \
        {TONE tb t gnb EN_I ap gp gpb an gn} {VSS tb t ap ap1 ap2 gp gpb an an1 an2 gn gnb}] \
    [list [list [unit $n_gate VSS VSS VSS MN_DUMMY_1] \
            [unit $n_gate TOP gp VREFP MN13_1] [unit $n_gate TOP gn VREFN MN14_1] \
            [unit $n_gate TOPB gp VREFN MN15_1] [unit $n_gate TOPB gn VREFP MN16_1] \
            [unit $n_gate VREFP gn TOPB MN16_2] [unit $n_gate VREFN gp TOPB MN15_2] \
            [unit $n_gate VREFN gn TOP MN14_2] [unit $n_gate VREFP gp TOP MN13_2] \
            [unit $n_gate VSS VSS VSS MN_DUMMY_2]] \
        {gp gn} {TOP TOPB VREFP VREFN VSS}]]
lassign [stack 0 $rows_n psd psc VSS] y x_n
set nwell_top [expr {$y - 1.5}]

# PMOS
# Transmission gates first, next to their NMOS halves, then the logic in the NMOS order
set rows_p [list \
    [list [list [unit $p_gate VDD VDD VDD MP_DUMMY_1] \
            [unit $p_gate TOP gpb VREFP MP13] [unit $p_gate TOP gnb VREFN MP14] \
            [unit $p_gate TOPB gpb VREFN MP15] [unit $p_gate TOPB gnb VREFP MP16] \
            [unit $p_gate VDD VDD VDD MP_DUMMY_2]] \
        {gpb gnb} {TOP TOPB VREFP VREFN VDD}] \
    [list [list \
            [unit $p_logic tb TONE VDD MP1] [unit $p_logic t tb VDD MP2] \
            [unit $p_logic ap t VDD MP3] [unit $p_logic ap EN_I VDD MP4] [unit $p_logic ap gnb VDD MP5] \
            [unit $p_drive gp ap VDD MP6] [unit $p_logic gpb gp VDD MP7] \
            [unit $p_logic an tb VDD MP8] [unit $p_logic an EN_I VDD MP9] [unit $p_logic an gpb VDD MP10] \
            [unit $p_drive gn an VDD MP11] [unit $p_logic gnb gn VDD MP12]] \
        {TONE tb t EN_I gnb ap gp gpb an gn} {VDD tb t ap gp gpb an gn gnb}]]
lassign [stack [expr {$nwell_top - 1.0}] $rows_p nsd nsc VDD] nwell_bottom x_p
set nwell_bottom [expr {$nwell_bottom - 0.6}]
rect nwell [expr {$x_start - 1.6}] $nwell_top [expr {$x_p + 1.6}] $nwell_bottom

# BALANCE STRING
# RBAL[20] to RBAL[0] stand left to right over the NMOS rows as 1u/40u rhigh units, the
# ladder's geometry, joined head to head in Metal1 so the string runs from TOPB at the first
# unit's foot to VCM at the last unit's top. A dummy unit at each end has both heads on the
# substrate ring.
set units 21
set pitch 1.18
set head 20.24
set ring_gap 1.26
set ring_width 0.44
set left [expr {$x_start + 1.5 + $ring_gap + $ring_width}]
set right [expr {$left + ($units + 1) * $pitch}]
set ring_bottom 1.0
set centre [expr {$ring_bottom + $ring_width + $ring_gap + 0.19 + $head}]
set foot [expr {$centre - $head}]
set crown [expr {$centre + $head}]
for {set column 0} {$column <= $units + 1} {incr column} {
    if {$column == 0 || $column > $units} {
        set name RBAL_DUMMY_[expr {$column ? 2 : 1}]
    } else {
        set name RBAL\[[expr {$units - $column}]\]
    }
    place $name rhigh [expr {$left + $column * $pitch}] $centre w 1 l 40 bar 0 guard 0
}
for {set column 1} {$column < $units} {incr column} {
    set x [expr {$left + $column * $pitch}]
    set y [expr {$column % 2 ? $crown : $foot}]
    rect m1 [expr {$x - 0.48}] [expr {$y - 0.145}] [expr {$x + $pitch + 0.48}] [expr {$y + 0.145}]
}

# substrate ring, with the dummies' heads tied to its sides
set ring_left [expr {$left - $ring_gap - $ring_width}]
set ring_right [expr {$right + $ring_gap + $ring_width}]
set ring_top [expr {$crown + 0.19 + $ring_gap + $ring_width}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}
ring_side $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
ring_side [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
ring_side $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
foreach x [list $left $right] side [list $ring_left $ring_right] {
    rect m1 [expr {$x - 0.25}] [expr {$foot - 0.145}] [expr {$x + 0.25}] [expr {$crown + 0.145}]
    foreach y [list $foot $crown] {
        rect m1 [expr {min($x, $side)}] [expr {$y - 0.145}] [expr {max($x, $side)}] [expr {$y + 0.145}]
    }
}

# ring to the VSS trunk
set ring_y [expr {$ring_bottom + $ring_width / 2.0}]
set xs {}
for {set x [expr {$ring_left + 0.4}]} {$x < $ring_right - 0.3} {set x [expr {$x + 2.0}]} {
    via via1 $x $ring_y
    lappend xs $x
}
bus VSS $ring_y $xs

# TOPB comes in at the first unit's foot on Metal3, because the generator gives every head a
# Metal2 pad and the left dummy's pad is on VSS. VCM leaves the last unit's top above the ring.
set first [expr {$left + $pitch}]
via via2 $first $foot
rect m3 $trunk(TOPB) [expr {$foot - 0.2}] [expr {$first + 0.2}] [expr {$foot + 0.2}]
reach TOPB $foot
set last [expr {$left + $units * $pitch}]
set vcm_y [expr {$ring_top + 0.6}]
rect m2 [expr {$last - 0.15}] $crown [expr {$last + 0.15}] $vcm_y
bus VCM $vcm_y [list $last]

# TRUNKS AND PORTS
foreach net $nets {
    set low [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]
    rect m3 [expr {$trunk($net) - 0.2}] $low [expr {$trunk($net) + 0.2}] $high
    set port_top($net) $high
}
set port_index 1
foreach net {TONE EN_I VREFP VREFN TOP VDD VSS VCM TOPB} {
    box values [grid [expr {$trunk($net) - 0.2}]] [grid [expr {$port_top($net) - 0.4}]] \
        [grid [expr {$trunk($net) + 0.2}]] [grid $port_top($net)]
    label $net c metal3
    if {$net ne "TOPB"} {
        port make $port_index
        incr port_index
    }
}

# GDS
# Magic writes rhigh without nSD and EXTBlock, which the ladder's implant script adds over
# every pSD region that holds resistor poly
set gds build/gds/gause_chopper.gds
file mkdir [file dirname $gds]
set written build/gds/gause_chopper_magic.gds
gds write $written
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts [exec $python layout/ladder_implants.py $written]
file rename -force $written $gds

select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {$x2 - $x1}]
set height [expr {$y2 - $y1}]
puts [format "block: %.2f x %.2f um = %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
