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
# Each entry of nets is one vertical Metal3 track in the channel at the left edge, left to
# right, 0.9 um apart. Nets in braces share a track, one above the other, and a - leaves a
# track empty. The devices start 1.5 um right of the last track.
proc trunks {nets} {
    global trunk span x_start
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
}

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

# Each trunk spans the buses that reached it, and the script stops where two nets of one
# track meet. The ports are labelled at the top of their trunks, numbered in the order given.
proc draw_trunks {nets ports} {
    global trunk span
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
    foreach net $ports {
        box values [expr {$trunk($net) - 0.2}]um [expr {$port_top($net) - 0.4}]um [expr {$trunk($net) + 0.2}]um $port_top($net)um
        label $net c metal3
        port make $port_index
        incr port_index
    }
}

# GDS
# Magic writes no EXTBlock (111/0) over rppd, and without it LVS sees no resistor. Given the
# box {x1 y1 x2 y2} around a block's resistor poly, one rectangle is appended to the top cell,
# which Magic writes last, in the 1 nm database unit that Magic uses.
proc boundary {layer x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    binary format SSSSSSSSSSI10SS 4 0x0800 6 0x0d02 $layer 6 0x0e02 0 44 0x1003 $points 4 0x1100
}

proc write_gds {gds {extblock {}}} {
    file mkdir [file dirname $gds]
    file delete $gds
    if {$extblock eq ""} {
        gds write $gds
        return
    }
    gds write $gds.magic
    set file [open $gds.magic rb]
    set data [read $file]
    close $file
    file delete $gds.magic
    set units [binary format SSH* 20 0x0305 3e4189374bc6a7f03944b82fa09b5a54]
    set gds_end [binary format SSSS 4 0x0700 4 0x0400]
    if {[string first $units $data] < 0 || [string range $data end-7 end] ne $gds_end} {
        error "$gds: not a Magic GDS with a 1 nm unit and the top cell last"
    }
    set data [string range $data 0 end-8][boundary 111 {*}$extblock]$gds_end
    set file [open $gds wb]
    puts -nonewline $file $data
    close $file
}

proc report_block {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "block: %.2f x %.2f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
