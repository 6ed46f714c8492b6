# Declared ratios of the 16 codes, from data/code_table.csv

namespace eval codes {}

proc codes::read {path} {
    if {![file readable $path]} {
        error "code table $path: not readable"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    set ratios [dict create]
    foreach line $lines {
        if {[string match "#*" $line] || [string match "code,*" $line]} { continue }
        lassign [split $line ,] code ratio
        if {![string is integer -strict $code] || ![string is double -strict $ratio] || $ratio <= 0} {
            error "code table $path: bad line '$line'"
        }
        dict set ratios $code $ratio
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $ratios $code]} {
            error "code table $path: code $code missing"
        }
    }
    return $ratios
}

# Nearest declared code to a measured ratio, on a log scale
proc codes::nearest {ratios ratio} {
    if {$ratio <= 0} { return -1 }
    set best -1
    set best_distance Inf
    dict for {code declared} $ratios {
        set distance [expr {abs(log($ratio / $declared))}]
        if {$distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Signed error in percent of each code's measured ratio against its declared one, as a dict
proc codes::errors_pct {measured declared} {
    set errors [dict create]
    dict for {code ratio} $declared {
        dict set errors $code [expr {100.0 * ([dict get $measured $code] / $ratio - 1.0)}]
    }
    return $errors
}

# Ratios of the 16 codes as the ladder bench prints them in its log (lines "ratio_NN = value"),
# from operating points that all converged
proc codes::read_log {path} {
    if {![file readable $path]} {
        error "ladder log $path: not readable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    # ngspice falls back to a transient operating point when gmin and source stepping fail, and
    # that one can stop short of the DC solution: a ratio read from it means nothing
    if {[string first "Transient op started" $text] >= 0} {
        error "ladder log $path: an operating point fell back to the transient operating point"
    }
    set ratios [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*ratio_(\d\d)\s*=\s*(\S*)\s*$} $line -> code value]} { continue }
        scan $code %d code
        if {[dict exists $ratios $code]} {
            error "ladder log $path: code $code appears twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value] || $value <= 0.0} {
            error "ladder log $path: code $code has an unreadable ratio '$value'"
        }
        dict set ratios $code $value
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $ratios $code]} {
            error "ladder log $path: code $code missing"
        }
    }
    return $ratios
}
