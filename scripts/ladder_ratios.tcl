# Worst ratio error of the drawn ladder's 16 codes against the declared table
# usage: tclsh ladder_ratios.tcl LADDER_RATIOS_LOG [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv log_path table_path
    if {$log_path eq ""} { error "usage: ladder_ratios.tcl LADDER_RATIOS_LOG \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set measured [codes::read_log $log_path]
    set errors [codes::errors_pct $measured [codes::read $table_path]]
    set worst 0.0
    for {set code 0} {$code < 16} {incr code} {
        set error_pct [dict get $errors $code]
        set worst [expr {max($worst, abs($error_pct))}]
        bench::figure [format error_%02d_pct $code] $error_pct
    }
    bench::figure worst_error_pct $worst
}
