# usage: tclsh demo.tcl NORMAL_RAW LOOPBACK_RAW PNG [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv normal_path loop_path png_path table_path
    if {$png_path eq ""} { error "usage: demo.tcl NORMAL_RAW LOOPBACK_RAW PNG \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratios [codes::read $table_path]

    # NORMAL MODE
    set vectors [rawfile::read $normal_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set elec [bench::against_vcm $vectors v(elec)]
    set current [rawfile::vector $vectors i(vel)]
    set span [bench::reference_span $vectors]
    # ATT steps within a tone period, so a code need only hold over both plateau windows
    set last [bench::last_att_periods $vectors 0.4]
    set windows [bench::last_windows $vectors]

    # LOOPBACK, after the power-down
    set loop [rawfile::read $loop_path]
    set loop_time [rawfile::vector $loop time]
    set loop_drv [bench::against_vcm $loop v(xdut.drv)]
    set loop_atest [bench::against_vcm $loop v(atest)]
    set wake [expr {[lindex [bench::edges $loop v(en) rise] 0] + 100e-6}]
    set code_of [list bench::sequencer_code [bench::restarts $loop] [bench::edges $loop v(test_step) rise]]
    set after [dict create]
    foreach item [bench::coded_periods [bench::tone_periods $loop] $code_of 0.4] {
        lassign $item code period
        if {[lindex $period 0] > $wake} { dict set after $code $period }
    }

    puts [format "%4s %10s %11s %11s %8s %11s %10s %9s" code ratio "declared mV" "DRV mV" "error %" "ELEC mV" "mean nA" loopback]
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set period [dict get $last $code]
        lassign $period rise fall next
        set declared [expr {1e3 * [dict get $ratios $code] * $span}]
        set drv_pp [expr {1e3 * [bench::pp $time $drv $period]}]
        set elec_pp [expr {1e3 * [bench::pp $time $elec $period]}]
        set mean_na [expr {1e9 * [wave::mean $time $current {*}[dict get $windows $code]]}]
        set loop_ratio [format %9s -]
        if {[dict exists $after $code]} {
            set loop_period [dict get $after $code]
            set loop_ratio [format %9.4f [expr {[bench::pp $loop_time $loop_atest $loop_period] / [bench::pp $loop_time $loop_drv $loop_period]}]]
        }
        puts [format "%4d %10.6f %11.4f %11.4f %8.3f %11.4f %10.2f %s" $code [dict get $ratios $code] \
            $declared $drv_pp [expr {100.0 * ($drv_pp / $declared - 1.0)}] $elec_pp $mean_na $loop_ratio]
        lappend rows "$code $declared $drv_pp $elec_pp"
    }

    # PLOT: waveforms over the sweep, and amplitude against code
    set folder [file dirname [file normalize $png_path]]
    set waves [file join $folder demo_waves.dat]
    set levels [file join $folder demo_levels.dat]
    set channel [open $waves w]
    set stride [expr {max(1, [llength $time] / 20000)}]
    for {set i 0} {$i < [llength $time]} {incr i $stride} {
        puts $channel "[expr {1e3 * [lindex $time $i]}] [expr {1e3 * [lindex $drv $i]}] [expr {1e3 * [lindex $elec $i]}]"
    }
    close $channel
    set channel [open $levels w]
    puts $channel [join $rows "\n"]
    close $channel
    set plot [open "|gnuplot" w]
    puts $plot [string map [list @PNG@ $png_path @WAVES@ $waves @LEVELS@ $levels] {
        set terminal pngcairo size 900,640 font ",10" noenhanced
        set output "@PNG@"
        set multiplot layout 2,1
        set title "Chain bench at tt, normal mode with E_low, ladder and follower extracted"
        set xlabel "time (ms)"
        set ylabel "against VCM (mV)"
        set key top right
        plot "@WAVES@" using 1:2 with lines lw 1 title "DRV", "" using 1:3 with lines lw 1 title "ELEC"
        set title "Peak-to-peak amplitude per code"
        set xlabel "ATT code"
        set ylabel "mV peak-to-peak"
        set logscale y
        set xrange [-0.5:15.5]
        plot "@LEVELS@" using 1:2 with lines dt 2 title "declared", "" using 1:3 with points pt 7 title "DRV", "" using 1:4 with points pt 6 title "ELEC"
        unset multiplot
    }]
    close $plot
    file delete $waves $levels
    puts "wrote $png_path"
}
