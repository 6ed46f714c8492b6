# usage: tclsh layout/ladder_plan.tcl (prints each branch's centroid; Magic sources it to draw)

namespace eval plan {
    variable rows 7
    variable columns 35
    variable middle_row 3
    variable middle_column 17

    # Strings of each branch in the order they are laid, and the net at each end
    variable branches {
        R2_1  {40}               b1  VCM
        R0    {21}               TOP rtap
        R2_2  {27}               b2  VCM
        R2_3  {18}               b3  VCM
        R2_5  {15 16}            b5  VCM
        R2_4  {12}               b4  VCM
        R2_7  {7 7}              b7  VCM
        R2_10 {5 5 4 5 5}        b10 VCM
        R2_6  {5}                b6  VCM
        R2_8  {4 5}              b8  VCM
        R2_9  {3 3}              b9  VCM
        R2_11 {2 2 2}            b11 VCM
        R2_12 {2 2 2 2 3}        b12 VCM
        R2_13 {1 2 1 1}          b13 VCM
        R2_14 {1 1 2 1 1 1}      b14 VCM
        R2_15 {1 1 1 1 1 1 1 1}  b15 VCM
    }

    # Middle-row cells for the odd unit of each odd branch, nearest first; the centre cell is left spare
    variable odd_cells {{3 16} {3 18} {3 15} {3 19} {3 14} {3 20} {3 13} {3 21}}
    variable spare_cell {3 17}
}

proc plan::flip {edge} {
    return [expr {$edge eq "top" ? "bottom" : "top"}]
}

proc plan::mirror {cell} {
    variable rows
    variable columns
    lassign $cell row column
    return [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
}

# Lower half as a walk of neighbouring cells, each {row column entry exit segment}. Rows 0 to 2
# form one serpentine (an odd row length keeps every turn on a top edge); row 3 left of the
# middle cells is a second one.
proc plan::lower_walk {} {
    variable columns
    set walk {}
    set entry bottom
    for {set row 0} {$row < 3} {incr row} {
        for {set step 0} {$step < $columns} {incr step} {
            set column [expr {$row % 2 ? $columns - 1 - $step : $step}]
            set exit [flip $entry]
            lappend walk [list $row $column $entry $exit 0]
            set entry [expr {$step == $columns - 1 ? "bottom" : $exit}]
        }
    }
    set entry bottom
    for {set column 12} {$column >= 0} {incr column -1} {
        set exit [flip $entry]
        lappend walk [list 3 $column $entry $exit 1]
        set entry $exit
    }
    return $walk
}

# Two cells in a string are joined by a Metal1 jumper when the first one's exit head meets the
# second one's entry head; any other pair needs a routed link.
proc plan::joined {first second} {
    lassign $first row1 column1 - exit1
    lassign $second row2 column2 entry2
    if {$row1 == $row2 && abs($column1 - $column2) == 1} {
        return [expr {$exit1 eq $entry2}]
    }
    if {$column1 == $column2 && $row2 == $row1 + 1} {
        return [expr {$exit1 eq "top" && $entry2 eq "bottom"}]
    }
    if {$column1 == $column2 && $row2 == $row1 - 1} {
        return [expr {$exit1 eq "bottom" && $entry2 eq "top"}]
    }
    return 0
}

# Builds the plan as a dict:
#   units      {name branch row column entry exit}
#   jumpers    {{row column edge} {row column edge}}, heads shorted in Metal1
#   terminals  {net row column edge}, heads that the router connects
proc plan::build {} {
    variable branches
    variable odd_cells
    variable spare_cell
    set walk [lower_walk]
    set position 0

    # the smallest odd branch takes the odd cell nearest the centre
    set odd {}
    foreach {branch strings - -} $branches {
        set count [tcl::mathop::+ {*}$strings]
        if {$count % 2} { lappend odd [list $branch $count] }
    }
    set odd_of [dict create]
    foreach item [lsort -integer -index 1 $odd] cell $odd_cells {
        dict set odd_of [lindex $item 0] $cell
    }
    set link 0
    set units {}
    set jumpers {}
    set terminals {}
    foreach {branch strings start_net end_net} $branches {
        set count [tcl::mathop::+ {*}$strings]
        set pairs [expr {$count / 2}]
        set lower [lrange $walk $position [expr {$position + $pairs - 1}]]
        incr position $pairs

        # lower cells, their mirror images in the same order, then the odd unit
        set sequence $lower
        foreach cell $lower {
            lassign $cell row column entry exit
            lappend sequence [list {*}[mirror [list $row $column]] [flip $entry] [flip $exit]]
        }
        if {$count % 2} {
            lappend sequence [list {*}[dict get $odd_of $branch] bottom top]
        }

        set index 0
        foreach length $strings {
            set string [lrange $sequence $index [expr {$index + $length - 1}]]
            incr index $length
            lassign [lindex $string 0] row column entry
            lappend terminals [list $start_net $row $column $entry]
            lassign [lindex $string end] row column - exit
            lappend terminals [list $end_net $row $column $exit]
            for {set k 1} {$k < $length} {incr k} {
                set first [lindex $string [expr {$k - 1}]]
                set second [lindex $string $k]
                lassign $first row1 column1 - exit1
                lassign $second row2 column2 entry2
                if {[joined $first $second]} {
                    lappend jumpers [list [list $row1 $column1 $exit1] [list $row2 $column2 $entry2]]
                } else {
                    incr link
                    lappend terminals [list link$link $row1 $column1 $exit1] [list link$link $row2 $column2 $entry2]
                }
            }
        }
        set number 0
        foreach cell $sequence {
            lassign $cell row column entry exit
            lappend units [list $branch\[$number\] $branch $row $column $entry $exit]
            incr number
        }
    }
    lassign $spare_cell row column
    lappend units [list spare spare $row $column bottom top]
    lappend jumpers [list [list $row $column bottom] [list $row $column top]]
    lappend terminals [list VCM $row $column top]
    return [dict create units $units jumpers $jumpers terminals $terminals]
}

# Centroid of each branch against the array centre, in column and row pitches
proc plan::centroids {plan} {
    variable middle_row
    variable middle_column
    set sums [dict create]
    foreach unit [dict get $plan units] {
        lassign $unit - branch row column
        dict lappend sums $branch [list $row $column]
    }
    set result {}
    dict for {branch cells} $sums {
        set row_sum 0.0
        set column_sum 0.0
        foreach cell $cells {
            set row_sum [expr {$row_sum + [lindex $cell 0]}]
            set column_sum [expr {$column_sum + [lindex $cell 1]}]
        }
        set count [llength $cells]
        lappend result $branch $count [expr {$column_sum / $count - $middle_column}] [expr {$row_sum / $count - $middle_row}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set plan [plan::build]
    foreach {branch count dx dy} [plan::centroids $plan] {
        puts [format "%-6s %3d units  centroid %+.3f columns %+.3f rows" $branch $count $dx $dy]
    }
    puts "[llength [dict get $plan units]] units, [llength [dict get $plan jumpers]] jumpers, [llength [dict get $plan terminals]] routed heads"
}
