# MATCHED ROWS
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

proc unit {size args} {
    return [list {*}$size {*}$args]
}
