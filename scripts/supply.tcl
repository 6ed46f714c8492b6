# usage: tclsh supply.tcl RAW [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

# Code held with CLK running ahead of the supply average
set clock_code 15

bench::main {
    lassign $argv raw_path table_path
    if {$raw_path eq ""} { error "usage: supply.tcl RAW \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratios [codes::read $table_path]
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set nominal [expr {[dict get $ratios $clock_code] * [bench::reference_span $vectors]}]

    set periods {}
    foreach item [bench::coded_periods [bench::tone_periods $vectors] [list bench::att_code $vectors]] {
        lassign $item code period
        if {$code == $clock_code} { lappend periods $period }
    }
    if {[llength $periods] < 2} { error "[llength $periods] whole periods at code $clock_code, two expected" }

    # The first period follows the start of the record, and the figure is the last one's
    set errors {}
    foreach period [lrange $periods end-1 end] {
        set pp [bench::pp $time $drv $period]
        lappend errors [expr {100.0 * abs($pp / $nominal - 1.0)}]
    }
    bench::figure clock_code15_pp_uv [expr {1e6 * $pp}]
    bench::figure clock_code15_first_error_pct [lindex $errors 0]
    bench::figure clock_code15_error_pct [lindex $errors 1]
}
