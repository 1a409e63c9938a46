set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# line number and words of every non-blank line
proc read_records {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set text [read $channel]
    close $channel

    set records {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} {
            lappend records $line_number $words
        }
    }
    return $records
}

proc number {path line_number text} {
    if {![regexp $::number_pattern $text]} {
        error "$path: line $line_number: \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# one line of key/value pairs, each key in required present
proc read_keys {path required} {
    set meta {}
    set found 0
    foreach {line_number words} [read_records $path] {
        if {[incr found] > 1} {
            error "$path: line $line_number: expected a single line of key/value pairs"
        }
        if {[llength $words] % 2} {
            error "$path: line $line_number: odd number of words, expected key/value pairs"
        }
        foreach {key value} $words {
            dict set meta $key [number $path $line_number $value]
        }
    }

    foreach key $required {
        if {![dict exists $meta $key]} {
            error "$path: missing key $key"
        }
    }
    return $meta
}

# wrdata output with a header line, the first column named first_name
# equal times are accepted because wrdata prints 9 digits and repeats the time
# of the short steps ngspice takes at breakpoints.
proc read_table {path width {first_name time}} {
    set rows {}
    set header 0
    foreach {line_number words} [read_records $path] {
        if {!$header} {
            if {[llength $words] != $width || [lindex $words 0] ne $first_name} {
                error "$path: line $line_number: expected a header naming $first_name and\
                    [expr {$width - 1}] more columns"
            }
            set header 1
            continue
        }
        if {[llength $words] != $width} {
            error "$path: line $line_number: expected $width columns, found [llength $words]"
        }
        set row [lmap word $words {number $path $line_number $word}]
        if {[llength $rows] && [lindex $row 0] < [lindex $rows end 0]} {
            error "$path: line $line_number: $first_name [lindex $row 0] goes backwards"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than 2 samples"
    }

    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns [lmap row $rows {lindex $row $index}]
    }
    return $columns
}

proc read_wave {path} {
    return [read_table $path 2]
}

# a sample exactly at the threshold counts as high
proc find_edges {times values threshold} {
    set edges {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set high [expr {$value1 >= $threshold}]
        if {($value0 >= $threshold) != $high} {
            lappend edges [list [expr {$time0 + ($threshold - $value0)
                * ($time1 - $time0) / ($value1 - $value0)}] $high]
        }
        set time0 $time1
        set value0 $value1
    }
    return $edges
}

proc find_crossings {times values threshold} {
    set crossings {}
    foreach edge [find_edges $times $values $threshold] {
        lappend crossings [lindex $edge 0]
    }
    return $crossings
}

# command line of a measurement script: one run folder, or $SIGNOFF_DIR when none is given
# the script defines measure_folder and result_text
proc post_main {script} {
    global argv env
    set name [file rootname [file tail $script]]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh bench/$name.tcl ?folder? (default \$SIGNOFF_DIR)"
        exit 1
    }
    if {[catch {measure_folder $folder} result]} {
        puts stderr "$name: $result"
        exit 1
    }
    puts [result_text $result]
}
