# GEOMETRY (um)
set pitch_x 1.18        ;# rhigh unit 1 um wide at the 0.18 um GatPoly space
set pitch_y 41.4        ;# 40.86 um unit with its heads, 0.54 um head to head
set head 20.24          ;# head centre from the unit centre
set stub_offset 0.295   ;# Metal3 stub from the column centre, right for top heads, left for bottom
set space 0.3           ;# Metal3 to Metal5 wire space, above the 0.21 rule
set ring_gap 1.26       ;# substrate ring from the dummy units' centre line, clear of their pSD
set space_top 1.9       ;# TopMetal1 space, 1.64 um rule plus the via pads
set trunk_vcm 6.0

proc x_of {column} { return [expr {$column * $::pitch_x}] }
proc y_of {row} { return [expr {$row * $::pitch_y}] }
proc head_y {row edge} {
    return [expr {[y_of $row] + ($edge eq "top" ? $::head : -$::head)}]
}

# Coordinates go to Magic in its 5 nm internal units, so no edge is rounded off the grid
proc grid {value} { return [expr {round($value / 0.005)}]i }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's via procedures read the box in internal units; a larger box gets several cuts
proc via {level x y {width 0.2} {height 0.2}} {
    set half_width [expr {round($width / 0.01)}]
    set half_height [expr {round($height / 0.01)}]
    set x [expr {round($x / 0.005)}]
    set y [expr {round($y / 0.005)}]
    units internal
    box values [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    sg13g2::via${level}_draw
    units microns
}

# Metal4 up to TopMetal1
proc stack {x y size} {
    via 4 $x $y $size $size
    via 5 $x $y [expr {max($size, 0.62)}] [expr {max($size, 0.62)}]
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

proc generate {device args} {
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sg13g2::$device scratch {*}$args
    select cell scratch
    delete
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { return $cell }
    }
    error "no cell from $device"
}

proc local_bbox {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0
    identify probe
    set values [box values]
    select cell probe
    delete
    return $values
}

proc label_on {name layer x y {port 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    if {$port} {
        select area label
        port make
    }
}

cellname rename (UNNAMED) gause_ladder
load gause_ladder
snap internal
set unit [generate rhigh w 1 l 40 bar 0 guard 0]

# UNITS AND DUMMIES
set plan [plan::build]
set active [dict create]
foreach item [dict get $plan units] {
    lassign $item name - row column
    dict set active $row,$column $name
}
set rows $plan::rows
set columns $plan::columns
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {[dict exists $active $row,$column]} {
            set name [dict get $active $row,$column]
        } else {
            set name dummy_${row}_$column
        }
        place $unit $name [x_of $column] [y_of $row]
    }
}

# SERIES JUMPERS IN METAL1
foreach jumper [dict get $plan jumpers] {
    lassign $jumper first second
    lassign $first row1 column1 edge1
    lassign $second row2 column2 edge2
    if {$row1 == $row2 && $column1 == $column2} {
        # shorted spare
        rect m1 [expr {[x_of $column1] - 0.25}] [head_y $row1 bottom] [expr {[x_of $column1] + 0.25}] [head_y $row1 top]
    } elseif {$row1 == $row2} {
        set y [head_y $row1 $edge1]
        rect m1 [expr {[x_of [expr {min($column1, $column2)}]] - 0.48}] [expr {$y - 0.145}] \
            [expr {[x_of [expr {max($column1, $column2)}]] + 0.48}] [expr {$y + 0.145}]
    } else {
        set lower [expr {min($row1, $row2)}]
        set x [x_of $column1]
        rect m1 [expr {$x - 0.25}] [expr {[head_y $lower top] - 0.145}] [expr {$x + 0.25}] [expr {[head_y [expr {$lower + 1}] bottom] + 0.145}]
    }
}

# DUMMY TIES AND SUBSTRATE RING
set left [x_of -1]
set right [x_of $columns]
foreach row [list -1 $rows] {
    foreach edge {top bottom} {
        set y [head_y $row $edge]
        rect m1 [expr {$left - 0.48}] [expr {$y - 0.145}] [expr {$right + 0.48}] [expr {$y + 0.145}]
    }
}
foreach x [list $left $right] {
    rect m1 [expr {$x - 0.25}] [head_y -1 bottom] [expr {$x + 0.25}] [head_y $rows top]
}
set ring_left [expr {$left - $ring_gap - 0.44}]
set ring_right [expr {$right + $ring_gap + 0.44}]
set ring_bottom [expr {[head_y -1 bottom] - 0.19 - $ring_gap - 0.44}]
set ring_top [expr {[head_y $rows top] + 0.19 + $ring_gap + 0.44}]
proc tap {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}
tap $ring_left $ring_bottom [expr {$ring_left + 0.44}] $ring_top
tap [expr {$ring_right - 0.44}] $ring_bottom $ring_right $ring_top
tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.44}]
tap $ring_left [expr {$ring_top - 0.44}] $ring_right $ring_top
for {set row -1} {$row <= $rows} {incr row} {
    foreach edge {top bottom} {
        set y [head_y $row $edge]
        rect m1 $ring_left [expr {$y - 0.145}] $left [expr {$y + 0.145}]
        rect m1 $right [expr {$y - 0.145}] $ring_right [expr {$y + 0.145}]
    }
}
label_on VSS m1 [expr {$ring_left + 0.22}] [expr {$ring_top - 0.22}] 1

# WIRES: the fine codes carry the most current, so their shared wires are wide and their trunks
# run on TopMetal1 (18 mOhm/sq against 88 mOhm/sq on Metal5)
proc wire_width {net} {
    switch -regexp -- $net {
        {^VCM$} - {^b1[345]$} { return 2.0 }
        {^b1[012]$} { return 1.0 }
        {^b[789]$} { return 0.6 }
        default { return 0.3 }
    }
}
proc trunk_layer {net} {
    return [expr {[regexp {^(VCM|b1[0-5])$} $net] ? "m6" : "m5"}]
}
proc trunk_width {net} {
    return [expr {[trunk_layer $net] eq "m6" ? 2.0 : [wire_width $net]}]
}
proc pad_width {net} {
    return [expr {[trunk_layer $net] eq "m6" ? 2.3 : [trunk_width $net]}]
}
set priority {VCM b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 rtap TOP}
proc rank {net} {
    set index [lsearch -exact $::priority $net]
    return [expr {$index < 0 ? 100 + [string range $net 4 end] : $index}]
}

# TRACKS: one Metal4 track for each net on each head line of a row, the widest nearest the heads
set groups [dict create]
foreach terminal [dict get $plan terminals] {
    lassign $terminal net row column edge
    dict lappend groups "$row $edge" [list $net $column]
}
set tracks {}
dict for {group members} $groups {
    lassign $group row edge
    set nets {}
    foreach member $members {
        set net [lindex $member 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set sign [expr {$edge eq "top" ? -1 : 1}]
    set offset 1.0
    foreach net [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} $nets] {
        set width [wire_width $net]
        set y [expr {[head_y $row $edge] + $sign * ($offset + $width / 2.0)}]
        set offset [expr {$offset + $width + $space}]
        set xs {}
        foreach member $members {
            lassign $member member_net column
            if {$member_net ne $net} { continue }
            set x [expr {[x_of $column] + ($edge eq "top" ? $stub_offset : -$stub_offset)}]
            lappend xs $x
            via 2 [expr {[x_of $column] + ($edge eq "top" ? 0.1 : -0.1)}] [head_y $row $edge] 0.64 0.2
            rect m3 [expr {$x - 0.1}] [head_y $row $edge] [expr {$x + 0.1}] $y
            via 3 $x $y 0.2 [expr {max(0.2, $width - 0.1)}]
        }
        lappend tracks [list $net $y $width $xs]
    }
}
set spans [dict create]
foreach track $tracks {
    lassign $track net y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# SWITCH ROW above the array. Each strip of a switch goes to OUT (o), to its branch (b), to the
# middle node of a T-switch (m), or is an inner node of a stacked switch (-). A T-switch is one
# device whose fingers alternate between its two halves, with the branch on the end strips so
# that OUT gets the fewest strips. Widths are per finger, on Magic's 5 nm grid.
set switches {
    MREP 0.49  {o - b}      rtap VDDL
    MS1  0.52  {o - - - b}  b1   STEP[1]
    MS2  0.57  {o - - b}    b2   STEP[2]
    MS3  0.57  {o - b}      b3   STEP[3]
    MS4  0.43  {o b}        b4   STEP[4]
    MS5  0.65  {o b}        b5   STEP[5]
    MS6  0.96  {o b}        b6   STEP[6]
    MS7  1.32  {o b}        b7   STEP[7]
    MS8  3.71  {b m o}      b8   STEP[8]
    MS9  5.27  {b m o}      b9   STEP[9]
    MS10 7.97  {b m o}      b10  STEP[10]
    MS11 5.705 {b m o m b}  b11  STEP[11]
    MS12 8.74  {b m o m b}  b12  STEP[12]
    MS13 6.71  {b m o m b m o m b}  b13  STEP[13]
    MS14 7.0   {b m o m b m o m b m o m b}  b14  STEP[14]
    MS15 7.585 {b m o m b m o m b m o m b m o m b}  b15  STEP[15]
}
set finger 0.51

# HOLD ROW between the switches and the ring: under each T-switch its hold device and the
# inverter that drives its gate, on Metal2 buses for the middle node, hold and VDDL
set mid_bar 0.2            ;# bus centres below the switches' bottom edge
set hold_bus 0.75
set vddl_bus 1.3
set step_line 1.85         ;# the inverter's input on Metal1, at the PMOS gate contact
set hold_depth 4.05        ;# switches' bottom edge above the ring
set inverter_offset 0.75   ;# inverter column right of the switch's gate line
set hold_offset 1.15       ;# hold device right of the inverter column
set hold_pitch 2.03        ;# inverter column to the next switch's row cursor
set hold_nmos [generate sg13_lv_nmos w 0.3 l 0.13 nf 1 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set inverter_nmos [generate sg13_lv_nmos w 0.15 l 0.13 nf 1 guard 0 topc 0 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set inverter_pmos [generate sg13_lv_pmos w 0.3 l 0.13 nf 1 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]

set device_bottom [expr {$ring_top + $hold_depth}]
set tallest 0
set cursor [expr {$left - 6.0}]
set layouts {}
set source_x [dict create]
foreach {name width strips net gate} $switches {
    set fingers [expr {[llength $strips] - 1}]
    set cell [generate sg13_lv_nmos w $width l 0.13 nf $fingers guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    lassign [local_bbox $cell] x1 y1 x2 y2
    set x [expr {$cursor - $x1 + 0.9}]
    set y [expr {$device_bottom - $y1}]
    place $cell $name $x $y
    set cursor [expr {$x + $x2 + 0.5}]
    set tallest [expr {max($tallest, $y2 - $y1)}]
    set xs {}
    foreach strip [lsearch -all -exact $strips b] { lappend xs [expr {$x + ($strip - $fingers / 2.0) * $finger}] }
    dict set source_x $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    if {[lsearch -exact $strips m] >= 0} {
        set inverter_x [expr {$x + $x1 - 0.45 + $inverter_offset}]
        set cursor [expr {max($cursor, $inverter_x + $hold_pitch)}]
    }
    lappend layouts [list $name $fingers $width $strips $net $gate $x $y $x1 $y1 $y2]
}
set out_y [expr {$device_bottom + $tallest + 1.5}]
set pin_y [expr {$out_y + 2.5}]
set source_bar_y [expr {$device_bottom - 0.45}]

# channel tracks over the top dummy row, the finest code nearest the switches
set globals {rtap b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 TOP}
set channel [dict create]
set offset 2.0
foreach net [lreverse [lrange $globals 0 end-1]] {
    set width [wire_width $net]
    dict set channel $net [expr {[y_of $rows] + 19.0 - $offset - $width / 2.0}]
    set offset [expr {$offset + $width + $space}]
}

# TRUNK POSITIONS: each global trunk under its switch where the array allows, links in the gaps
set first_x [expr {[x_of 0] - 0.3}]
set last_x [expr {[x_of [expr {$columns - 1}]] + 0.3}]
set top_low [expr {$left - 0.5 + $space_top + 1.2}]
set top_high [expr {$right + 0.5 - $space_top - 1.2}]
set trunk_x [dict create]
set placed {}
proc fits {x width low high} {
    foreach item $::placed {
        lassign $item other_x other_width other_low other_high
        if {$high + $::space < $other_low || $low - $::space > $other_high} { continue }
        if {abs($x - $other_x) < ($width + $other_width) / 2.0 + $::space} { return 0 }
    }
    return 1
}
proc wanted {net} {
    if {$net eq "TOP"} { return [expr {($::first_x + $::last_x) / 2.0}] }
    return [expr {[tcl::mathop::+ {*}[dict get $::source_x $net]] / 2.0}]
}

# TopMetal1 trunks first, swept left to right and then back from the right edge
set nets {}
foreach net $globals {
    if {[trunk_layer $net] eq "m6"} { lappend nets $net }
}
set xs {}
set previous -Inf
foreach net $nets {
    set x [expr {max([wanted $net], $top_low, $previous + [pad_width $net] + $space_top)}]
    lappend xs $x
    set previous $x
}
set next Inf
for {set index [expr {[llength $nets] - 1}]} {$index >= 0} {incr index -1} {
    set net [lindex $nets $index]
    set x [expr {min([lindex $xs $index], $top_high, $next - [pad_width $net] - $space_top)}]
    if {$x < $top_low} { error "no room for the trunk of $net" }
    dict set trunk_x $net $x
    set next $x
}

# their Metal5 via pads block Metal5 over the whole height
dict for {net x} $trunk_x {
    lappend placed [list $x 1.7 -Inf Inf]
}
set previous -Inf
foreach net $globals {
    if {[trunk_layer $net] ne "m5"} { continue }
    set width [trunk_width $net]
    for {set x [expr {max([wanted $net], $first_x, $previous)}]} {![fits $x $width -Inf Inf]} {set x [expr {$x + 0.05}]} {
        if {$x > $last_x} { error "no room for the trunk of $net" }
    }
    dict set trunk_x $net $x
    lappend placed [list $x $width -Inf Inf]
    set previous $x
}
dict for {net span} $spans {
    if {$net eq "VCM" || [lsearch -exact $globals $net] >= 0} { continue }
    lassign $span low high
    for {set x $first_x} {![fits $x 0.3 $low $high]} {set x [expr {$x + 0.05}]} {
        if {$x > $last_x} { error "no room for the trunk of $net" }
    }
    dict set trunk_x $net $x
    lappend placed [list $x 0.3 $low $high]
}

# ROW TRACKS in Metal4, tied to their trunks
set vcm_left [expr {$left - 0.5 - $trunk_vcm / 2.0}]
set vcm_right [expr {$right + 0.5 + $trunk_vcm / 2.0}]
proc tie {net x y width} {
    if {$net eq "VCM" || [trunk_layer $net] eq "m6"} {
        stack $x $y [expr {$width - 0.4}]
    } else {
        set size [expr {max(0.2, min($width, [trunk_width $net]) - 0.1)}]
        via 4 $x $y $size $size
    }
}
foreach track $tracks {
    lassign $track net y width xs
    if {$net eq "VCM"} {
        set ends [list $vcm_left $vcm_right]
    } else {
        set ends [list [dict get $trunk_x $net]]
    }
    set all [concat $xs $ends]
    set low [expr {min([tcl::mathfunc::min {*}$all] - 0.3, [tcl::mathfunc::max {*}$all] - 1.0)}]
    set high [expr {max([tcl::mathfunc::max {*}$all] + 0.3, $low + 1.0)}]
    if {$width > 1.0} {
        set low [expr {$low - $width / 2.0}]
        set high [expr {$high + $width / 2.0}]
    }
    rect m4 $low [expr {$y - $width / 2.0}] $high [expr {$y + $width / 2.0}]
    foreach x $ends {
        tie $net $x $y $width
    }
}

# SWITCH WIRING
set mid_y [expr {$device_bottom - $mid_bar}]
set hold_bus_y [expr {$device_bottom - $hold_bus}]
set vddl_y [expr {$device_bottom - $vddl_bus}]
set step_y [expr {$device_bottom - $step_line}]
set pmos_y [expr {$step_y - 0.275}]
set hold_bus_left Inf
set vddl_left Inf
set vddl_right -Inf
foreach item $layouts {
    lassign $item name fingers width strips net gate x y x1 y1 y2
    set strip_y [expr {$y + $y1 + 0.18 + $width / 2.0}]
    set mid_xs {}

    # every strip gets Metal1 down to the minimum area; a connected one gets vias and a Metal2 pad
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x + ($strip - $fingers / 2.0) * $finger}]
        rect m1 [expr {$strip_x - 0.13}] [expr {$strip_y - 0.5}] [expr {$strip_x + 0.13}] $strip_y
        set role [lindex $strips $strip]
        if {$role eq "-"} { continue }
        # A middle strip lies between a finger of each half, so the switch current crosses it in the
        # diffusion. One via at its foot is enough, and OUT's strips get no Metal2 beside them.
        if {$role eq "m"} {
            set foot [expr {$strip_y - $width / 2.0 + 0.175}]
            via 1 $strip_x $foot
            rect m2 [expr {$strip_x - 0.1}] $mid_y [expr {$strip_x + 0.1}] $foot
            lappend mid_xs $strip_x
            continue
        }
        # vias along the whole strip: a single cut is 9 Ohm, several times the switch's own share
        set length [expr {max(0.2, $width - 0.3)}]
        set pad [expr {max(0.375, $length / 2.0 + 0.045)}]
        via 1 $strip_x $strip_y 0.2 $length
        rect m2 [expr {$strip_x - 0.1}] [expr {$strip_y - $pad}] [expr {$strip_x + 0.1}] [expr {$strip_y + $pad}]
        via 2 $strip_x $strip_y 0.2 $length
        if {$role eq "o"} {
            rect m3 [expr {$strip_x - 0.1}] $strip_y [expr {$strip_x + 0.1}] [expr {$out_y + 0.85}]
            via 3 $strip_x $out_y 0.2 1.6
        } else {
            rect m3 [expr {$strip_x - 0.1}] $strip_y [expr {$strip_x + 0.1}] $source_bar_y
        }
    }

    # sources: a bar under the device, then one wide line down to the channel track
    lassign [dict get $source_x $net] low_x high_x
    set down_low [expr {min($low_x - 0.1, ($low_x + $high_x) / 2.0 - 0.15)}]
    set down_high [expr {max($high_x + 0.1, ($low_x + $high_x) / 2.0 + 0.15)}]
    set track_y [dict get $channel $net]
    set track_width [wire_width $net]
    rect m3 $down_low [expr {$source_bar_y - 0.3}] $down_high [expr {$source_bar_y + 0.3}]
    rect m3 $down_low $track_y $down_high $source_bar_y
    set down_x [expr {($down_low + $down_high) / 2.0}]
    via 3 $down_x $track_y [expr {$down_high - $down_low - 0.1}] [expr {max(0.2, $track_width - 0.1)}]
    set trunk [dict get $trunk_x $net]
    set track_low [expr {min($down_low, $trunk - $track_width / 2.0) - 0.3}]
    set track_high [expr {max($down_high, $trunk + $track_width / 2.0) + 0.3}]
    rect m4 $track_low [expr {$track_y - $track_width / 2.0}] $track_high [expr {$track_y + $track_width / 2.0}]
    tie $net $trunk $track_y $track_width

    # gate: a Metal1 bar over every gate contact, out to the left, then up on Metal3 to the pin
    set gate_x [expr {$x + $x1 - 0.45}]
    set gate_y [expr {$y + $y2 - 0.15}]
    rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.105}] [expr {$x + ($fingers - 1) * $finger / 2.0 + 0.215}] [expr {$gate_y + 0.105}]
    via 1 $gate_x $gate_y
    rect m2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.375}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.375}]
    via 2 $gate_x $gate_y
    set gate_low $gate_y
    if {$gate eq "VDDL"} {
        set gate_low $vddl_y
        via 2 $gate_x $vddl_y
        set vddl_left [expr {$gate_x - 0.15}]
    }
    rect m3 [expr {$gate_x - 0.1}] $gate_low [expr {$gate_x + 0.1}] $pin_y
    label_on $gate m3 $gate_x [expr {$pin_y - 0.3}] 1
    if {$mid_xs eq {}} { continue }

    # hold device and inverter of a T-switch, the gate line on down to the inverter's input
    set step [string range $net 1 end]
    set inverter_x [expr {$gate_x + $inverter_offset}]
    set hold_x [expr {$inverter_x + $hold_offset}]
    set nmos_y [expr {$pmos_y - 1.05}]
    set hold_y [expr {$pmos_y - 1.2}]
    place $inverter_pmos MI${step}P $inverter_x $pmos_y
    place $inverter_nmos MI${step}N $inverter_x $nmos_y
    place $hold_nmos MH$step $hold_x $hold_y
    rect m3 [expr {$gate_x - 0.1}] $step_y [expr {$gate_x + 0.1}] $gate_y
    via 2 $gate_x $step_y
    via 1 $gate_x $step_y
    rect m2 [expr {$gate_x - 0.1}] [expr {$step_y - 0.6}] [expr {$gate_x + 0.1}] $step_y
    rect m1 [expr {$gate_x - 0.15}] [expr {$step_y - 0.08}] [expr {$inverter_x + 0.255}] [expr {$step_y + 0.08}]
    rect poly [expr {$inverter_x - 0.065}] [expr {$nmos_y + 0.255}] [expr {$inverter_x + 0.065}] [expr {$pmos_y - 0.425}]

    # middle bar, and the hold device's strips up to it and to the hold bus
    set mid_low [expr {min([tcl::mathfunc::min {*}$mid_xs], $hold_x - 0.255) - 0.1}]
    set mid_high [expr {max([tcl::mathfunc::max {*}$mid_xs], $hold_x - 0.255) + 0.1}]
    rect m2 $mid_low [expr {$mid_y - 0.15}] $mid_high [expr {$mid_y + 0.15}]
    label_on m$step m2 [expr {$mid_low + 0.1}] $mid_y
    rect m1 [expr {$hold_x - 0.385}] [expr {$hold_y + 0.015}] [expr {$hold_x - 0.125}] $mid_y
    via 1 [expr {$hold_x - 0.255}] $mid_y
    rect m1 [expr {$hold_x + 0.125}] [expr {$hold_y + 0.015}] [expr {$hold_x + 0.385}] $hold_bus_y
    via 1 [expr {$hold_x + 0.255}] $hold_bus_y
    set hold_bus_left [expr {min($hold_bus_left, $hold_x + 0.105)}]

    # inverter output: both drains, then across to the hold device's gate contact
    rect m1 [expr {$inverter_x + 0.125}] [expr {$hold_y - 0.355}] [expr {$inverter_x + 0.415}] [expr {$pmos_y - 0.015}]
    rect m1 [expr {$inverter_x + 0.125}] [expr {$hold_y - 0.355}] [expr {$hold_x + 0.255}] [expr {$hold_y - 0.195}]

    # NMOS source down to the ring; PMOS source and its n-well tap up to VDDL
    rect m1 [expr {$inverter_x - 0.415}] $ring_top [expr {$inverter_x - 0.155}] [expr {$nmos_y + 0.08}]
    set tap_x [expr {$inverter_x - 0.855}]
    rect nwell [expr {$tap_x - 0.51}] [expr {$pmos_y - 0.555}] [expr {$inverter_x - 0.6}] [expr {$pmos_y + 0.365}]
    rect nsd [expr {$tap_x - 0.27}] [expr {$pmos_y - 0.245}] [expr {$tap_x + 0.15}] [expr {$pmos_y + 0.055}]
    rect nsc [expr {$tap_x - 0.08}] [expr {$pmos_y - 0.175}] [expr {$tap_x + 0.08}] [expr {$pmos_y - 0.015}]
    rect m1 [expr {$tap_x - 0.15}] [expr {$pmos_y - 0.175}] [expr {$inverter_x - 0.125}] [expr {$pmos_y - 0.015}]
    via 1 [expr {$inverter_x - 0.255}] [expr {$pmos_y - 0.095}]
    rect m2 [expr {$inverter_x - 0.355}] [expr {$pmos_y - 0.095}] [expr {$inverter_x - 0.155}] $vddl_y
    set vddl_right [expr {max($vddl_right, $inverter_x - 0.155)}]
}

# OUT is sensed at the finest switch, so the branch currents of the fine codes cross no bus
set out_left [expr {$left - 6.0}]
set out_right $cursor
rect m4 $out_left [expr {$out_y - 1.0}] $out_right [expr {$out_y + 1.0}]
label_on OUT m4 [expr {$out_right - 1.0}] $out_y 1

# HOLD FILTER right of the ring, level with the top dummy row: RHOLD[0] to RHOLD[16] run from
# hold on the left to DRV on the right, so the units under the b15 down line sit at the hold end
set filter_units 17
set filter_row $rows
set filter_left [expr {$ring_right + $ring_gap}]
set filter_right [expr {$filter_left + ($filter_units - 1) * $pitch_x}]
set filter_top [head_y $filter_row top]
set filter_bottom [head_y $filter_row bottom]
for {set index 0} {$index < $filter_units} {incr index} {
    place $unit RHOLD\[$index\] [expr {$filter_left + $index * $pitch_x}] [y_of $filter_row]
}
for {set index 0} {$index < $filter_units - 1} {incr index} {
    set x [expr {$filter_left + $index * $pitch_x}]
    set y [expr {$index % 2 ? $filter_bottom : $filter_top}]
    rect m1 [expr {$x - 0.48}] [expr {$y - 0.145}] [expr {$x + $pitch_x + 0.48}] [expr {$y + 0.145}]
    label_on rh\[$index\] m1 [expr {$x + $pitch_x / 2.0}] $y
}

# DRV at the last unit's top head, on the block's right edge
set edge [expr {$filter_right + 0.68}]
rect m2 $filter_right [expr {$filter_top - 0.15}] $edge [expr {$filter_top + 0.15}]
label_on DRV m2 [expr {$edge - 0.2}] $filter_top 1

# CHOLD over the string, its Metal5 plate on VSS through the ring's right side
set cap [generate cap_cmim w 18.3 l 18.3]
set cap_x [expr {($filter_left + $filter_right) / 2.0}]
set cap_y [expr {$filter_bottom + 0.45 + 9.75}]    ;# top plate 2.6 um above the VCM trunk's end
place $cap CHOLD $cap_x $cap_y
set tie_x [expr {$ring_right - 0.22}]
rect m5 [expr {$tie_x - 0.3}] [expr {$cap_y - 0.3}] $cap_x [expr {$cap_y + 0.3}]
foreach level {4 3 2 1} {
    via $level $tie_x $cap_y
}
foreach layer {m2 m3 m4} {
    rect $layer [expr {$tie_x - 0.15}] [expr {$cap_y - 0.3}] [expr {$tie_x + 0.15}] [expr {$cap_y + 0.3}]
}

# hold leaves RHOLD[0] at its foot on Metal3, runs under the plate to where the top plate comes
# out right of the switch row, and rises across the head line to the hold bus. The top head lies
# beside the b14 and b15 down lines, and b15 is OUT while code 15 is on.
set riser_x [expr {$out_right + 2.0}]                  ;# clear of the b15 down line and track
set stack_y [expr {$cap_y + 9.75 + 0.6 + 0.31}]        ;# Metal5 pad 0.6 um above the plate
set cross_y [expr {$filter_top + 0.65}]
via 2 $filter_left $filter_bottom
rect m3 [expr {$filter_left - 0.15}] [expr {$filter_bottom - 0.15}] [expr {$filter_left + 0.15}] [expr {$stack_y + 0.15}]
rect m3 [expr {$filter_left - 0.15}] [expr {$stack_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$stack_y + 0.15}]
rect m3 [expr {$riser_x - 0.15}] [expr {$stack_y - 0.3}] [expr {$riser_x + 0.15}] [expr {$cross_y + 0.15}]
via 3 $riser_x $stack_y
rect m4 [expr {$riser_x - 0.2}] [expr {$stack_y - 0.3}] [expr {$riser_x + 0.2}] [expr {$stack_y + 0.3}]
stack $riser_x $stack_y 0.2
rect m6 [expr {$riser_x - 0.82}] [expr {$cap_y + 8.95}] [expr {$riser_x + 0.82}] [expr {$stack_y + 0.82}]
via 2 $riser_x $cross_y
rect m2 [expr {$riser_x - 0.15}] [expr {$cross_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$hold_bus_y + 0.15}]

# hold and VDDL buses under the switches; VDDL comes down the replica's gate line
rect m2 $hold_bus_left [expr {$hold_bus_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$hold_bus_y + 0.15}]
label_on hold m2 [expr {$out_right - 0.3}] $hold_bus_y
rect m2 $vddl_left [expr {$vddl_y - 0.15}] $vddl_right [expr {$vddl_y + 0.15}]

# the ring's top side runs on over the hold devices and the filter right of the array
tap [expr {$ring_right - 0.44}] [expr {$ring_top - 0.44}] [expr {max($out_right, $filter_right + 0.5)}] $ring_top

# TRUNKS
dict for {net x} $trunk_x {
    lassign [dict get $spans $net] low high
    set width [trunk_width $net]
    if {$net eq "TOP"} {
        set high $pin_y
    } elseif {[dict exists $channel $net]} {
        set high [dict get $channel $net]
    }
    set grow [expr {[trunk_layer $net] eq "m6" ? 1.2 : 0.3}]
    rect [trunk_layer $net] [expr {$x - $width / 2.0}] [expr {$low - $grow}] [expr {$x + $width / 2.0}] [expr {$high + $grow}]
    if {[lsearch -exact $globals $net] >= 0 && $net ne "TOP"} {
        label_on $net [trunk_layer $net] $x $high
    }
}
label_on TOP m5 [dict get $trunk_x TOP] [expr {$pin_y - 0.3}] 1

# VCM: side trunks and the bus under the array on TopMetal1, then the foot to the pin on its own wide wire
set vcm_high -Inf
foreach track $tracks {
    lassign $track net y
    if {$net eq "VCM"} { set vcm_high [expr {max($vcm_high, $y)}] }
}
set bus_top [expr {$ring_bottom - 0.5}]
set bus_bottom [expr {$bus_top - 6.0}]
foreach x [list $vcm_left $vcm_right] {
    rect m6 [expr {$x - $trunk_vcm / 2.0}] $bus_bottom [expr {$x + $trunk_vcm / 2.0}] [expr {$vcm_high + 1.5}]
}
rect m6 [expr {$vcm_left - $trunk_vcm / 2.0}] $bus_bottom [expr {$vcm_right + $trunk_vcm / 2.0}] $bus_top
set foot_width 8.0
set foot_length 8.0
set foot_x [expr {($vcm_left + $vcm_right) / 2.0}]
set foot_bottom [expr {$bus_bottom - $foot_length}]
rect m6 [expr {$foot_x - $foot_width / 2.0}] $foot_bottom [expr {$foot_x + $foot_width / 2.0}] $bus_bottom
label_on VCM m6 $foot_x [expr {$foot_bottom + 1.0}] 1

# PORT ORDER as in the schematic
set order {TOP OUT VCM STEP[15] STEP[14] STEP[13] STEP[12] STEP[11] STEP[10] STEP[9] STEP[8] STEP[7] STEP[6] STEP[5] STEP[4] STEP[3] STEP[2] STEP[1] VDDL VSS DRV}
set index 1
foreach name $order {
    port $name index $index
    incr index
}

# FIGURES
set sheet ""
set extraction [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
foreach line [split [read $extraction] "\n"] {
    if {[regexp {^\s*resist\s+\(allm6\)/metal6\s+([0-9.]+)} $line -> milliohms]} {
        set sheet [expr {$milliohms / 1000.0}]
        break
    }
}
close $extraction
if {$sheet eq ""} { error "no TopMetal1 sheet resistance in the kit's extraction file" }
set squares [expr {$foot_length / $foot_width}]
puts [format "foot_wire: TopMetal1 %.1f um wide, %.1f um long, %.3f squares x %.3f Ohm/sq = %.3f Ohm" \
    $foot_width $foot_length $squares $sheet [expr {$squares * $sheet}]]

set array_units [expr {($rows + 2) * ($columns + 2)}]
set ladder_units [expr {[llength [dict get $plan units]] - 1}]
set units_drawn [expr {$array_units + $filter_units}]
set array_width [expr {$right - $left + 1.0}]
set array_height [expr {[head_y $rows top] - [head_y -1 bottom] + 0.37}]
puts [format "rhigh_units: %d (%d ladder, %d dummy, %d hold filter), %.0f um2 of drawn rhigh, array %.1f x %.1f um = %.0f um2" \
    $units_drawn $ladder_units [expr {$array_units - $ladder_units}] $filter_units \
    [expr {$units_drawn * 40.0}] $array_width $array_height [expr {$array_width * $array_height}]]
set worst 0.0
foreach {branch count dx dy} [plan::centroids $plan] {
    set worst [expr {max($worst, hypot($dx * $pitch_x, $dy * $pitch_y))}]
}
puts [format "centroid: worst branch %.3f um from the array centre (column pitch %.2f um)" $worst $pitch_x]

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "block: %.2f x %.2f um = %.0f um2" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
