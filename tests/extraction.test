package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set table [file join $cases code_table.csv]
source [file join $cases answers.tcl]
source [file join $root scripts codes.tcl]

# Runs a post script and returns its figures as a dict
proc figures {script args} {
    global root
    set output [exec tclsh [file join $root scripts $script.tcl] {*}$args 2>@1]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc case {name} {
    global cases
    return [file join $cases $name.raw]
}

# Fails with the script's own message
proc fails {script args} {
    global root
    if {[catch {exec tclsh [file join $root scripts $script.tcl] {*}$args} message]} {
        return [expr {[regexp {error: |code_table: } $message] ? "failed" : "crashed: $message"}]
    }
    return "passed"
}

# Files of a fresh folder that differ from their committed copies
proc stale_files {fresh_folder committed_folder pattern} {
    set stale {}
    foreach path [glob -directory $fresh_folder $pattern] {
        set fresh [open $path r]
        set committed [open [file join $committed_folder [file tail $path]] r]
        if {[read $fresh] ne [read $committed]} { lappend stale [file tail $path] }
        close $fresh
        close $committed
    }
    return $stale
}

# Lists of numbers, each within the six significant digits that the scripts print
customMatch near2 {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-5 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}}}
customMatch near {apply {{expected actual} { expr {abs($actual - $expected) <= 1e-6 * max(1.0, abs($expected))} }}}

# AMPLITUDE
test amplitude-early "worst amplitude error early in the sweep" -body {
    dict get [figures amplitude [case normal_early] $table] worst_error_pct
} -match near -result $answers::worst_error_early

test amplitude-late "worst amplitude error late in the sweep" -body {
    dict get [figures amplitude [case normal_late] $table] worst_error_pct
} -match near -result $answers::worst_error_late

test amplitude-finest "code 15 is taken against VCM, whose ripple is 20 % of its swing" -body {
    dict get [figures amplitude [case normal_early] $table] code_15_pp_mv
} -match near -result [expr {150.0 / 500.0}]

test amplitude-swapped "an output in antiphase with TONE is an error of about 200 %" -body {
    expr {[dict get [figures amplitude [case normal_swapped] $table] worst_error_pct] > 190}
} -result 1

test amplitude-missing "a missing raw file fails" -body {
    fails amplitude [case no_such_record] $table
} -result failed

test amplitude-garbled "a raw file cut short fails" -body {
    fails amplitude [case garbled] $table
} -result failed

test amplitude-table "a missing code table fails" -body {
    fails amplitude [case normal_early] [file join $cases no_such_table.csv]
} -result failed

# CHARGE
test charge-early "worst mean current is a magnitude, worst early and negative" -body {
    dict get [figures charge [case normal_early]] worst_mean_na
} -match near -result $answers::worst_mean_early

test charge-late "worst mean current late in the sweep" -body {
    dict get [figures charge [case normal_late]] worst_mean_na
} -match near -result $answers::worst_mean_late

test charge-sign "the mean keeps its sign per code" -body {
    dict get [figures charge [case normal_early]] code_09_mean_na
} -match near -result -25

test charge-small "a small mean beside a slow edge keeps its value" -body {
    dict get [figures charge [case normal_early]] code_01_mean_na
} -match near -result 1

test charge-garbled "a raw file cut short fails" -body {
    fails charge [case garbled]
} -result failed

test charge-falling "codes stepped down within a period, each over the period that ends at its last ATT edge" -body {
    set result [figures charge [case normal_falling]]
    list [dict get $result worst_mean_na] [dict get $result code_09_mean_na] [dict get $result code_15_mean_na] \
        [dict get $result code_03_mean_na]
} -match near2 -result [list $answers::worst_mean_early -25 1 12]

test charge-falling-last "the last code is measured over the end of the record" -body {
    dict get [figures charge [case normal_falling_bad]] code_00_mean_na
} -match near -result 0

test charge-short "a record whose first code ends within one period fails" -body {
    fails charge [case normal_single]
} -result failed

# SETTLING
test settling-rise "rising edge settles 0.99 of its ramp after the delay" -body {
    dict get [figures settling [case normal_early]] normal_early_code_01_rise_us
} -match near -result $answers::settle_rise_01_early_us

test settling-fall "falling edge is timed from the falling TONE edge" -body {
    dict get [figures settling [case normal_early]] normal_early_code_10_fall_us
} -match near -result $answers::settle_fall_10_early_us

test settling-plain "an ordinary edge" -body {
    dict get [figures settling [case normal_early]] normal_early_code_05_rise_us
} -match near -result $answers::settle_plain_us

test settling-order-1 "worst over two records, worst in the second" -body {
    dict get [figures settling [case normal_early] [case normal_late]] worst_settle_us
} -match near -result $answers::settle_fall_14_late_us

test settling-order-2 "worst over two records, worst in the first" -body {
    dict get [figures settling [case normal_late] [case normal_early]] worst_settle_us
} -match near -result $answers::settle_fall_14_late_us

test settling-single "one period per code, with ATT stepping in the middle of the low half" -body {
    set result [figures settling [case normal_single]]
    list [dict get $result normal_single_code_01_rise_us] [dict get $result normal_single_code_14_fall_us] \
        [dict get $result normal_single_code_05_rise_us] [dict get $result worst_settle_us]
} -match near2 -result [list 3.27 $answers::settle_fall_14_late_us $answers::settle_plain_us $answers::settle_fall_14_late_us]

test settling-garbled "a raw file cut short fails" -body {
    fails settling [case normal_early] [case garbled]
} -result failed

# SUPPLY, CODE 15 WITH CLK RUNNING
test supply-code-15 "the error at code 15 is the last period's magnitude" -body {
    set result [figures supply [case supply] $table]
    list [dict get $result clock_code15_error_pct] [dict get $result clock_code15_first_error_pct]
} -match near2 -result [list [expr {abs($answers::clock_error)}] $answers::clock_first_error]

test supply-code-15-bad "a large error in the last period is reported" -body {
    dict get [figures supply [case supply_bad] $table] clock_code15_error_pct
} -match near -result $answers::clock_error_bad

test supply-no-code-15 "a record with code 15 held for less than two periods fails" -body {
    fails supply [case normal_single] $table
} -result failed

test supply-garbled "a raw file cut short fails" -body {
    fails supply [case garbled] $table
} -result failed

# VCM SOURCE
test vcm-source-same "two records with equal code-15 swings differ by nothing" -body {
    set result [figures vcm_source [case normal_early] [case normal_late] [case normal_early] $table]
    list [expr {abs([dict get $result pp_0_uv] - 300.0) < 1e-6}] [dict get $result difference_pct]
} -result {1 0}

test vcm-source-tolerance "a record in antiphase at the tighter tolerance shifts the error by 200 points" -body {
    set result [figures vcm_source [case normal_early] [case normal_late] [case normal_swapped] $table]
    list [expr {abs([dict get $result error_pct]) < 1e-6}] [expr {abs([dict get $result reltol_shift_pct] - 200.0) < 1e-6}]
} -result {1 1}

test vcm-source-missing "a missing record fails" -body {
    fails vcm_source [case normal_early] [case normal_late] [case no_such_record] $table
} -result failed

test vcm-loopback-code-15 "ATEST over DRV at code 15, 0.1 % over one half" -body {
    set result [figures vcm_loopback [case loop_early] [case loop_late] [case loop_early]]
    list [expr {abs([dict get $result drv_500_uv] - 300.0) < 1e-6}] \
        [expr {abs([dict get $result ratio_500] - 0.5005) < 1e-9}] [dict get $result ratio_difference_pct]
} -result {1 1 0}

test vcm-loopback-missing "a missing record fails" -body {
    fails vcm_loopback [case loop_early] [case loop_late] [case no_such_record]
} -result failed

test vcm-loopback-garbled "a raw file cut short fails" -body {
    fails vcm_loopback [case loop_early] [case garbled] [case loop_early]
} -result failed

# STARTUP
test startup-wake "wake-up time from EN to the 1 % band" -body {
    dict get [figures startup [case startup]] wake_us
} -match near -result $answers::wake_us

test startup-no-enable "a record without an EN edge fails" -body {
    fails startup [case normal_early]
} -result failed

# LOOPBACK
test loopback-early "worst loopback ratio error early" -body {
    dict get [figures loopback [case loop_early] $table] worst_ratio_error_pct
} -match near -result $answers::worst_loop_early

test loopback-late "worst loopback ratio error late, below nominal" -body {
    dict get [figures loopback [case loop_late] $table] worst_ratio_error_pct
} -match near -result $answers::worst_loop_late

test loopback-codes "codes follow the TEST_STEP count" -body {
    dict get [figures loopback [case loop_early] $table] wrong_codes
} -result 0

test loopback-skewed "a sequencer one code ahead shows every code wrong" -body {
    dict get [figures loopback [case loop_skewed] $table] wrong_codes
} -result 16

test loopback-garbled "a raw file cut short fails" -body {
    fails loopback [case garbled] $table
} -result failed

# CHAIN
test chain-clean "no code missed" -body {
    dict get [figures chain [case normal_early] [case chain_loop] $table] codes_missed
} -result 0

test chain-misses "one amplitude and one electrode-current miss" -body {
    dict get [figures chain [case normal_bad] [case chain_loop] $table] codes_missed
} -result 2

test chain-held "the code before power-down is read" -body {
    dict get [figures chain [case normal_early] [case chain_loop] $table] code_before_powerdown
} -result 6

test chain-ahead "a sequencer one code ahead misses code 6 before power-down and both codes after it" -body {
    dict get [figures chain [case normal_early] [case chain_loop_ahead] $table] codes_missed
} -result 3

test chain-short "a record that ends before code 1 after wake-up misses it" -body {
    dict get [figures chain [case normal_early] [case chain_loop_short] $table] codes_missed
} -result 1

test chain-falling "no code missed with codes stepped down within a period" -body {
    set result [figures chain [case normal_falling] [case chain_loop] $table]
    list [dict get $result codes_missed] [dict get $result normal_09_mean_na] [dict get $result normal_02_error_pct]
} -match near2 -result {0 -25 1.5}

test chain-falling-misses "one amplitude and one electrode-current miss with codes stepped down" -body {
    dict get [figures chain [case normal_falling_bad] [case chain_loop] $table] codes_missed
} -result 2

test chain-no-sleep "a loopback record without the EN pulse fails" -body {
    fails chain [case normal_early] [case loop_early] $table
} -result failed

# CODE TABLE
test code-table-values "the table holds each logged ratio and its attenuation" -setup {
    set folder [makeDirectory table]
} -body {
    exec tclsh [file join $root scripts code_table.tcl] [file join $cases ladder_op.log] [file join $folder codes.csv]
    set ratios [codes::read [file join $folder codes.csv]]
    list [expr {abs([dict get $ratios 15] * 500.0 - 1.0) < 1e-5}] [expr {abs([dict get $ratios 0] - 1.0) < 1e-9}]
} -cleanup {
    removeDirectory table
} -result {1 1}

test code-table-missing "a log without code 7 fails" -body {
    fails code_table [file join $cases ladder_op_missing.log] [file join [temporaryDirectory] codes.csv]
} -result failed

test code-table-garbled "a garbled ratio fails" -body {
    fails code_table [file join $cases ladder_op_garbled.log] [file join [temporaryDirectory] codes.csv]
} -result failed

test code-table-no-log "a missing log fails" -body {
    fails code_table [file join $cases no_such.log] [file join [temporaryDirectory] codes.csv]
} -result failed

# LADDER RATIOS
proc ladder_case {name} {
    global cases
    return [file join $cases $name.log]
}

test ladder-low "worst ratio error is a magnitude, worst low and first" -body {
    set result [figures ladder [ladder_case ladder_low] $table]
    list [dict get $result worst_ratio_error_pct] [dict get $result ratio_error_03_pct]
} -match near2 -result [list $answers::worst_ladder_low -0.5]

test ladder-high "worst ratio error high and later in the table" -body {
    dict get [figures ladder [ladder_case ladder_high] $table] worst_ratio_error_pct
} -match near -result $answers::worst_ladder_high

test ladder-missing "a log without code 7 fails" -body {
    fails ladder [ladder_case ladder_op_missing] $table
} -result failed

test ladder-garbled "a garbled ratio fails" -body {
    fails ladder [ladder_case ladder_op_garbled] $table
} -result failed

test ladder-transient-op "a log whose operating point fell back to the transient operating point fails" -body {
    fails ladder [ladder_case ladder_op_transient] $table
} -result failed

test ladder-no-log "a missing log fails" -body {
    fails ladder [ladder_case no_such] $table
} -result failed

# RATIO SPREAD OVER MISMATCH SAMPLES
test ratio-sigma-values "mean, sigma and 3-sigma error of one code over three samples" -body {
    set result [figures ratio_sigma -table $table \
        [ladder_case ladder_sample_1] [ladder_case ladder_sample_2] [ladder_case ladder_sample_3]]
    list [dict get $result code_05_sigma_pct] [dict get $result code_05_3sigma_pct] \
        [dict get $result code_11_3sigma_pct] [dict get $result worst_3sigma_pct] \
        [dict get $result worst_3sigma_code]
} -match near2 -result [list $answers::sigma_code_5 $answers::three_sigma_code_5 \
    $answers::three_sigma_code_11 $answers::three_sigma_code_5 5]

test ratio-sigma-later "the worst code late in the table" -body {
    set result [figures ratio_sigma -table $table [ladder_case ladder_low] [ladder_case ladder_high]]
    list [dict get $result worst_3sigma_pct] [dict get $result worst_3sigma_code]
} -match near2 -result [list $answers::three_sigma_pair 12]

test ratio-sigma-one "one sample gives no spread and fails" -body {
    fails ratio_sigma -table $table [ladder_case ladder_sample_1]
} -result failed

test ratio-sigma-garbled "a garbled sample fails" -body {
    fails ratio_sigma -table $table [ladder_case ladder_sample_1] [ladder_case ladder_op_garbled]
} -result failed

# DEMO
test demo-table "the demo prints one row per code and writes its plot" -setup {
    set folder [makeDirectory demo]
} -body {
    set png [file join $folder chain.png]
    set output [exec tclsh [file join $root scripts demo.tcl] [case normal_early] [case chain_loop] $png $table]
    set rows [regexp -all -line {^ +\d+ +\d\.\d+ } $output]
    list $rows [file exists $png] [expr {[file size $png] > 1000}]
} -cleanup {
    removeDirectory demo
} -result {16 1 1}

# GENERATED CASES
test cases-current "the committed cases are what the generator writes" -setup {
    set folder [makeDirectory regenerated]
} -body {
    exec tclsh [file join $cases generate.tcl] $folder
    stale_files $folder $cases *
} -cleanup {
    removeDirectory regenerated
} -result {}

test stimulus-current "the committed pin includes are what their generator writes" -setup {
    set folder [makeDirectory stimulus]
} -body {
    exec tclsh [file join $root benches stimulus.tcl] $folder
    stale_files $folder [file join $root benches pins] *.spice
} -cleanup {
    removeDirectory stimulus
} -result {}

# DATASHEET
test datasheet-codes "the datasheet's code table is the declared one" -body {
    set channel [open [file join $root doc datasheet.md] r]
    set text [read $channel]
    close $channel
    set declared [codes::read [file join $root data code_table.csv]]
    set differ {}
    foreach line [split $text "\n"] {
        if {[regexp {^\| (\d+) \| ([0-9.e-]+) \|} $line -> code ratio]} {
            if {$ratio != [dict get $declared $code]} { lappend differ $code }
            dict unset declared $code
        }
    }
    list $differ [dict keys $declared]
} -result {{} {}}
