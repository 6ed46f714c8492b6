# usage: tclsh vcm_source.tcl RAW_500 RAW_0 RAW_FINE [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

# DRV against the VCM pin over the last whole TONE period of a record, and the reference span
proc last_pp {path} {
    set vectors [rawfile::read $path]
    set period [bench::last_tone_period $vectors $path]
    set pp [bench::pp [rawfile::vector $vectors time] [bench::against_vcm $vectors v(xdut.drv)] $period]
    return [list $pp [bench::reference_span $vectors]]
}

bench::main {
    lassign $argv path_500 path_0 path_fine table_path
    if {$path_fine eq ""} { error "usage: vcm_source.tcl RAW_500 RAW_0 RAW_FINE \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratio [dict get [codes::read $table_path] 15]
    lassign [last_pp $path_500] pp_500 span
    lassign [last_pp $path_0] pp_0
    lassign [last_pp $path_fine] pp_fine span_fine
    set error_pct [expr {100.0 * abs($pp_500 / ($ratio * $span) - 1.0)}]
    set error_fine_pct [expr {100.0 * abs($pp_fine / ($ratio * $span_fine) - 1.0)}]
    bench::figure pp_500_uv [expr {1e6 * $pp_500}]
    bench::figure pp_0_uv [expr {1e6 * $pp_0}]
    bench::figure difference_pct [expr {100.0 * abs($pp_500 / $pp_0 - 1.0)}]
    bench::figure error_pct $error_pct
    bench::figure error_fine_pct $error_fine_pct
    bench::figure reltol_shift_pct [expr {abs($error_fine_pct - $error_pct)}]
}
