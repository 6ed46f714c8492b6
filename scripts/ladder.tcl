# Each code's ratio from the ladder bench's operating points against its declared value
# usage: tclsh ladder.tcl LADDER_LOG [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    lassign $argv log_path table_path
    if {$log_path eq ""} { error "usage: ladder.tcl LADDER_LOG \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set errors [codes::errors_pct [codes::read_log $log_path] [codes::read $table_path]]
    # signed, so a mismatch run can tell a shift from a spread
    bench::ratio_errors $errors ratio_error_%02d_pct worst_ratio_error_pct
}
