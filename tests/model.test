package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc model_figures {args} {
    global root
    set output [exec tclsh [file join $root scripts model.tcl] {*}$args 2>@1]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc model_fails {args} {
    global root
    if {[catch {exec tclsh [file join $root scripts model.tcl] {*}$args} message]} {
        return [expr {[regexp {error: } $message] ? "failed" : "crashed: $message"}]
    }
    return "passed"
}

proc model_case {name} {
    global cases
    return [file join $cases $name]
}

customMatch within {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-3 * max(1e-3, abs($e))} { return 0 }
    }
    return 1
}}}

# ELECTRODE AMPLITUDE
test model-compare "each code's error and the worst magnitude, model low at code 5 and high at code 10" -body {
    set result [model_figures compare [model_case model_model.raw] [model_case model_transistor.raw]]
    list [dict get $result code_05_error_pct] [dict get $result code_10_error_pct] \
        [dict get $result electrode_pp_error_pct]
} -match within -result {-0.5 1 1}

test model-swing "ELEC is taken against VCM, from the last whole period of each code" -body {
    set result [model_figures compare [model_case model_model.raw] [model_case model_transistor.raw]]
    list [dict get $result code_00_transistor_pp_mv] [dict get $result code_15_transistor_pp_mv]
} -match within -result {30 0.06}

test model-double "code 15 at twice its swing is a 100 % error" -body {
    dict get [model_figures compare [model_case model_double.raw] [model_case model_transistor.raw]] \
        electrode_pp_error_pct
} -match within -result 100

test model-swapped "a model in antiphase is a 200 % error" -body {
    dict get [model_figures compare [model_case model_swapped.raw] [model_case model_transistor.raw]] \
        electrode_pp_error_pct
} -match within -result 200

test model-short "a record that ends before code 0 fails" -body {
    model_fails compare [model_case model_short.raw] [model_case model_transistor.raw]
} -result failed

test model-missing "a missing record fails" -body {
    model_fails compare [model_case model_model.raw] [model_case no_such_record.raw]
} -result failed

test model-garbled "a record cut short fails" -body {
    model_fails compare [model_case garbled.raw] [model_case model_transistor.raw]
} -result failed

# PARAMETERS
test model-parameters "R0, follower gain, pole, output resistance and offset from the block figures" -setup {
    set folder [makeDirectory model_card]
} -body {
    set result [model_figures params [model_case model_blocks.log] [file join $folder card.spice]]
    list [dict get $result param_r0] [dict get $result param_rbalance] [dict get $result param_a0] \
        [dict get $result param_fp] [dict get $result param_rout] [dict get $result param_vos]
} -cleanup {
    removeDirectory model_card
} -match within -result {1.2475e6 1.25e6 1998 1001.001 110000 2e-4}

test model-card "the card carries every ratio for the model" -setup {
    set folder [makeDirectory model_card]
} -body {
    set card [file join $folder card.spice]
    model_figures params [model_case model_blocks.log] $card
    set channel [open $card r]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\+ ratio_\d\d=} $text] [regexp -line {^\+ ratio_15=0\.002$} $text]
} -cleanup {
    removeDirectory model_card
} -result {16 1}

test model-parameters-garbled "a failed measure's empty value fails" -body {
    model_fails params [model_case model_blocks_garbled.log] [file join [temporaryDirectory] card.spice]
} -result failed

test model-parameters-missing "a log without the output impedance fails" -body {
    model_fails params [model_case model_blocks_missing.log] [file join [temporaryDirectory] card.spice]
} -result failed

test model-cases-current "the committed records are what their generator writes" -setup {
    set folder [makeDirectory model_regenerated]
} -body {
    exec tclsh [file join $cases model_generate.tcl] $folder
    set stale {}
    foreach path [glob -directory $folder *.raw] {
        set fresh [open $path r]
        set committed [open [file join $cases [file tail $path]] r]
        if {[read $fresh] ne [read $committed]} { lappend stale [file tail $path] }
        close $fresh
        close $committed
    }
    set stale
} -cleanup {
    removeDirectory model_regenerated
} -result {}
