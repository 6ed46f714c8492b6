# Worst ratio error of the drawn ladder's 16 codes against the declared table
# usage: tclsh ladder_ratios.tcl LADDER_RATIOS_LOG [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv log_path table_path
    if {$log_path eq ""} { error "usage: ladder_ratios.tcl LADDER_RATIOS_LOG \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set errors [codes::errors_pct [codes::read_log $log_path] [codes::read $table_path]]
    bench::ratio_errors $errors error_%02d_pct worst_error_pct
}
