# Spread of each code's ratio over mismatch samples of the ladder bench: the mean error against
# the declared value, its standard deviation, and the 3-sigma error |mean| + 3 sigma
# usage: tclsh ratio_sigma.tcl LADDER_LOG LADDER_LOG [...]  (one log per sample)
source [file join [file dirname [info script]] bench.tcl]

bench::main {
    set table_path data/code_table.csv
    if {[lindex $argv 0] eq "-table"} {
        set table_path [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} { error "usage: ratio_sigma.tcl ?-table CSV? LOG LOG \[...\]" }
    set declared [codes::read $table_path]
    set errors [dict create]
    foreach log_path $argv {
        dict for {code error_pct} [codes::errors_pct [codes::read_log $log_path] $declared] {
            dict lappend errors $code $error_pct
        }
    }
    set count [llength $argv]
    set worst 0.0
    set worst_code 0
    for {set code 0} {$code < 16} {incr code} {
        set values [dict get $errors $code]
        set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
        set squares 0.0
        foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
        set sigma [expr {sqrt($squares / ($count - 1))}]
        set three_sigma [expr {abs($mean) + 3.0 * $sigma}]
        if {$three_sigma > $worst} {
            set worst $three_sigma
            set worst_code $code
        }
        bench::figure [format code_%02d_mean_pct $code] $mean
        bench::figure [format code_%02d_sigma_pct $code] $sigma
        bench::figure [format code_%02d_3sigma_pct $code] $three_sigma
    }
    bench::figure samples $count %d
    bench::figure worst_3sigma_pct $worst
    bench::figure worst_3sigma_code $worst_code %d
}
