# usage: tclsh scripts/plots.tcl [RUN_FOLDER] [DOC_FOLDER]
source [file join [file dirname [info script]] bench.tcl]

set corners {tt slow_cold fast_hot}
set loads {elow E_low ehigh E_high loopback loopback}

proc run_file {folder bench corner name} {
    set path [file join $folder $bench $corner $name]
    if {![file readable $path]} { error "$path: not readable" }
    return $path
}

# Inline data block for gnuplot
proc block {name rows} {
    return "\$$name << EOD\n[join $rows "\n"]\nEOD\n"
}

proc plot {png script} {
    file delete $png
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel "set terminal pngcairo size 640,400 font \",9\" noenhanced"
    puts $channel "set output \"$png\""
    puts $channel $script
    close $channel
    if {[file size $png] > 60000} { error "$png: [file size $png] bytes, over 60 kB" }
    puts "wrote $png"
}

proc period_of {last code path} {
    if {![dict exists $last $code]} { error "$path: no whole period at code $code" }
    return [dict get $last $code]
}

bench::main {
    lassign $argv run_folder doc_folder
    if {$run_folder eq ""} { set run_folder build/signoff/gause/spec }
    if {$doc_folder eq ""} { set doc_folder doc }
    set ratios [codes::read data/code_table.csv]

    # LEVELS: chain bench, normal mode with E_low, at tt
    set path [run_file $run_folder chain tt chain_normal.raw]
    set vectors [rawfile::read $path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set elec [bench::against_vcm $vectors v(elec)]
    set span [bench::reference_span $vectors]
    # ATT steps within a tone period, so a code need only hold over both plateau windows
    set last [bench::last_att_periods $vectors 0.4]
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set period [period_of $last $code $path]
        lappend rows [format "%d %.6g %.6g %.6g" $code [expr {1e3 * [dict get $ratios $code] * $span}] \
            [expr {1e3 * [bench::pp $time $drv $period]}] [expr {1e3 * [bench::pp $time $elec $period]}]]
    }
    plot [file join $doc_folder gause_levels.png] "[block levels $rows]
        set title \"DRV and ELEC peak-to-peak, normal mode with E_low, tt\"
        set xlabel \"ATT code\"
        set ylabel \"mV peak-to-peak\"
        set logscale y
        set format y \"%g\"
        set xrange \[-0.5:15.5\]
        set xtics 1
        set grid
        set key top right
        plot \$levels using 1:2 with lines dt 2 lc rgb \"gray40\" title \"declared\", \
            \$levels using 1:3 with points pt 7 ps 0.9 title \"DRV\", \
            \$levels using 1:4 with points pt 6 ps 1.3 title \"ELEC\""

    # AMPLITUDE ERROR: amplitude bench, signed, at each corner
    set rows {}
    foreach corner $corners {
        set path [run_file $run_folder amplitude $corner amplitude.raw]
        set vectors [rawfile::read $path]
        set time [rawfile::vector $vectors time]
        set drv [bench::against_vcm $vectors v(xdut.drv)]
        set span [bench::reference_span $vectors]
        set last [bench::last_att_periods $vectors]
        for {set code 0} {$code < 16} {incr code} {
            set pp [bench::pp $time $drv [period_of $last $code $path]]
            dict lappend errors $code [format %.6g [expr {100.0 * ($pp / ([dict get $ratios $code] * $span) - 1.0)}]]
        }
    }
    for {set code 0} {$code < 16} {incr code} {
        lappend rows "$code [join [dict get $errors $code]]"
    }
    plot [file join $doc_folder gause_amplitude_error.png] "[block errors $rows]
        set title \"DRV peak-to-peak error against the declared ratio, amplitude bench\"
        set xlabel \"ATT code\"
        set ylabel \"error (%)\"
        set xrange \[-0.5:15.5\]
        set yrange \[-2.5:2.5\]
        set xtics 1
        set grid
        set key at 15.3,-0.7 right top
        set arrow from -0.5,2 to 15.5,2 nohead dt 2 lc rgb \"red\"
        set arrow from -0.5,-2 to 15.5,-2 nohead dt 2 lc rgb \"red\"
        plot \$errors using 1:2 with linespoints pt 7 title \"tt\", \
            \$errors using 1:3 with linespoints pt 5 title \"slow_cold\", \
            \$errors using 1:4 with linespoints pt 9 title \"fast_hot\""

    # LOOPBACK RATIO: ATEST over DRV from the loopback bench's post script
    set rows {}
    for {set code 0} {$code < 16} {incr code} { set row($code) $code }
    foreach corner $corners {
        set path [run_file $run_folder loopback $corner post.log]
        set figures [bench::log_figures $path]
        for {set code 0} {$code < 16} {incr code} {
            set name [format code_%02d_ratio $code]
            if {![dict exists $figures $name]} { error "$path: no $name" }
            append row($code) " [dict get $figures $name]"
        }
    }
    for {set code 0} {$code < 16} {incr code} { lappend rows $row($code) }
    plot [file join $doc_folder gause_loopback.png] "[block ratios $rows]
        set title \"Loopback, ATEST over DRV with the tester load\"
        set xlabel \"ATT code\"
        set ylabel \"ATEST / DRV\"
        set xrange \[-0.5:15.5\]
        set xtics 1
        set format y \"%.5f\"
        set grid
        set key center right
        plot \$ratios using 1:2 with linespoints pt 7 title \"tt\", \
            \$ratios using 1:3 with linespoints pt 5 title \"slow_cold\", \
            \$ratios using 1:4 with linespoints pt 9 title \"fast_hot\""

    # LOOP GAIN: stability bench at tt, TONE low, codes 0 and 15
    set blocks ""
    set curves {}
    set colour 1
    foreach {load label} $loads {
        foreach code {00 15} dash {1 2} {
            set path [run_file $run_folder stability tt stability_${load}_tone0_code$code.dat]
            set channel [open $path r]
            set rows {}
            foreach line [lrange [split [string trim [read $channel]] "\n"] 1 end] {
                lassign $line frequency magnitude phase
                # cph can leave the low-frequency phase a whole turn off, as in the bench
                set phase [expr {$phase - 360.0 * floor(($phase + 300.0) / 360.0)}]
                lappend rows "$frequency $magnitude $phase"
            }
            close $channel
            append blocks [block ${load}_$code $rows]
            lappend curves [list \$${load}_$code $colour $dash "$label, code [scan $code %d]"]
        }
        incr colour
    }
    set gain_plot {}
    set phase_plot {}
    foreach curve $curves {
        lassign $curve data colour dash title
        lappend gain_plot "$data using 1:2 with lines lc $colour dt $dash title \"$title\""
        lappend phase_plot "$data using 1:3 with lines lc $colour dt $dash notitle"
    }
    plot [file join $doc_folder gause_loop_gain.png] "$blocks
        set multiplot layout 2,1 title \"Follower loop gain, stability bench at tt, TONE low\"
        set logscale x
        set format x \"%.0e\"
        set xrange \[1:1e8\]
        set grid
        set lmargin 10
        set ylabel \"gain (dB)\"
        set key bottom left
        unset xlabel
        plot [join $gain_plot {, }]
        set ylabel \"phase (deg)\"
        set xlabel \"frequency (Hz)\"
        set ytics 45
        set yrange \[-225:0\]
        plot [join $phase_plot {, }]
        unset multiplot"
}
