# usage: tclsh charge.tcl RAW
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv raw_path
    if {$raw_path eq ""} { error "usage: charge.tcl RAW" }
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set current [rawfile::vector $vectors i(vel)]

    set windows [bench::last_windows $vectors]
    set worst 0.0
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $windows $code]} { error "no whole period at code $code" }
        lassign [dict get $windows $code] start stop
        set mean_na [expr {1e9 * [wave::mean $time $current $start $stop]}]
        set worst [expr {max($worst, abs($mean_na))}]
        bench::figure [format code_%02d_mean_na $code] $mean_na
    }
    bench::figure worst_mean_na $worst
}
