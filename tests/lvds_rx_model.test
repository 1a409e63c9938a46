package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build model_test]
set model [file join $root model lvds_rx.sv]
set replay [file join $root model lvds_rx_replay.sv]
set testbench [file join $root tests lvds_rx_model_tb.sv]
set fit [file join $cases model_fit lvds_rx_params.txt]
set pinned [file join $cases model_pinned lvds_rx_params.txt]
set waves [file join $cases model_replay]
set simulators {icarus verilator}

# a stale simulation must never stand in for one that failed to compile
file delete -force $build
file mkdir $build

# exit code and output, stderr included
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : $output}]
    }
    return [list $code $output]
}

# both builds carry the second receiver, which reads model_pinned through its PARAMS
proc simulate {simulator args} {
    switch $simulator {
        icarus {
            run vvp -n [file join $::build tb.vvp] {*}$args
        }
        verilator {
            run [file join $::build verilator tb] {*}$args
        }
    }
}

proc run_case {simulator name {params ""}} {
    if {$params eq ""} {
        set params $::fit
    }
    simulate $simulator +case=$name +lvds_rx_params=$params
}

# one run of a case for all the tests that read it
proc case_result {simulator name} {
    if {![info exists ::results($simulator,$name)]} {
        set ::results($simulator,$name) [run_case $simulator $name]
    }
    return $::results($simulator,$name)
}

# exit code, failed checks and the count line of a testbench run
proc checks {result} {
    lassign $result code output
    set lines [split $output \n]
    list $code [lsearch -all -inline $lines *FAILED*] [lsearch -inline -regexp $lines {^\d+ checks, }]
}

# the model's warnings in either simulator's form, and any other warning line as it stands
proc warnings {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^WARNING: .*?\.sv:\d+: lvds_rx: (.*)$} $line -> text]
                || [regexp {^\[\d+\] %Warning: \S+\.sv:\d+: \S+: lvds_rx: (.*)$} $line -> text]} {
            lappend found $text
        } elseif {[regexp -nocase {warning} $line]} {
            lappend found "unparsed: $line"
        }
    }
    return $found
}

proc fatal {output} {
    if {[regexp -line {^FATAL: .*?\.sv:\d+: (.*)$} $output -> text]
            || [regexp -line {^\[\d+\] %Fatal: \S+\.sv:\d+: Assertion failed in \S+: (.*)$} $output -> text]} {
        return $text
    }
    return {}
}

# warnings and errors of a Verilator run
proc complaints {output} {
    lsearch -all -inline -regexp [split $output \n] {^%(Warning|Error)}
}

proc replay {wave edges args} {
    run vvp -n [file join $::build replay.vvp] +wave=$wave +edges=$edges +lvds_rx_params=$::fit {*}$args
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# tools and builds
test tools {iverilog, vvp and verilator on PATH} -body {
    set missing {}
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    set missing
} -result {}

test compile-testbench {model and testbench compile in Icarus} -body {
    run iverilog -g2012 -Plvds_rx_model_tb.PINNED=\"$pinned\" -o [file join $build tb.vvp] $model $testbench
} -result {0 {}}

# two cores, because the machine is shared
test build-verilator {model and testbench build in Verilator without a scheduling option} -body {
    lassign [run verilator --binary --timing -j 2 --top-module lvds_rx_model_tb -GPINNED=\"$pinned\" \
        --Mdir [file join $build verilator] -o tb $model $testbench] code output
    list $code [complaints $output]
} -result {0 {}}

test compile-replay {model and replay bench compile} -body {
    run iverilog -g2012 -o [file join $build replay.vvp] $model $replay
} -result {0 {}}

test lint-model {Verilator lint of the model, no warning} -body {
    lassign [run verilator --lint-only -Wall --timing $model] code output
    list $code [complaints $output]
} -result {0 {}}

# the replay bench can wait for 0 ns, the model never does
test lint-replay {Verilator lint of the replay bench, no warning} -body {
    lassign [run verilator --lint-only -Wall --timing --sched-zero-delay --top-module lvds_rx_replay \
        $model $replay] code output
    list $code [complaints $output]
} -result {0 {}}

# behaviour, the same expectations in both simulators
foreach simulator $simulators {
    foreach {name description count} {
        fitted_points "delays at the five fitted common modes and both fitted amplitudes" 21
        interpolation "delays between the fitted common modes, common mode taken from VSS" 9
        amplitude "delays between and outside the fitted amplitudes" 9
        growth "the amplitude reached while the edge is in flight sets its delay" 8
        polarity "INP above INN gives 1, below gives 0" 11
        offset "threshold moved by the interpolated offset" 9
        pulses "pulses shorter than the delay swallowed, longer ones passed" 8
    } {
        test $simulator-[string map {_ -} $name] "$simulator: $description" -body {
            set result [case_result $simulator $name]
            concat [checks $result] [list [warnings [lindex $result 1]]]
        } -result [list 0 {} "$count checks, 0 failed" {}]
    }

    test $simulator-supply "$simulator: x without VDD or IBIAS, recovery after the delay" -body {
        checks [case_result $simulator supply]
    } -result {0 {} {17 checks, 0 failed}}

    test $simulator-supply-messages "$simulator: one warning for every loss and return, one above 3.6 V" -body {
        warnings [lindex [case_result $simulator supply] 1]
    } -result [list \
        "supply 0.000 V is below 3.0 V, output unknown" \
        "supply 3.300 V and IBIAS 50.0 uA are back in range" \
        "IBIAS 0.0 uA is below 25 uA, output unknown" \
        "supply 3.300 V and IBIAS 50.0 uA are back in range" \
        "supply 2.950 V is below 3.0 V, output unknown" \
        "supply 3.000 V and IBIAS 50.0 uA are back in range" \
        "IBIAS 24.0 uA is below 25 uA, output unknown" \
        "supply 3.000 V and IBIAS 26.0 uA are back in range" \
        "supply 0.000 V is below 3.0 V, output unknown" \
        "supply 3.300 V and IBIAS 26.0 uA are back in range" \
        "supply 3.700 V is above 3.6 V" \
        "supply 2.500 V is below 3.0 V, output unknown" \
        "supply 3.300 V and IBIAS 50.0 uA are back in range" \
        "supply 0.000 V is below 3.0 V and IBIAS 0.0 uA below 25 uA, output unknown" \
        "supply 3.300 V and IBIAS 50.0 uA are back in range"]

    test $simulator-outside "$simulator: end point values outside the fit, one warning an excursion" -body {
        set result [case_result $simulator outside]
        set levels {}
        foreach text [warnings [lindex $result 1]] {
            if {![regexp {^common mode (\S+) V is outside the fitted 0.100 to 3.200 V, end point values used$} \
                    $text -> level]} {
                set level "unexpected: $text"
            }
            lappend levels $level
        }
        concat [checks $result] [list $levels]
    } -result {0 {} {11 checks, 0 failed} {3.300 0.000 3.300}}

    test $simulator-pinned "$simulator: an instance's PARAMS beats the plusarg" -body {
        set result [case_result $simulator pinned]
        set lines [split [lindex $result 1] \n]
        concat [checks $result] [expr {"lvds_rx: corner model_fit from $fit" in $lines}] \
            [expr {"lvds_rx: corner model_pinned from $pinned" in $lines}]
    } -result {0 {} {9 checks, 0 failed} 1 1}

    test $simulator-default-file "$simulator: lvds_rx_params.txt of the working folder without the plusarg" -setup {
        set saved [pwd]
        cd [file join $cases model_fit]
    } -body {
        lassign [simulate $simulator +case=polarity] code output
        list {*}[checks [list $code $output]] \
            [regexp -line {^lvds_rx: corner model_fit from lvds_rx_params.txt$} $output]
    } -cleanup {
        cd $saved
    } -result {0 {} {11 checks, 0 failed} 1}

    # parameter file errors
    foreach {name problem} {
        model_missing "file not found"
        model_no_key "missing key offset_mv"
        model_repeated_key "line 10: repeated key rise_small_ns"
        model_unknown_key "line 4: unknown key \"delay_ns\""
        model_four_numbers "line 4: cm_v takes 5 numbers, found 4"
        model_six_numbers "line 2: offset_mv takes 5 numbers, found 6"
        model_garbled "line 9: \"1.4#1\" is not a number"
        model_not_increasing "cm_v is not strictly increasing at 1.6 V"
        model_repeated_point "cm_v is not strictly increasing at 1.6 V"
        model_zero_delay "fall_large_ns at 1.6 V is not positive (0 ns)"
        model_vid_one_number "line 5: vid_v takes 2 numbers, found 1"
        model_vid_not_increasing "vid_v is not strictly increasing at 0.1 V"
        model_vid_zero "vid_v is not positive at 0 V"
        model_vid_negative "vid_v is not positive at -0.1 V"
        model_old_format "line 3: unknown key \"rise_ns\""
    } {
        set path [file join $cases $name lvds_rx_params.txt]
        test $simulator-params-[string map {model_ "" _ -} $name] "$simulator: $problem ends the run" -body {
            lassign [run_case $simulator polarity $path] code output
            list $code [fatal $output]
        } -result [list 1 "$path: $problem"]
    }
}

# replay bench
test replay-edges {edges of a hand-written wave at 1.2 and 0.45 V} -body {
    set edges [file join $build replay_edges.txt]
    lassign [replay [file join $waves wave.txt] $edges +vdd=3.3] code
    list $code [read_text $edges]
} -result [list 0 "0.900000 0\n3.377000 1\n6.945000 0\n11.194000 1\n"]

test replay-low-supply {no edge at 2.5 V of VDD} -body {
    set edges [file join $build replay_low_supply.txt]
    lassign [replay [file join $waves wave.txt] $edges +vdd=2.5] code
    list $code [read_text $edges]
} -result {0 {}}

foreach {name problem} {
    wave_garbled "line 5: expected three numbers, time_ns vinp vinn"
    wave_backwards "line 5: time 6.0005 ns goes back from 6.1005 ns"
    wave_single "fewer than 2 samples"
    wave_missing "file not found"
} {
    set path [file join $waves $name.txt]
    test replay-[string map {wave_ "" _ -} $name] "$problem ends the replay" -body {
        lassign [replay $path [file join $build replay_error.txt] +vdd=3.3] code output
        list $code [fatal $output]
    } -result [list 1 "$path: $problem"]
}

test replay-no-vdd {the supply must be given} -body {
    lassign [replay [file join $waves wave.txt] [file join $build replay_error.txt]] code output
    list $code [fatal $output]
} -result {1 {lvds_rx_replay: +vdd=VOLTS is missing}}

cleanupTests
