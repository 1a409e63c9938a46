source [file join [file dirname [file dirname [file normalize [info script]]]] bench wave.tcl]

proc edges_between {edges from to} {
    set inside {}
    foreach edge $edges {
        set time [lindex $edge 0]
        if {$time >= $from && $time < $to} {
            lappend inside $edge
        }
    }
    return $inside
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# each input edge against the output edge that answers it
# Output edges are taken in order from the first one after the first input edge
# that moves the same way, so a delay longer than a bit still pairs correctly.
proc edge_delays {input_edges output_edges} {
    if {[llength $input_edges] == 0} {
        error "no input edges"
    }
    lassign [lindex $input_edges 0] first_time first_direction
    set next 0
    foreach edge $output_edges {
        lassign $edge time direction
        if {$time > $first_time && $direction == $first_direction} {
            break
        }
        incr next
    }

    set delays [dict create rise {} fall {}]
    foreach input $input_edges {
        lassign $input input_time input_direction
        if {$next >= [llength $output_edges]} {
            error "the output has no edge for the input edge at $input_time s"
        }
        lassign [lindex $output_edges $next] output_time output_direction
        if {$output_direction != $input_direction} {
            error "the output edge at $output_time s moves against the input edge at $input_time s"
        }
        if {$output_time <= $input_time} {
            error "the output edge at $output_time s comes before the input edge at $input_time s"
        }
        dict lappend delays [expr {$input_direction ? "rise" : "fall"}] [expr {$output_time - $input_time}]
        incr next
    }
    return $delays
}

# high time over whole periods, from the first rising edge
proc duty_cycle {edges} {
    set rises {}
    set falls {}
    foreach edge $edges {
        lassign $edge time direction
        if {[llength $rises] == 0 && !$direction} {
            continue
        }
        if {$direction != ([llength $rises] == [llength $falls])} {
            error "output edges do not alternate at $time s"
        }
        if {$direction} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    if {[llength $rises] < 2} {
        error "fewer than two rising edges, no whole period"
    }

    set high 0.0
    for {set index 0} {$index < [llength $rises] - 1} {incr index} {
        set high [expr {$high + [lindex $falls $index] - [lindex $rises $index]}]
    }
    return [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}]
}

# the sweep value where the output crosses the threshold, exactly once
proc trip_point {sweep values threshold} {
    set crossings [find_crossings $sweep $values $threshold]
    if {[llength $crossings] != 1} {
        error "expected one crossing of $threshold, found [llength $crossings]"
    }
    return [lindex $crossings 0]
}

proc error_pct {value reference} {
    if {$reference <= 0} {
        error "reference $reference is not positive"
    }
    return [expr {100.0 * abs($value - $reference) / $reference}]
}

# label and value of the largest value
proc worst {labelled} {
    if {[llength $labelled] == 0} {
        error "nothing to compare"
    }
    set best [lrange $labelled 0 1]
    foreach {label value} $labelled {
        if {$value > [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}
