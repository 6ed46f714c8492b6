# usage: tclsh supply_branches.tcl RAW
source [file join [file dirname [info script]] bench.tcl]

# The supply bench averages the last 100 us of its record, one tone period
set window 100e-6

# Branches the deck sums, each the current drawn, in A
set bias_chopper_refmux {
    bias_ibp_leg bias_rdy_reference bias_rdy_gates bias_enable header
    chopper_logic chopper_wells refmux_inverter refmux_wells
}

# PMOS of the drawn blocks, read device by device: branch {device terminals ...}, and the
# ladder's hold inverters on VDDL
set follower {
    follower_tail {xfollower.xmtail_src {ise ibe}}
    follower_fold {xfollower.xmtop_src {ise ibe}}
    follower_control {
        xfollower.xmnb_psrc {ise ibe} xfollower.xmc_psrc {ise ibe} xfollower.xmn_psrc {ise ibe}
        xfollower.xmpref_pu {ise ibe}
    }
    follower_output {xfollower.xmpu {ise ibe}}
    follower_wells {xfollower.xminm_src ibe xfollower.xminp_src ibe xfollower.xminm_drn ibe xfollower.xminp_drn ibe}
}
set ladder {}
foreach step {8 9 10 11 12 13 14 15} {
    lappend ladder xladder.xmi${step}p {ise ibe}
}

proc average_na {vectors name} {
    global window
    set time [rawfile::vector $vectors time]
    set stop [lindex $time end]
    return [expr {1e9 * [wave::mean $time [rawfile::vector $vectors $name] [expr {$stop - $window}] $stop]}]
}

proc device_vector {device terminal} {
    return "i(@n.xdut.$device.nsg13_lv_pmos\[$terminal\])"
}

# Current drawn by the listed PMOS terminals, or "" when the block's devices have no names, in
# which case the figure named holder takes it
proc drawn_na {vectors block holder devices} {
    set found 0
    set missing {}
    set total 0.0
    foreach {device terminals} $devices {
        foreach terminal $terminals {
            set name [device_vector $device $terminal]
            if {[dict exists $vectors $name]} {
                set total [expr {$total - [average_na $vectors $name]}]
                incr found
            } else {
                lappend missing $name
            }
        }
    }
    if {$found == 0} {
        puts "note: no $block device by name (extracted), so $holder holds its current"
        return ""
    }
    if {[llength $missing] > 0} { error "$block record without [join $missing {, }]" }
    return $total
}

bench::main {
    lassign $argv raw_path
    if {$raw_path eq ""} { error "usage: supply_branches.tcl RAW" }
    set vectors [rawfile::read $raw_path]
    set total_na [expr {-[average_na $vectors i(vdd)]}]
    if {$total_na <= 0} { error "$raw_path: supply current of $total_na nA" }

    foreach name [concat $bias_chopper_refmux vddl rdy_sense] {
        set current($name) [average_na $vectors i($name)]
    }

    # DRAWN BLOCKS
    if {[drawn_na $vectors follower left_na [concat {*}[dict values $follower]]] ne ""} {
        dict for {branch devices} $follower {
            set current($branch) [drawn_na $vectors follower left_na $devices]
        }
    }
    set ladder_na [drawn_na $vectors ladder logic_na $ladder]
    if {$ladder_na ne ""} {
        set current(ladder_vddl) $ladder_na
    } else {
        set ladder_na 0.0
    }

    # What the RDY sense leg and the ladder do not take from the header is the logic's
    set current(logic) [expr {$current(vddl) - $current(rdy_sense) - $ladder_na}]
    set current(header_own) [expr {$current(header) - $current(vddl)}]
    set time [rawfile::vector $vectors time]
    set vddl [rawfile::vector $vectors v(xdut.vddl)]
    set drift [expr {[wave::value_at $time $vddl [lindex $time end]]
                     - [wave::value_at $time $vddl [expr {[lindex $time end] - $window}]]}]

    # TOTAL
    set named_na 0.0
    foreach name [concat $bias_chopper_refmux [dict keys $follower]] {
        if {[info exists current($name)]} { set named_na [expr {$named_na + $current($name)}] }
    }
    set current(left) [expr {$total_na - $named_na}]

    foreach name {
        follower_tail follower_fold follower_control follower_output follower_wells bias_ibp_leg bias_rdy_reference rdy_sense
        bias_rdy_gates bias_enable header_own logic ladder_vddl chopper_logic chopper_wells
        refmux_inverter refmux_wells left
    } {
        if {![info exists current($name)]} { continue }
        bench::figure ${name}_na $current($name)
        bench::figure ${name}_pct [expr {100.0 * $current($name) / $total_na}]
    }
    bench::figure vddl_na $current(vddl)
    bench::figure branches_na $named_na
    bench::figure total_na $total_na
    bench::figure vddl_drift_uv [expr {1e6 * $drift}]
}
