# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_follower.gds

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
# Ports come first, INP beside VDD and away from INM, and DRV far from the output stage's
# high-impedance nodes. FOLD, MIRROR, NG, PG and PGS take the tracks nearest the devices,
# with empty tracks (-) between them, because every femtofarad on them costs phase margin.
set nets {
    INP VDD TAIL IBP INM VSS DRV PD PDB VBC
    {INM_MID NBD_MID} {INP_MID PREF_MID} {TAIL_MID MREF} {TOP_MID VP1} {NB_MID VN1}
    {C_MID BOT_MID} N_MID VBP VBN VNB - PGS - {MIRROR PG} - {FOLD NG}
}
set trunk_pitch 0.9
set index 0
foreach track $nets {
    foreach net $track {
        if {$net ne "-"} {
            set trunk($net) [expr {0.6 + $index * $trunk_pitch}]
            set span($net) {}
        }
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
cellname create gause_follower
load gause_follower

# UNITS
# The dummies at both ends of every matched row have gate and diffusions on their supply.
set p_unit     {sg13_lv_pmos 2 8}
set p_top      {sg13_lv_pmos 8 1}
set p_in_src   {sg13_lv_pmos 8 4}
set p_in_drn   {sg13_lv_pmos 8 1}
set p_pull     {sg13_lv_pmos 2 1}
set p_float    {sg13_lv_pmos 1 2}
set n_pull     {sg13_lv_nmos 1 2}
set n_float    {sg13_lv_nmos 0.5 2}
set n_top      {sg13_lv_nmos 8 1}
set n_unit     {sg13_lv_nmos 2 16}
set n_mirror   {sg13_lv_nmos 4 20}
set n_replica  {sg13_lv_nmos 2 20}
set p_clamp    {sg13_lv_pmos 0.3 0.5}
set n_clamp    {sg13_lv_nmos 0.3 0.13}

proc unit {size args} {
    return [list {*}$size {*}$args]
}

set p_dummy    [unit $p_unit VDD VDD VDD]
set tail_src   [unit $p_unit VDD IBP TAIL_MID]
set top_src    [unit $p_unit VDD IBP TOP_MID]
set nb_src     [unit $p_unit VDD IBP NB_MID]
set c_src      [unit $p_unit VDD IBP C_MID]
set n_src      [unit $p_unit VDD IBP N_MID]

set top_dummy  [unit $p_top VDD VDD VDD]
set tail_cas   [unit $p_top TAIL_MID IBP TAIL]
set top_cas    [unit $p_top TOP_MID IBP PG]
set nb_cas     [unit $p_top NB_MID IBP VNB]
set c_cas      [unit $p_top C_MID IBP VBC]
set n_cas      [unit $p_top N_MID IBP VBN]

set src_dummy  [unit $p_in_src VDD VDD VDD]
set inm_src    [unit $p_in_src TAIL INM INM_MID]
set inp_src    [unit $p_in_src TAIL INP INP_MID]
set inm_src_r  [unit $p_in_src INM_MID INM TAIL]
set inp_src_r  [unit $p_in_src INP_MID INP TAIL]
set drn_dummy  [unit $p_in_drn VDD VDD VDD]
set inm_drn    [unit $p_in_drn INM_MID INM MIRROR]
set inp_drn    [unit $p_in_drn INP_MID INP FOLD]
set inm_drn_r  [unit $p_in_drn MIRROR INM INM_MID]
set inp_drn_r  [unit $p_in_drn FOLD INP INP_MID]

set pu_dummy   [unit $p_pull VDD VDD VDD]
set pu         [unit $p_pull VDD PG DRV]
set pu_ref     [unit $p_pull VDD VP1 VP1]
set fp_dummy   [unit $p_float VDD VDD VDD]
set fp         [unit $p_float PG VBP NG]
set fp_ref     [unit $p_float VP1 VBP VBP]

set nd_dummy   [unit $n_pull VSS VSS VSS]
set nd         [unit $n_pull VSS NG DRV]
set nd_ref     [unit $n_pull VSS VN1 VN1]
set fn_dummy   [unit $n_float VSS VSS VSS]
set fn         [unit $n_float NG VBN PGS]
set fn_ref     [unit $n_float VN1 VBN VBN]

set ntop_dummy [unit $n_top VSS VSS VSS]
set bot_cas    [unit $n_top NG VNB BOT_MID]
set nbd_cas    [unit $n_top NBD_MID VNB VNB]
set pref_cas   [unit $n_top PREF_MID VNB VBP]

set n_dummy    [unit $n_unit VSS VSS VSS]
set bot_src    [unit $n_unit VSS VNB BOT_MID]
set nbd_src    [unit $n_unit VSS VNB NBD_MID]
set pref_src   [unit $n_unit VSS VNB PREF_MID]

set mir_dummy  [unit $n_mirror VSS VSS VSS]
set ref_dummy  [unit $n_replica VSS VSS VSS]
set diode      [unit $n_mirror VSS MIRROR MIRROR]
set out        [unit $n_mirror FOLD MIRROR VSS]
set replica    [unit $n_replica VSS MREF MREF]

# MIRROR
# The mirror and its folding cascode sit above the nwell, next to the input pair's drains,
# to keep FOLD and MIRROR short. MOUT is cross-coupled with MDIODE and its replica
# MMIR_REF, and turns its FOLD side towards the trunks.
set rows_mirror [list \
    [list [list $mir_dummy $out $diode $mir_dummy] \
        {MIRROR} {FOLD VSS MIRROR}] \
    [list [list $ref_dummy $replica $out $mir_dummy] \
        {MREF MIRROR} {FOLD VSS MREF}] \
    [list [list [unit {sg13_lv_nmos 7 1} FOLD VBC PGS] [unit {sg13_lv_nmos 3.5 1} VBC VBC MREF] \
            [unit $n_clamp VSS PD MIRROR] [unit $n_clamp VSS PD VBC]] \
        {VBC PD} {FOLD VSS PGS MREF VBC MIRROR}]]
set y [lindex [stack 0 $rows_mirror psd psc VSS] 0]
set nwell_top [expr {$y - 1.5}]

# PMOS
# Input pair on top, drains first. The ten 2u/8u sources share two rows and their
# self-cascode tops one row in the same order. The pull-up row ends at the nwell edge,
# with the replicas MPREF_PU and MPREF_FP among the devices they copy.
set rows_p [list \
    [list [list $drn_dummy $inm_drn $inp_drn $inp_drn_r $inm_drn_r $inp_drn $inm_drn $inm_drn_r $inp_drn_r $drn_dummy] \
        {INM VDD INP} {FOLD - INP_MID VDD INM_MID MIRROR}] \
    [list [list $src_dummy $inm_src $inp_src $inp_src_r $inm_src_r $src_dummy] \
        {INM VDD INP} {INM_MID TAIL INP_MID VDD}] \
    [list [list $p_dummy $tail_src $top_src $nb_src $top_src $tail_src $p_dummy] \
        {IBP} {VDD TAIL_MID TOP_MID NB_MID}] \
    [list [list $p_dummy $tail_src $c_src $top_src $n_src $tail_src $p_dummy] \
        {IBP} {VDD TAIL_MID TOP_MID C_MID N_MID}] \
    [list [list $top_dummy $tail_cas $top_cas $nb_cas $top_cas $tail_cas \
            $tail_cas $c_cas $top_cas $n_cas $tail_cas $top_dummy] \
        {IBP} {TAIL_MID TOP_MID NB_MID C_MID N_MID TAIL VDD PG VNB VBC VBN}] \
    [list [list $fp_dummy $fp $fp_ref $fp_dummy \
            $pu_dummy $pu $pu $pu_ref $pu $pu $pu_dummy \
            [unit {sg13_lv_pmos 4 1} PG PD PGS] \
            [unit $p_clamp VDD PDB PG] [unit $p_clamp VDD PDB VBP] \
            [unit {sg13_lv_pmos 0.6 0.5} VDD PD PDB]] \
        {PG VP1 VBP PDB PD} {DRV VDD VP1 VBP NG PGS PDB PG}]]
lassign [stack [expr {$nwell_top - 1.0}] $rows_p nsd nsc VDD] nwell_bottom x_ends_p lanes_p
set nwell_bottom [expr {$nwell_bottom - 0.6}]
rect nwell [expr {$x_start - 1.6}] $nwell_top [expr {[tcl::mathfunc::max {*}$x_ends_p] + 1.6}] $nwell_bottom

# NMOS
# The pull-down, floating and cascode rows stand left of the nulling resistor, and the
# long 2u/16u row goes below them.
set rows_out [list \
    [list [list $nd_dummy $nd $nd $nd_ref $nd $nd $nd_dummy] \
        {NG VN1} {DRV VSS VN1}] \
    [list [list $fn_dummy $fn $fn_ref $fn_dummy \
            [unit $n_clamp VSS PD NG] [unit $n_clamp VSS PD VBN] [unit $n_clamp VSS PD PDB]] \
        {VBN PD} {NG PGS VN1 VBN VSS PDB}] \
    [list [list $ntop_dummy $bot_cas $nbd_cas $pref_cas $ntop_dummy] \
        {VNB} {NG VSS BOT_MID NBD_MID PREF_MID VNB VBP}]]
set rows_low [list \
    [list [list $n_dummy $bot_src $nbd_src $pref_src $n_dummy] \
        {VNB} {VSS BOT_MID NBD_MID PREF_MID}]]

# NULLING RESISTOR
# RNULL is 40 straight 20 um rppd segments in series, which LVS merges into one 800 um
# resistor. Both of its ends are at the top: PG on the left drops straight from the
# pull-up row, ZERO on the right rises to the capacitor.
set segments 40
set length 20.0
set band_top [expr {$nwell_bottom - 1.5 - 0.3}]
set res_y [expr {$band_top - 0.6 - $length / 2.0 - 1.14}]
set pad_top [expr {$res_y + $length / 2.0 + 0.24}]
set pad_bottom [expr {$res_y - $length / 2.0 - 0.24}]

# 2u/16u row below the resistor
lset rows_low 0 3 [expr {$res_y - $length / 2.0 - 1.45 - 1.0}]
set x_ends [lindex [stack [expr {$nwell_bottom - 1.5}] [concat $rows_out $rows_low] psd psc VSS] 1]
set x_band [tcl::mathfunc::max {*}[lrange $x_ends 0 [llength $rows_out]-1]]

set x_gate [expr {$x_band + 2.6}]
set x_zero [expr {$x_gate + ($segments - 1) * 0.98}]
set res_x [expr {($x_gate + $x_zero) / 2.0}]
place rppd $res_x $res_y w 0.5 l $length nx $segments bar 0 guard 1
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {$x_gate + $i * 0.98}]
    set yj [expr {$i % 2 ? $pad_top : $pad_bottom}]
    rect m2 [expr {$xa - 0.18}] [expr {$yj - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$yj + 0.185}]
}

# guard ring to the VSS tie above, which is drawn again across the resistor
tap [expr {$nwell_bottom - 1.5}] [expr {$x_zero + 1.0}] psd psc VSS
set guard_top [expr {$res_y + $length / 2.0 + 0.91}]
rect m1 [expr {$res_x - 1.0}] $guard_top [expr {$res_x + 1.0}] $band_top

# PG drop from the lowest bus of the pull-up row
set pull_lanes [lindex $lanes_p end]
set pg_lane [dict get $pull_lanes PG]
bus PG $pg_lane $x_gate
rect m2 [expr {$x_gate - 0.18}] [expr {$pad_top - 0.185}] [expr {$x_gate + 0.18}] [expr {$pad_top + 0.25}]
rect m3 [expr {$x_gate - 0.2}] [expr {$pad_top - 0.2}] [expr {$x_gate + 0.2}] [expr {$pg_lane + 0.2}]
via via2 $x_gate $pad_top
via via2 $x_gate $pg_lane

# MILLER CAPACITOR
# The capacitor stands right of the pull-up and cascode rows, over the empty end of the
# nwell and clear of every device. The bottom plate (Metal5) is DRV and the top plate ZERO.
set cap_half 13.0
set cap_left [expr {max([lindex $x_ends_p end], [lindex $x_ends_p end-1]) + 2.0}]
set cap_x [expr {$cap_left + $cap_half + 0.6}]
set cap_y [expr {$band_top + 0.3 + $cap_half + 0.6}]
if {$cap_y + $cap_half + 0.6 > [tcl::mathfunc::min {*}[dict values [lindex $lanes_p end-2]]]} {
    error "the Miller capacitor reaches the 2u/8u source rows"
}
place cap_cmim $cap_x $cap_y w [expr {2 * $cap_half}] l [expr {2 * $cap_half}]

# ZERO rises from the resistor through a via stack right of the capacitor
set stack_x [expr {$cap_x + $cap_half + 0.6 + 2.0}]
rect m2 [expr {$x_zero - 0.18}] [expr {$pad_top - 0.185}] [expr {$stack_x + 0.2}] [expr {$pad_top + 0.185}]
via via2 $stack_x $pad_top
rect m3 [expr {$stack_x - 0.3}] [expr {$pad_top - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
rect m4 [expr {$stack_x - 0.3}] [expr {$cap_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
via via3 $stack_x $cap_y
rect m5 [expr {$stack_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$cap_y + 0.6}]
via via4 $stack_x $cap_y
rect m6 [expr {$cap_x + $cap_half - 0.2}] [expr {$cap_y - 0.9}] [expr {$stack_x + 0.9}] [expr {$cap_y + 0.9}]
via via5 $stack_x $cap_y 0.31

# DRV runs on from the pull-up drains and climbs to the bottom plate left of it
set drv_lane [dict get $pull_lanes DRV]
set drv_x [expr {$cap_left - 1.0}]
bus DRV $drv_lane $drv_x
via via2 $drv_x $drv_lane
rect m3 [expr {$drv_x - 0.3}] [expr {$drv_lane - 0.3}] [expr {$drv_x + 0.3}] [expr {$drv_lane + 0.3}]
via via3 $drv_x $drv_lane
rect m4 [expr {$drv_x - 0.3}] [expr {$drv_lane - 0.3}] [expr {$drv_x + 0.3}] [expr {$drv_lane + 0.3}]
via via4 $drv_x $drv_lane
rect m5 [expr {$drv_x - 0.6}] [expr {$drv_lane - 0.6}] [expr {$cap_left + 1.0}] [expr {$drv_lane + 0.6}]

# TRUNKS AND PORTS
foreach track $nets {
    set taken {}
    foreach net $track {
        if {$net eq "-"} continue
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
foreach net {INP INM DRV IBP PD VDD VSS} {
    box values [expr {$trunk($net) - 0.2}]um [expr {$port_top($net) - 0.4}]um [expr {$trunk($net) + 0.2}]um $port_top($net)um
    label $net c metal3
    port make $port_index
    incr port_index
}

# GDS
set gds build/gds/gause_follower.gds
file mkdir [file dirname $gds]
file delete $gds
gds write $gds.magic

# EXTBLOCK
# Magic writes no EXTBlock (111/0) over rppd, and without it LVS sees no resistor, so one
# rectangle 0.18 um around the resistor poly is appended to the top cell, which Magic writes
# last. Coordinates are in the 1 nm database unit that Magic uses.
proc boundary {layer x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    binary format SSSSSSSSSSI10SS 4 0x0800 6 0x0d02 $layer 6 0x0e02 0 44 0x1003 $points 4 0x1100
}
set file [open $gds.magic rb]
set data [read $file]
close $file
file delete $gds.magic
set units [binary format SSH* 20 0x0305 3e4189374bc6a7f03944b82fa09b5a54]
set gds_end [binary format SSSS 4 0x0700 4 0x0400]
if {[string first $units $data] < 0 || [string range $data end-7 end] ne $gds_end} {
    error "$gds: not a Magic GDS with a 1 nm unit and the top cell last"
}
set poly_x [expr {0.25 + 0.18}]
set poly_y [expr {$length / 2.0 + 0.43 + 0.18}]
set data [string range $data 0 end-8][boundary 111 [expr {$x_gate - $poly_x}] [expr {$res_y - $poly_y}] \
    [expr {$x_zero + $poly_x}] [expr {$res_y + $poly_y}]]$gds_end
set file [open $gds wb]
puts -nonewline $file $data
close $file
select top cell
lassign [box values] x1 y1 x2 y2
puts "block: [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
quit -noprompt
