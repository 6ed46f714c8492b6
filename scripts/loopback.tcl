# usage: tclsh loopback.tcl RAW [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv raw_path table_path
    if {$raw_path eq ""} { error "usage: loopback.tcl RAW \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratios [codes::read $table_path]
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set atest [bench::against_vcm $vectors v(atest)]
    set span [bench::reference_span $vectors]

    set code_of [list bench::sequencer_code [bench::restarts $vectors] [bench::edges $vectors v(test_step) rise]]
    set last [bench::last_of_each [bench::coded_periods [bench::tone_periods $vectors] $code_of 0.4]]
    set worst 0.0
    set wrong 0
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $last $code]} { error "no whole period at code $code" }
        set period [dict get $last $code]
        set drv_pp [bench::pp $time $drv $period]
        set ratio [expr {[bench::pp $time $atest $period] / $drv_pp}]
        set error_pct [expr {100.0 * abs($ratio / 0.5 - 1.0)}]
        set worst [expr {max($worst, $error_pct)}]
        if {[codes::nearest $ratios [expr {$drv_pp / $span}]] != $code} { incr wrong }
        bench::figure [format code_%02d_ratio $code] $ratio
    }
    bench::figure wrong_codes $wrong %d
    bench::figure worst_ratio_error_pct $worst
}
