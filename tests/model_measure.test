package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model characterise.tcl]

proc rounded {values {digits 4}} {
    return [lmap value $values {format %.${digits}f $value}]
}

proc fitted {fit field scale} {
    return [rounded [lmap cm $::fit_cm {expr {[dict get $fit $cm $field] * $scale}}]]
}

proc write_file {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# edges and delays
test edges-direction {rising and falling crossings with their direction} -body {
    find_edges {0 1 2 3 4} {0.0 1.0 3.0 1.65 0.0} 1.65
} -result {{1.325 1} {3.0 0}}

test delays-known {each input edge against its own output edge} -body {
    set delays [edge_delays {{1 1} {3 0} {5 1} {7 0}} {{0.5 0} {2.2 1} {4.1 0} {6.3 1} {8.2 0}}]
    list [rounded [dict get $delays rise] 2] [rounded [dict get $delays fall] 2]
} -result {{1.20 1.30} {1.10 1.20}}

test delays-late {a delay longer than the gap to the next input edge still pairs in order} -body {
    set delays [edge_delays {{1 1} {2 0} {3 1}} {{3.5 1} {4.6 0} {5.5 1}}]
    list [rounded [dict get $delays rise] 2] [rounded [dict get $delays fall] 2]
} -result {{2.50 2.50} 2.60}

test delays-pending {an output edge still owed to an earlier input edge is passed over} -body {
    dict get [edge_delays {{2 1} {4 0}} {{2.5 0} {3 1} {5 0}}] rise
} -result 1

test delays-inverted {an inverted output fails} -body {
    edge_delays {{1 1} {3 0} {5 1}} {{2 1} {4 1} {6 0}}
} -returnCodes error -result "the output edge at 4 s moves against the input edge at 3 s"

test delays-missing {an output that stops early fails} -body {
    edge_delays {{1 1} {3 0} {5 1}} {{2 1} {4 0}}
} -returnCodes error -result "the output has no edge for the input edge at 5 s"

test delays-none {no input edge fails} -body {
    edge_delays {} {{2 1}}
} -returnCodes error -result "no input edges"

test duty-known {0.9 ns falling against 1.0 ns rising on a 5 ns clock} -body {
    format %.3f [duty_cycle {{0.4 0} {2.25 1} {4.65 0} {7.25 1} {9.65 0} {12.25 1}}]
} -result 48.000

test duty-short {one rising edge has no whole period} -body {
    duty_cycle {{1 1} {3 0}}
} -returnCodes error -result "fewer than two rising edges, no whole period"

test duty-glitch {edges that do not alternate fail} -body {
    duty_cycle {{1 1} {3 0} {3.5 0} {6 1}}
} -returnCodes error -result "output edges do not alternate at 3.5 s"

# errors and the worst
test error-known {a model 10 % slow} -body {
    format %.3f [error_pct 1.1e-9 1.0e-9]
} -result 10.000

test error-factor {a factor of 2 either way} -body {
    list [format %.1f [error_pct 2.0e-9 1.0e-9]] [format %.1f [error_pct 0.5e-9 1.0e-9]]
} -result {100.0 50.0}

test error-reference {a reference that is not positive fails} -body {
    error_pct 1e-9 0
} -returnCodes error -result "reference 0 is not positive"

test worst-first {the largest value first} -body {
    worst {{0.1 V rise} 7.5 {1.2 V fall} 2.0}
} -result {{0.1 V rise} 7.5}

test worst-last {the largest value last} -body {
    worst {{0.1 V rise} 2.0 {1.2 V fall} 7.5}
} -result {{1.2 V fall} 7.5}

test worst-empty {nothing to compare fails} -body {
    worst {}
} -returnCodes error -result "nothing to compare"

# fit from the clock and offset runs
test fit-rise {rising delays of the five windows} -body {
    fitted [fit_clock [file join $cases fit_ideal]] rise 1e9
} -result {1.0000 1.1000 1.2000 1.3000 1.4000}

test fit-fall {falling delays of the five windows, not the rising ones} -body {
    fitted [fit_clock [file join $cases fit_ideal]] fall 1e9
} -result {0.9000 1.0000 1.1000 1.2000 1.3000}

test fit-duty {duty cycle of the five windows} -body {
    fitted [fit_clock [file join $cases fit_ideal]] duty 1
} -result {48.0000 48.0000 48.0000 48.0000 48.0000}

test fit-offset {trip points of the five sweeps, signed} -body {
    set folder [file join $cases fit_ideal]
    fitted [fit_offset $folder [fit_clock $folder]] offset 1e3
} -result {2.0000 1.0000 -1.0000 0.5000 3.0000}

test fit-garbled {a corrupted clock record fails} -body {
    fit_clock [file join $cases fit_garbled]
} -returnCodes error -match glob -result "*fit_garbled/clock_wave.txt: line 300: \"7.50#00000e-01\" is not a number"

test fit-no-offset {a missing sweep fails} -body {
    set folder [file join $cases fit_no_offset]
    fit_offset $folder [fit_clock $folder]
} -returnCodes error -match glob -result "*fit_no_offset/offset_1.6.txt: file not found"

test fit-two-trips {a sweep that crosses twice fails} -body {
    set folder [file join $cases fit_two_trips]
    fit_offset $folder [fit_clock $folder]
} -returnCodes error -match glob -result "*fit_two_trips/offset_2.4.txt: expected one crossing of 1.65, found 2"

# parameter files and their drift
proc parameter_text {changes} {
    set keys [dict create corner tt cm_v {0.1 0.8 1.6 2.4 3.2} vid_v {0.1 0.35} \
        rise_small_ns {1.0 1.1 1.2 1.3 1.4} fall_small_ns {0.9 1.0 1.1 1.2 1.3} \
        rise_large_ns {0.8 0.9 1.0 1.1 1.2} fall_large_ns {0.7 0.8 0.9 1.0 1.1} offset_mv {2 1 -1 0.5 3}]
    dict for {key change} $changes {
        lassign $change index value
        dict set keys $key [lreplace [dict get $keys $key] $index $index $value]
    }
    set lines {"# a comment"}
    dict for {key values} $keys {
        lappend lines "$key [join $values]"
    }
    return [join $lines \n]\n
}

proc drift {committed_changes fresh_changes} {
    set committed [write_file [parameter_text $committed_changes]]
    set fresh [write_file [parameter_text $fresh_changes]]
    set result [catch {parameter_drift $committed $fresh} value]
    file delete $committed $fresh
    if {$result} {
        return -code error [string map [list $committed COMMITTED $fresh FRESH] $value]
    }
    lassign $value where drift
    list $where [format %.3f $drift]
}

test drift-none {the same fit moves nothing} -body {
    drift {} {}
} -result {{rise_small_ns at 0.1 V} 0.000}

test drift-delay {a delay 2 % longer} -body {
    drift {} {rise_large_ns {1 0.918}}
} -result {{rise_large_ns at 0.8 V} 2.000}

test drift-delay-shorter {a delay 2 % shorter against the committed value} -body {
    drift {fall_small_ns {4 1.3}} {fall_small_ns {4 1.274}}
} -result {{fall_small_ns at 3.2 V} 2.000}

test drift-offset {an offset 0.5 mV away, against 100 mV} -body {
    drift {} {offset_mv {2 -1.5}}
} -result {{offset_mv at 1.6 V} 0.500}

test drift-worst-first {the larger drift in the earlier key} -body {
    drift {} {rise_small_ns {0 1.05} fall_large_ns {0 0.707}}
} -result {{rise_small_ns at 0.1 V} 5.000}

test drift-worst-last {the larger drift in the later key} -body {
    drift {} {rise_small_ns {0 1.01} fall_large_ns {0 0.735}}
} -result {{fall_large_ns at 0.1 V} 5.000}

test drift-grid {a file fitted on other common modes fails} -body {
    drift {} {cm_v {2 1.5}}
} -returnCodes error -result {cm_v is 0.1 0.8 1.6 2.4 3.2 in COMMITTED and 0.1 0.8 1.5 2.4 3.2 in FRESH}

test drift-corner {a file of another corner fails} -body {
    drift {} {corner {0 slow_hot}}
} -returnCodes error -result {corner is tt in COMMITTED and slow_hot in FRESH}

test drift-garbled {a number that is not one fails} -body {
    drift {offset_mv {1 1#0}} {}
} -returnCodes error -result {COMMITTED: line 9: "1#0" is not a number}

test drift-count {a key with a number short fails} -body {
    drift {} {rise_small_ns {4 {}}}
} -returnCodes error -result {rise_small_ns has 5 values in COMMITTED and 4 in FRESH}

test drift-missing {a missing committed file fails} -body {
    parameter_drift [file join $cases no_such_params.txt] [file join $cases compare_ideal lvds_rx_params.txt]
} -returnCodes error -match glob -result "*no_such_params.txt: file not found"

test drift-key {a key missing from one file fails} -body {
    set committed [write_file "corner tt\ncm_v 0.1 0.8 1.6 2.4 3.2\nvid_v 0.1 0.35\noffset_mv 0 0 0 0 0\n"]
    set fresh [write_file [parameter_text {}]]
    catch {parameter_drift $committed $fresh} message
    file delete $committed $fresh
    string map [list $committed COMMITTED] $message
} -result {COMMITTED: missing key fall_large_ns}

test write-read {a written fit reads back, both amplitudes, offsets in mV} -setup {
    array set saved [array get env SIGNOFF_*]
    array set env {SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27}
} -body {
    set small {}
    set large {}
    foreach cm $fit_cm index {0 1 2 3 4} {
        dict set small $cm [dict create rise [expr {(1.0 + 0.1 * $index) * 1e-9}] \
            fall [expr {(0.9 + 0.1 * $index) * 1e-9}] duty 49.5 offset [expr {($index - 2) * 1e-3}]]
        dict set large $cm [dict create rise [expr {(0.8 + 0.1 * $index) * 1e-9}] \
            fall [expr {(0.7 + 0.1 * $index) * 1e-9}] duty 50.5]
    }
    set path [write_file ""]
    write_parameters $path $small $large
    set parameters [read_parameters $path]
    file delete $path
    lmap key {corner cm_v vid_v rise_small_ns fall_small_ns rise_large_ns fall_large_ns offset_mv} {
        lmap value [dict get $parameters $key] {expr {[string is double $value] ? [format %g $value] : $value}}
    }
} -cleanup {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        unset -nocomplain env($name)
    }
    array set env [array get saved]
} -result {tt {0.1 0.8 1.6 2.4 3.2} {0.1 0.35} {1 1.1 1.2 1.3 1.4} {0.9 1 1.1 1.2 1.3} {0.8 0.9 1 1.1 1.2}\
    {0.7 0.8 0.9 1 1.1} {-2 -1 0 1 2}}

# the replay bench's output
test model-edges {edges in ns read as seconds, the unknown start kept} -body {
    set path [write_file "0.000000 x\n1.250000 1\n3.600000 0\n"]
    set edges [read_model_edges $path]
    file delete $path
    lmap edge $edges {list [format %.3g [lindex $edge 0]] [lindex $edge 1]}
} -result {{0 x} {1.25e-09 1} {3.6e-09 0}}

test model-edges-garbled {a value that is not 0, 1 or x fails} -body {
    set path [write_file "1.250000 1\n3.600000 z\n"]
    catch {read_model_edges $path} message
    file delete $path
    string map [list $path FILE] $message
} -result {FILE: line 2: "z" is not 0, 1 or x}

test model-edges-missing {a missing edges file fails} -body {
    read_model_edges [file join $cases fit_ideal model_edges.txt]
} -returnCodes error -match glob -result "*model_edges.txt: file not found"

# transistors against the model, through the replay bench in Icarus
set work [file join $root build model_measure]
file delete -force $work
file mkdir $work
set replay [file join $work replay.vvp]

proc compared {name} {
    set folder [file join $::cases $name]
    set result [compare_prbs $folder $::replay [file join $folder lvds_rx_params.txt] $::work]
    set errors {}
    foreach edge {rise fall} {
        lappend errors [format %.1f [error_pct [dict get $result $edge model] [dict get $result $edge transistor]]]
    }
    return $errors
}

test compare-compile {the replay bench compiles} -body {
    compile_replay $replay
    file exists $replay
} -result 1

test compare-known {a model fitted to the transistors' own delays, within the 1 ps replay step} -body {
    set folder [file join $cases compare_ideal]
    set result [compare_prbs $folder $replay [file join $folder lvds_rx_params.txt] $work]
    lmap edge {rise fall} {
        list [format %.4f [expr {[dict get $result $edge transistor] * 1e9}]] \
            [format %.4f [expr {[dict get $result $edge model] * 1e9}]]
    }
} -result {{1.0000 1.0010} {0.9000 0.9000}}

test compare-slow-rise {a model with twice the rising delay, the falling edge unchanged} -body {
    compared compare_slow_rise
} -result {100.1 0.0}

test compare-inverted {an inverted output pairs each edge with the next one, far from the model} -body {
    compared compare_inverted
} -result {79.8 88.4}

test compare-no-parameters {a missing parameter file fails in the replay} -body {
    set folder [file join $cases compare_ideal]
    compare_prbs $folder $replay [file join $folder no_such_file.txt] $work
} -returnCodes error -match glob -result "the model's replay failed *"

test compare-no-wave {a run folder without its wave fails} -body {
    compare_prbs [file join $cases fit_ideal] $replay [file join $cases compare_ideal lvds_rx_params.txt] $work
} -returnCodes error -match glob -result "*fit_ideal/prbs_meta.txt: file not found"

cleanupTests
