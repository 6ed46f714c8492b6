# ASCII raw files written by ngspice (`set filetype=ascii`, real data only)

namespace eval rawfile {
    namespace export read
}

# Returns a dict from lower-case vector name to its list of values.
proc rawfile::read {path} {
    if {![file readable $path]} {
        error "raw file $path: not readable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set header_end [string first "\nValues:\n" $text]
    if {$header_end < 0} {
        error "raw file $path: no Values section"
    }
    set names {}
    set count -1
    set points -1
    set in_variables 0
    foreach line [split [string range $text 0 $header_end] "\n"] {
        if {$in_variables} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 2 && [string is integer -strict [lindex $fields 0]]} {
                lappend names [string tolower [lindex $fields 1]]
            }
            continue
        }
        switch -glob -- $line {
            "Flags:*" {
                if {[string match *complex* $line]} {
                    error "raw file $path: complex data is not read here"
                }
            }
            "No. Variables:*" { set count [string trim [string range $line 14 end]] }
            "No. Points:*"    { set points [string trim [string range $line 11 end]] }
            "Variables:*"     { set in_variables 1 }
        }
    }
    if {![string is integer -strict $count] || ![string is integer -strict $points]} {
        error "raw file $path: header without variable or point count"
    }
    if {[llength $names] != $count || $count < 2} {
        error "raw file $path: [llength $names] variables listed, header says $count"
    }

    # Each point is its index followed by one value per variable
    set values [regexp -all -inline {\S+} [string range $text [expr {$header_end + 9}] end]]
    set stride [expr {$count + 1}]
    if {[llength $values] != $points * $stride} {
        error "raw file $path: [llength $values] numbers for $points points of $count variables"
    }
    set vectors [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set vector {}
        for {set index [expr {$column + 1}]} {$index < [llength $values]} {incr index $stride} {
            set value [lindex $values $index]
            if {![string is double -strict $value]} {
                error "raw file $path: '$value' is not a number"
            }
            lappend vector $value
        }
        dict set vectors [lindex $names $column] $vector
    }
    return $vectors
}

# One vector by name, or an error naming what the file holds.
proc rawfile::vector {vectors name} {
    set key [string tolower $name]
    if {![dict exists $vectors $key]} {
        error "no vector '$name' (have: [join [dict keys $vectors] {, }])"
    }
    return [dict get $vectors $key]
}
