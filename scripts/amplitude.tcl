# usage: tclsh amplitude.tcl RAW [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv raw_path table_path
    if {$raw_path eq ""} { error "usage: amplitude.tcl RAW \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratios [codes::read $table_path]
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set span [bench::reference_span $vectors]

    set last [bench::last_att_periods $vectors]
    set worst 0.0
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $last $code]} { error "no whole period at code $code" }
        set pp [bench::pp $time $drv [dict get $last $code]]
        set nominal [expr {[dict get $ratios $code] * $span}]
        set error_pct [expr {100.0 * abs($pp / $nominal - 1.0)}]
        set worst [expr {max($worst, $error_pct)}]
        bench::figure [format code_%02d_pp_mv $code] [expr {1e3 * $pp}]
        bench::figure [format code_%02d_error_pct $code] $error_pct
    }
    bench::figure worst_error_pct $worst
}
