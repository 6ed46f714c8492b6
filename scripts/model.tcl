# usage: tclsh model.tcl run
#        tclsh model.tcl params BLOCKS_LOG PARAMETER_FILE (both block logs in one file)
#        tclsh model.tcl compare MODEL_RAW TRANSISTOR_RAW
source [file join [file dirname [info script]] bench.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes {0 5 10 15}
    variable ladder_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

# BLOCK FIGURES
# The block benches print their figures as "name = value" (bench::log_figures)
proc model::figure_of {figures name} {
    if {![dict exists $figures $name]} { error "block log: no $name" }
    return [dict get $figures $name]
}

# Ladder codes appear as ratio_N or ratio_NN
proc model::code_figure {figures prefix code} {
    foreach name [list ${prefix}_$code [format ${prefix}_%02d $code]] {
        if {[dict exists $figures $name]} { return [dict get $figures $name] }
    }
    error "block log: no $prefix for code $code"
}

# Model parameters from the block figures; span and vcm are the bench's reference levels
proc model::parameters {figures vrefp vrefn vcm} {
    variable ladder_codes
    set result [dict create]
    foreach code $ladder_codes {
        set ratio [code_figure $figures ratio $code]
        if {$ratio <= 0 || $ratio > 1.01} { error "ratio of code $code is $ratio" }
        dict set result [format ratio_%02d $code] $ratio
    }

    # Ladder current at code 15 with TOP on VREFP gives R0; its own ratio takes out the lower arm
    set current_15 [code_figure $figures ladder_current 15]
    if {$current_15 <= 0} { error "ladder current at code 15 is $current_15" }
    set r0 [expr {(1.0 - [dict get $result ratio_15]) * ($vrefp - $vcm) / $current_15}]
    dict set result r0 $r0
    set balance [expr {abs([figure_of $figures balance_current])}]
    if {$balance == 0} { error "no current in the balance branch" }
    dict set result rbalance [expr {($vcm - $vrefn) / $balance}]
    set corner [figure_of $figures ladder_f3_hz]
    dict set result cout [expr {1.0 / (2.0 * acos(-1) * $corner * $r0 * [dict get $result ratio_00])}]

    # The open-loop follower drives 110 kOhm, so zout is rout in parallel with it. The DC gain
    # comes from the closed-loop transfer across the swing, and the pole is placed so that the
    # loop gain crosses unity where the follower's does.
    set load 110e3
    set zout [figure_of $figures zout_open]
    if {$zout <= 0 || $zout >= $load} { error "open-loop output impedance $zout against a $load load" }
    set rout [expr {1.0 / (1.0 / $zout - 1.0 / $load)}]
    set low [figure_of $figures follower_drv_vrefn]
    set high [figure_of $figures follower_drv_vrefp]
    set transfer [expr {($high - $low) / ($vrefp - $vrefn)}]
    if {$transfer <= 0.5 || $transfer >= 1} { error "follower transfer [format %.6g $transfer] across the swing" }
    set loop_gain [expr {$transfer / (1.0 - $transfer)}]
    set ugf [figure_of $figures loop_ugf_hz]
    if {$ugf <= 0} { error "loop gain crosses unity at $ugf Hz" }
    set a0 [expr {$loop_gain * ($load + $rout) / $load}]
    dict set result a0 $a0
    dict set result fp [expr {$ugf * ($load + $rout) / ($load * $a0)}]
    dict set result rout $rout
    dict set result vos [expr {0.5 * ($high + $low) / $transfer - 0.5 * ($vrefp + $vrefn)}]

    foreach name {rdiv rref rtest} {
        set value [figure_of $figures $name]
        if {$value <= 0} { error "$name is $value" }
        dict set result $name $value
    }
    return $result
}

proc model::write_card {path parameters} {
    set channel [open $path w]
    puts $channel ".model gause_model gause"
    dict for {name value} $parameters {
        puts $channel "+ $name=[format %.8g $value]"
    }
    close $channel
}

# ELECTRODE AMPLITUDE
# Stretches of the record between ATT edges, as {code start stop}, in time order
proc model::code_spans {vectors} {
    set time [rawfile::vector $vectors time]
    set bounds [concat [lindex $time 0] [bench::att_edges $vectors] [lindex $time end]]
    set spans {}
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        if {$stop <= $start} { continue }
        set code [bench::att_code $vectors [expr {0.5 * ($start + $stop)}]]
        lappend spans [list $code $start $stop]
    }
    return $spans
}

# Peak-to-peak of ELEC against VCM at each code: the plateau means of the last high and low
# halves that lie wholly inside the code's last stretch, so the window need not start on a rise
proc model::electrode_pp {vectors} {
    set time [rawfile::vector $vectors time]
    set elec [bench::against_vcm $vectors v(elec)]
    set tone [rawfile::vector $vectors v(tone)]
    set threshold [bench::threshold $vectors]
    set edges [bench::edges $vectors v(tone) both]
    set result [dict create]
    foreach span [code_spans $vectors] {
        lassign $span code start stop
        set inside {}
        foreach t $edges {
            if {$t > $start && $t <= $stop} { lappend inside $t }
        }
        if {[llength $inside] < 3} { continue }
        lassign [lrange $inside end-2 end] first middle last
        set levels {}
        foreach {from to} [list $first $middle $middle $last] {
            set high [expr {[wave::value_at $time $tone [expr {0.5 * ($from + $to)}]] > $threshold}]
            dict set levels $high [wave::plateau $time $elec $from $to]
        }
        if {[dict size $levels] != 2} { error "code $code: two halves at one TONE level" }
        dict set result $code [expr {[dict get $levels 1] - [dict get $levels 0]}]
    }
    return $result
}

# Per-code amplitudes of both records and the model's error against the transistors, in percent
proc model::compare {model_path transistor_path} {
    variable codes
    set model [electrode_pp [rawfile::read $model_path]]
    set transistors [electrode_pp [rawfile::read $transistor_path]]
    set worst 0.0
    foreach code $codes {
        foreach {name amplitudes} [list model $model transistor $transistors] {
            if {![dict exists $amplitudes $code]} { error "$name record: no whole period at code $code" }
        }
        set reference [dict get $transistors $code]
        if {$reference == 0} { error "transistor record: no swing at code $code" }
        set error_pct [expr {100.0 * ([dict get $model $code] / $reference - 1.0)}]
        set worst [expr {max($worst, abs($error_pct))}]
        bench::figure [format code_%02d_model_pp_mv $code] [expr {1e3 * [dict get $model $code]}]
        bench::figure [format code_%02d_transistor_pp_mv $code] [expr {1e3 * $reference}]
        bench::figure [format code_%02d_error_pct $code] $error_pct
    }
    bench::figure electrode_pp_error_pct $worst
}

# RUNS
# A deck of benches/ written into the run folder, after its title, with the corner header and
# cell netlist; its includes point at the run folder's files where they exist, else at benches/
proc model::compose {template folder extra} {
    variable root
    set lines [split [bench::read_text [file join $root benches $template]] "\n"]
    set output [list [lindex $lines 0]]
    foreach path $extra { lappend output ".include $path" }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name]} {
            set local [file join $folder $name]
            set line ".include [expr {[file exists $local] ? $local : [file join $root benches $name]}]"
        }
        lappend output $line
    }
    set deck [file join $folder $template]
    bench::write_text $deck "[join $output "\n"]\n"
    return $deck
}

# Runs ngspice in the folder and fails on its exit status or any error in its log
proc model::simulate {folder deck log} {
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [bench::read_text $log]
    if {$status} { error "[file tail $deck]: ngspice failed ($message), see $log" }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation interrupted|measure.*failed} $line]} {
            error "[file tail $deck]: '[string trim $line]', see $log"
        }
    }
}

proc model::record_end {path stop} {
    set time [rawfile::vector [rawfile::read $path] time]
    if {[lindex $time end] < $stop * (1.0 - 1e-6)} {
        error "$path ends at [lindex $time end] s, before $stop s"
    }
}

# The bench fixture with the model in place of the gause subcircuit
proc model::write_fixture {path} {
    variable root
    set lines [split [bench::read_text [file join $root benches fixture.spice]] "\n"]
    set output {}
    set replaced 0
    foreach line $lines {
        if {[regexp {^\.include\s+\S*gause\.spice} $line]} { continue }
        if {[regexp {^Xdut (.*) gause$} $line -> nodes]} {
            set line "Ndut $nodes gause_model"
            incr replaced
        }
        lappend output $line
    }
    if {$replaced != 1} { error "fixture.spice: no single Xdut line to replace" }
    bench::write_text $path "[join $output "\n"]\n"
}

proc model::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $name.osdi]"
    }
    close $channel
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc model::run {} {
    variable root
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vrefp [environment SIGNOFF_VREFP]
    set vrefn [environment SIGNOFF_VREFN]
    set vcm [environment SIGNOFF_VCM]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    write_spiceinit $folder
    cd $folder

    # BLOCK BENCHES
    set figures [dict create]
    foreach bench {model_blocks model_follower} {
        set deck [compose $bench.sp $folder [list $header $netlist]]
        simulate $folder $deck $bench.log
        set figures [dict merge $figures [bench::log_figures $bench.log]]
    }
    set parameters [parameters $figures $vrefp $vrefn $vcm]
    write_card model_params.spice $parameters
    dict for {name value} $parameters {
        bench::figure param_$name $value %.6g
    }

    # MODEL
    if {[catch {exec openvaf [file join $root model gause.va] -o gause.osdi > openvaf.log 2>@1} message]} {
        error "openvaf failed ($message), see $folder/openvaf.log"
    }
    write_fixture model_fixture.spice
    set deck [compose model_va.sp $folder [list $header]]
    simulate $folder $deck model_va.log
    record_end model_va.raw 741e-6

    # TRANSISTORS
    set deck [compose model_top.sp $folder [list $header $netlist]]
    simulate $folder $deck model_top.log
    record_end model_top.raw 741e-6

    compare model_va.raw model_top.raw
}

# Sourced by model_long.tcl for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    bench::main {
        set arguments [lassign $argv action]
        switch -- $action {
            run { model::run }
            params {
                lassign $arguments log_path card_path
                if {$card_path eq ""} { error "usage: model.tcl params BLOCKS_LOG PARAMETER_FILE" }
                set parameters [model::parameters [bench::log_figures $log_path] 0.275 0.125 0.2]
                model::write_card $card_path $parameters
                dict for {name value} $parameters { bench::figure param_$name $value }
            }
            compare {
                lassign $arguments model_path transistor_path
                if {$transistor_path eq ""} { error "usage: model.tcl compare MODEL_RAW TRANSISTOR_RAW" }
                model::compare $model_path $transistor_path
            }
            default { error "usage: model.tcl run | params BLOCKS_LOG PARAMETER_FILE | compare MODEL_RAW TRANSISTOR_RAW" }
        }
    }
}
