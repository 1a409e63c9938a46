package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build model_test]
set model [file join $root model lvds_rx.sv]
set replay [file join $root model lvds_rx_replay.sv]
set fit [file join $cases model_fit lvds_rx_params.txt]
set waves [file join $cases model_replay]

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

proc run_case {name {params ""}} {
    if {$params eq ""} {
        set params $::fit
    }
    run vvp -n [file join $::build tb.vvp] +case=$name +lvds_rx_params=$params
}

# exit code, failed checks and the count line of a testbench run
proc checks {result} {
    lassign $result code output
    set lines [split $output \n]
    list $code [lsearch -all -inline $lines *FAILED*] [lsearch -inline -regexp $lines {^\d+ checks, }]
}

proc warnings {output} {
    set found {}
    foreach {line text} [regexp -all -inline -line {^WARNING: .*?\.sv:\d+: lvds_rx: (.*)$} $output] {
        lappend found $text
    }
    return $found
}

proc fatal {output} {
    if {[regexp -line {^FATAL: .*?\.sv:\d+: (.*)$} $output -> text]} {
        return $text
    }
    return {}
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

test compile-testbench {model and testbench compile} -body {
    run iverilog -g2012 -o [file join $build tb.vvp] $model [file join $root tests lvds_rx_model_tb.sv]
} -result {0 {}}

test compile-replay {model and replay bench compile} -body {
    run iverilog -g2012 -o [file join $build replay.vvp] $model $replay
} -result {0 {}}

test lint-model {Verilator lint of the model, no warning} -body {
    lassign [run verilator --lint-only -Wall --timing --no-sched-zero-delay $model] code output
    list $code [lsearch -all -inline [split $output \n] %*]
} -result {0 {}}

# the replay bench can wait for 0 ns, the model never does
test lint-replay {Verilator lint of the replay bench, no warning} -body {
    lassign [run verilator --lint-only -Wall --timing --sched-zero-delay --top-module lvds_rx_replay \
        $model $replay] code output
    list $code [lsearch -all -inline [split $output \n] %*]
} -result {0 {}}

# behaviour
test fitted-points {rising and falling delays at the five fitted common modes} -body {
    set result [run_case fitted_points]
    concat [checks $result] [list [warnings [lindex $result 1]]]
} -result {0 {} {11 checks, 0 failed} {}}

test interpolation {delays between the fitted points, common mode taken from VSS} -body {
    checks [run_case interpolation]
} -result {0 {} {9 checks, 0 failed}}

test polarity {INP above INN gives 1, below gives 0} -body {
    checks [run_case polarity]
} -result {0 {} {11 checks, 0 failed}}

test offset {threshold moved by the interpolated offset} -body {
    checks [run_case offset]
} -result {0 {} {9 checks, 0 failed}}

test supply {x without VDD or IBIAS, recovery after the delay, one warning above 3.6 V} -body {
    set result [run_case supply]
    concat [checks $result] [list [warnings [lindex $result 1]]]
} -result {0 {} {13 checks, 0 failed} {{supply 3.700 V is above 3.6 V}}}

test outside {end point values outside the fit, one warning an excursion} -body {
    set result [run_case outside]
    set levels {}
    foreach text [warnings [lindex $result 1]] {
        regexp {^common mode (\S+) V is outside the fitted 0.100 to 3.200 V, end point values used$} $text -> level
        lappend levels $level
    }
    concat [checks $result] [list $levels]
} -result {0 {} {11 checks, 0 failed} {3.300 0.000 3.300}}

test pulses {pulses shorter than the delay swallowed, longer ones passed} -body {
    checks [run_case pulses]
} -result {0 {} {8 checks, 0 failed}}

test default-file {lvds_rx_params.txt of the working folder without the plusarg} -setup {
    set saved [pwd]
    cd [file join $cases model_fit]
} -body {
    lassign [run vvp -n [file join $build tb.vvp] +case=polarity] code output
    list {*}[checks [list $code $output]] [regexp -line {^lvds_rx: corner model_fit from lvds_rx_params.txt$} $output]
} -cleanup {
    cd $saved
} -result {0 {} {11 checks, 0 failed} 1}

# parameter file errors
foreach {name problem} {
    model_missing "file not found"
    model_no_key "missing key offset_mv"
    model_repeated_key "line 8: repeated key rise_ns"
    model_unknown_key "line 4: unknown key \"delay_ns\""
    model_four_numbers "line 4: cm_v takes 5 numbers, found 4"
    model_six_numbers "line 2: offset_mv takes 5 numbers, found 6"
    model_garbled "line 7: \"1.4#1\" is not a number"
    model_not_increasing "cm_v is not strictly increasing at 1.6 V"
    model_repeated_point "cm_v is not strictly increasing at 1.6 V"
    model_zero_delay "the delay at 1.6 V is not positive (rise_ns 1.41, fall_ns 0)"
} {
    set path [file join $cases $name lvds_rx_params.txt]
    test params-[string map {model_ "" _ -} $name] "$problem ends the run" -body {
        lassign [run_case polarity $path] code output
        list $code [fatal $output]
    } -result [list 1 "$path: $problem"]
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
