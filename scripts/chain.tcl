# usage: tclsh chain.tcl NORMAL_RAW LOOPBACK_RAW [CODE_TABLE]
source [file join [file dirname [info script]] bench.tcl]

# Limits of the specification that the chain holds each code to
set amplitude_limit_pct 2.0
set current_limit_na 40.0
set loopback_limit_pct 3.0

# Periods this soon after EN rises are the startup row's
set wake_window 100e-6

# After the wake-up the sequencer restarts at code 0, and one TEST_STEP takes it to code 1
set codes_after_wake {0 1}

bench::main {
    lassign $argv normal_path loop_path table_path
    if {$loop_path eq ""} { error "usage: chain.tcl NORMAL_RAW LOOPBACK_RAW \[CODE_TABLE\]" }
    if {$table_path eq ""} { set table_path data/code_table.csv }
    set ratios [codes::read $table_path]
    set missed [dict create]

    # NORMAL MODE, ELECTRODE ATTACHED
    set vectors [rawfile::read $normal_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set current [rawfile::vector $vectors i(vel)]
    set span [bench::reference_span $vectors]
    # ATT steps within a tone period, so a code need only hold over both plateau windows
    set last [bench::last_att_periods $vectors 0.4]
    set windows [bench::last_windows $vectors]
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $last $code] || ![dict exists $windows $code]} {
            dict set missed $code "no period in normal mode"
            continue
        }
        set period [dict get $last $code]
        set error_pct [expr {100.0 * abs([bench::pp $time $drv $period] / ([dict get $ratios $code] * $span) - 1.0)}]
        set mean_na [expr {1e9 * [wave::mean $time $current {*}[dict get $windows $code]]}]
        bench::figure [format normal_%02d_error_pct $code] $error_pct
        bench::figure [format normal_%02d_mean_na $code] $mean_na
        if {$error_pct > $amplitude_limit_pct} { dict lappend missed $code amplitude }
        if {abs($mean_na) > $current_limit_na} { dict lappend missed $code "electrode current" }
    }

    # LOOPBACK, NO ELECTRODE, THROUGH A POWER-DOWN
    set vectors [rawfile::read $loop_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set atest [bench::against_vcm $vectors v(atest)]
    set span [bench::reference_span $vectors]
    set falls [bench::edges $vectors v(en) fall]
    set rises [bench::edges $vectors v(en) rise]
    if {[llength $falls] != 1 || [llength $rises] != 1 || [lindex $rises 0] < [lindex $falls 0]} {
        error "expected one EN pulse low in the loopback record"
    }
    set asleep [lindex $falls 0]
    set awake [expr {[lindex $rises 0] + $wake_window}]
    set code_of [list bench::sequencer_code [bench::restarts $vectors] [bench::edges $vectors v(test_step) rise]]

    set before {}
    set after [dict create]
    foreach item [bench::coded_periods [bench::tone_periods $vectors] $code_of 0.4] {
        lassign $item code period
        lassign $period rise fall next
        if {$next < $asleep} {
            set before $item
        } elseif {$rise > $awake} {
            dict set after $code $period
        }
    }
    # Code shown on DRV and the ATEST ratio error of one loopback period
    set reading {{period} {
        upvar 1 time time drv drv atest atest span span ratios ratios
        set drv_pp [bench::pp $time $drv $period]
        list [codes::nearest $ratios [expr {$drv_pp / $span}]] \
            [expr {100.0 * abs([bench::pp $time $atest $period] / $drv_pp / 0.5 - 1.0)}]
    }}
    if {$before eq ""} {
        dict lappend missed 6 "no period before power-down"
    } else {
        lassign $before code period
        lassign [apply $reading $period] seen ratio_error
        bench::figure code_before_powerdown $seen %d
        bench::figure before_powerdown_error_pct $ratio_error
        if {$seen != $code} { dict lappend missed $code "held code $seen before power-down" }
        if {$ratio_error > $loopback_limit_pct} { dict lappend missed $code "loopback ratio before power-down" }
    }
    foreach code $codes_after_wake {
        if {![dict exists $after $code]} { dict lappend missed $code "no loopback period after wake-up" }
    }
    dict for {code period} $after {
        lassign [apply $reading $period] seen ratio_error
        bench::figure [format loopback_%02d_code $code] $seen %d
        bench::figure [format loopback_%02d_error_pct $code] $ratio_error
        if {$seen != $code} { dict lappend missed $code "showed code $seen after wake-up" }
        if {$ratio_error > $loopback_limit_pct} { dict lappend missed $code "loopback ratio" }
    }

    dict for {code reasons} $missed {
        puts stderr "code $code missed: [join $reasons {, }]"
    }
    bench::figure codes_missed [dict size $missed] %d
}
