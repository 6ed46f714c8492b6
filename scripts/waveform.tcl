# Measurements on sampled waveforms: a time list and a value list of equal length

namespace eval wave {}

# Index of the last sample at or before t (-1 before the first sample)
proc wave::index_before {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0]} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc wave::value_at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error "time $t lies outside the record"
    }
    set i [index_before $time $t]
    if {$i >= $last} { return [lindex $values $last] }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc wave::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors of unequal length"
    }
    set result {}
    foreach x $a y $b { lappend result [expr {$x - $y}] }
    return $result
}

# Times at which values cross level, each interpolated; direction rise, fall or both
proc wave::crossings {time values level direction} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v >= $level && $v < $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            if {$v == $previous_v} {
                lappend result $t
            } else {
                lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Time-weighted mean over [t0, t1], trapezoidal, ends interpolated
proc wave::mean {time values t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    set v0 [value_at $time $values $t0]
    set v1 [value_at $time $values $t1]
    set first [expr {[index_before $time $t0] + 1}]
    set last [index_before $time $t1]
    if {$last >= 0 && [lindex $time $last] == $t1} { incr last -1 }
    set area 0.0
    set previous_t $t0
    set previous_v $v0
    for {set i $first} {$i <= $last} {incr i} {
        set t [lindex $time $i]
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set area [expr {$area + 0.5 * ($v1 + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Mean of the last share of [t0, t1]
proc wave::plateau {time values t0 t1 {share 0.2}} {
    return [mean $time $values [expr {$t1 - $share * ($t1 - $t0)}] $t1]
}

# Time from t0 until values last leave final +- band within [t0, t1]; 0 if they never do
proc wave::settle {time values t0 t1 final band} {
    set first [expr {[index_before $time $t0] + 1}]
    set last [index_before $time $t1]
    set outside -1
    for {set i $last} {$i >= $first} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        if {abs([value_at $time $values $t0] - $final) > $band} {
            set outside [expr {$first - 1}]
        } else {
            return 0.0
        }
    }
    if {$outside >= $last} {
        error "no settling before [format %.4g $t1] s"
    }

    # Interpolate where the last excursion re-enters the band
    set t_out [expr {$outside < $first ? $t0 : [lindex $time $outside]}]
    set v_out [expr {$outside < $first ? [value_at $time $values $t0] : [lindex $values $outside]}]
    set t_in [lindex $time [expr {$outside + 1}]]
    set v_in [lindex $values [expr {$outside + 1}]]
    set edge [expr {$v_out > $final ? $final + $band : $final - $band}]
    set t_cross [expr {$v_in == $v_out ? $t_in : $t_out + ($edge - $v_out) * ($t_in - $t_out) / ($v_in - $v_out)}]
    return [expr {max(0.0, $t_cross - $t0)}]
}

# Whole tone periods: list of {rise fall next_rise}, from the rising and falling edges
proc wave::periods {rises falls} {
    set result {}
    for {set k 0} {$k < [llength $rises] - 1} {incr k} {
        set rise [lindex $rises $k]
        set next [lindex $rises [expr {$k + 1}]]
        set inside {}
        foreach fall $falls {
            if {$fall > $rise && $fall < $next} { lappend inside $fall }
        }
        if {[llength $inside] != 1} {
            error "period from [format %.6g $rise] s has [llength $inside] falling edges"
        }
        lappend result [list $rise [lindex $inside 0] $next]
    }
    return $result
}

# Code of an ATT-style bus at time t: bits listed most significant first
proc wave::bus_code {time bits threshold t} {
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + ([value_at $time $bit $t] > $threshold)}]
    }
    return $code
}
