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
# Every shared net runs on a vertical Metal3 trunk in the channel at the left edge. The order
# keeps INP beside VDD and away from INM, and DRV away from TAIL. GATE gets empty tracks (-)
# on both sides, because every femtofarad on it lowers the output pole.
set nets {INP VDD TAIL IBP INM VSS DRV PD - GATE - INM_MID MIRROR INP_MID DIODE_MID OUT_MID DIODE_LOW OUT_LOW}
set trunk_pitch 0.9
set index 0
foreach net $nets {
    if {$net ne "-"} {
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
# Buses are stacked in the order given, and a - leaves a track empty.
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

    set x $x_start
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
    foreach net $strip_nets {
        if {$net ne "-"} {
            bus $net [expr {$strip_low - 0.5 - $k * 0.6}] [tcl::mathfunc::max {*}[dict get $ends strip:$net]]
        }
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
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via via1 $x $y
    }
    bus $net $y [expr {$x2 - 0.2}]
    return [expr {$top - 0.3}]
}

# TOP CELL
cellname create gause_follower
load gause_follower

# UNITS
# The dummies at both ends of every matched row have gate and diffusions on their supply.
set p_tail  {sg13_lv_pmos 2 4}
set p_src   {sg13_lv_pmos 8 4}
set p_drn   {sg13_lv_pmos 8 1}
set n_top   {sg13_lv_nmos 10 1}
set n_bot   {sg13_lv_nmos 4 10}

set source      [list {*}$p_tail VDD IBP DRV]
set tail        [list {*}$p_tail VDD IBP TAIL]
set tail_dummy  [list {*}$p_tail VDD VDD VDD]
set inm_src     [list {*}$p_src TAIL INM INM_MID]
set inp_src     [list {*}$p_src TAIL INP INP_MID]
set inm_src_r   [list {*}$p_src INM_MID INM TAIL]
set inp_src_r   [list {*}$p_src INP_MID INP TAIL]
set src_dummy   [list {*}$p_src VDD VDD VDD]
set inm_drn     [list {*}$p_drn INM_MID INM MIRROR]
set inp_drn     [list {*}$p_drn INP_MID INP GATE]
set inm_drn_r   [list {*}$p_drn MIRROR INM INM_MID]
set inp_drn_r   [list {*}$p_drn GATE INP INP_MID]
set drn_dummy   [list {*}$p_drn VDD VDD VDD]
set diode_top   [list {*}$n_top DIODE_MID MIRROR MIRROR]
set out_top     [list {*}$n_top OUT_MID MIRROR GATE]
set diode_top_r [list {*}$n_top MIRROR MIRROR DIODE_MID]
set out_top_r   [list {*}$n_top GATE MIRROR OUT_MID]
set top_dummy   [list {*}$n_top VSS VSS VSS]
set diode_bot1  [list {*}$n_bot DIODE_LOW MIRROR DIODE_MID]
set out_bot1    [list {*}$n_bot OUT_MID MIRROR OUT_LOW]
set out_bot2    [list {*}$n_bot VSS MIRROR OUT_LOW]
set diode_bot2  [list {*}$n_bot DIODE_LOW MIRROR VSS]
set bot_dummy   [list {*}$n_bot VSS VSS VSS]

# PMOS: mirrors from IBP, then the input pair, source level over drain level
set y 0
set x_right 0
set rows_p [list \
    [list [list $tail_dummy $source $source $source $tail $source $source $source $tail_dummy] \
        {IBP} {DRV VDD TAIL}] \
    [list [list $tail_dummy $source $source $tail $tail $source $source $tail_dummy] \
        {IBP} {DRV VDD TAIL}] \
    [list [list $src_dummy $inm_src $inp_src $inp_src_r $inm_src_r $src_dummy] \
        {INM VDD INP} {INM_MID TAIL INP_MID VDD}] \
    [list [list $drn_dummy $inm_drn $inp_drn $inp_drn_r $inm_drn_r $inp_drn $inm_drn $inm_drn_r $inp_drn_r $drn_dummy] \
        {INM VDD INP} {MIRROR INM_MID VDD INP_MID - GATE}]]
set ntaps {}
lappend ntaps $y
set y [expr {$y - 0.65}]
foreach spec $rows_p {
    lassign [row $y {*}$spec] y x_end
    if {$x_end > $x_right} {set x_right $x_end}
    set y [expr {$y - 0.35}]
    lappend ntaps $y
    set y [expr {$y - 0.65}]
}
set nwell_bottom [expr {[lindex $ntaps end] - 0.3 - 0.6}]

# NMOS: mirror cascode level, the 4u/10u stack as a cross-coupled quad, then driver and clamps
set rows_n [list \
    [list [list $top_dummy $diode_top $out_top $out_top_r $diode_top_r $out_top $diode_top $diode_top_r $out_top_r $top_dummy] \
        {MIRROR} {MIRROR DIODE_MID VSS OUT_MID - GATE}] \
    [list [list $bot_dummy $diode_bot1 $out_bot1 $bot_dummy] \
        {MIRROR} {DIODE_MID DIODE_LOW VSS OUT_LOW OUT_MID}] \
    [list [list $bot_dummy $out_bot2 $diode_bot2 $bot_dummy] \
        {MIRROR} {OUT_LOW VSS DIODE_LOW}] \
    [list [list {sg13_lv_nmos 1.5 1 VSS GATE DRV} {sg13_lv_nmos 0.3 0.13 VSS PD GATE} {sg13_lv_nmos 0.3 0.13 VSS PD MIRROR}] \
        {GATE - PD} {GATE - VSS DRV MIRROR}]]
set y [expr {$nwell_bottom - 1.5}]
set ptaps {}
lappend ptaps $y
set y [expr {$y - 0.65}]
foreach spec $rows_n {
    lassign [row $y {*}$spec] y x_end
    if {$x_end > $x_right} {set x_right $x_end}
    set y [expr {$y - 0.35}]
    lappend ptaps $y
    set y [expr {$y - 0.65}]
}

foreach top $ntaps {tap $top $x_right nsd nsc VDD}
foreach top $ptaps {tap $top $x_right psd psc VSS}
rect nwell [expr {$x_start - 1.6}] 1.0 [expr {$x_right + 1.6}] $nwell_bottom

# NULLING RESISTOR
# RNULL is 15 straight 20 um rppd segments in series, which LVS merges into one 300 um resistor.
set segments 15
set length 20.0
set res_x [expr {$x_start + 0.98 * $segments / 2.0 + 1.0}]
set res_y [expr {[lindex $ptaps end] - 0.3 - 1.5 - $length / 2.0 - 1.1}]
place rppd $res_x $res_y w 0.5 l $length nx $segments bar 0 guard 1
set pad_top [expr {$res_y + $length / 2.0 + 0.24}]
set pad_bottom [expr {$res_y - $length / 2.0 - 0.24}]
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {$res_x + ($i - ($segments - 1) / 2.0) * 0.98}]
    set yj [expr {$i % 2 ? $pad_top : $pad_bottom}]
    rect m2 [expr {$xa - 0.18}] [expr {$yj - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$yj + 0.185}]
}
set x_gate [expr {$res_x - ($segments - 1) / 2.0 * 0.98}]
set x_zero [expr {$res_x + ($segments - 1) / 2.0 * 0.98}]
bus GATE $pad_top $x_gate

# guard ring to the VSS tie above
set guard_top [expr {$res_y + $length / 2.0 + 0.91}]
rect m1 [expr {$res_x - 1.0}] $guard_top [expr {$res_x + 1.0}] [lindex $ptaps end]

# MILLER CAPACITOR
# The bottom plate (Metal5) is DRV and the top plate ZERO, which reaches the resistor
# through a via stack left of the capacitor.
set cap_x [expr {$x_zero + 4.0 + 10.6}]
set cap_y $res_y
place cap_cmim $cap_x $cap_y w 20 l 20
set stack_x [expr {$x_zero + 2.0}]
rect m2 [expr {$x_zero - 0.18}] [expr {$pad_bottom - 0.185}] [expr {$stack_x + 0.2}] [expr {$pad_bottom + 0.185}]
via via2 $stack_x $pad_bottom
rect m3 [expr {$stack_x - 0.3}] [expr {$pad_bottom - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
rect m4 [expr {$stack_x - 0.3}] [expr {$cap_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
via via3 $stack_x $cap_y
rect m5 [expr {$stack_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$cap_y + 0.6}]
via via4 $stack_x $cap_y
rect m6 [expr {$stack_x - 0.9}] [expr {$cap_y - 0.9}] [expr {$cap_x - 9.8}] [expr {$cap_y + 0.9}]
via via5 $stack_x $cap_y 0.31

# DRV reaches the bottom plate on Metal4 under the resistor
set drv_y [expr {$res_y - $length / 2.0 - 2.5}]
rect m4 [expr {$trunk(DRV) - 0.3}] [expr {$drv_y - 0.3}] [expr {$cap_x + 1.0}] [expr {$drv_y + 0.3}]
via via3 $trunk(DRV) $drv_y
reach DRV $drv_y
rect m5 [expr {$cap_x - 1.0}] [expr {$drv_y - 0.3}] [expr {$cap_x + 1.0}] [expr {$cap_y - 10.6}]
for {set x [expr {$cap_x - 0.6}]} {$x < $cap_x + 0.7} {set x [expr {$x + 0.6}]} {
    via via4 $x $drv_y
}

# TRUNKS AND PORTS
foreach net [lsearch -all -inline -not -exact $nets -] {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    rect m3 [expr {$trunk($net) - 0.2}] [expr {$low - 0.2}] [expr {$trunk($net) + 0.2}] [expr {$high + 0.2}]
    set port_top($net) [expr {$high + 0.2}]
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
quit -noprompt
