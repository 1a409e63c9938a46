set here [file dirname [file normalize [info script]]]
source [file join $here .. .. bench prbs7.tcl]

set ui 2.5e-9
set tstart 5e-9
set edge_step 25e-12
set bits [prbs7 150]
set meta "bitrate 4e+08 vdd 3.3 tstart 5e-09 preamble 20 counted 127"

# 100 ps linear edges sampled every 25 ps, plus the middle of every bit
proc wave_lines {bits delay {shifts 0} {low 0.0} {high 3.3} {end 385e-9}} {
    global ui tstart edge_step
    set levels [list $low $high]
    set previous [lindex $bits 0]
    set rows [list [list 0.0 [lindex $levels $previous]]]
    set edge 0
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set bit [lindex $bits $k]
        if {$bit != $previous} {
            set centre [expr {$tstart + $k * $ui + $delay
                + [lindex $shifts [expr {$edge % [llength $shifts]}]]}]
            set from [lindex $levels $previous]
            set to [lindex $levels $bit]
            for {set m -2} {$m <= 2} {incr m} {
                lappend rows [list [expr {$centre + $m * $edge_step}] \
                    [expr {$from + ($to - $from) * ($m + 2) / 4.0}]]
            }
            incr edge
        }
        lappend rows [list [expr {$tstart + ($k + 0.5) * $ui + $delay}] [lindex $levels $bit]]
        set previous $bit
    }

    # the record ends on a flat part of the waveform
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] < $end} {
            lappend kept $row
        }
    }
    lappend kept [list $end [lindex $kept end 1]]

    set lines [list [format " %-15s %-15s" time v(out)]]
    foreach row $kept {
        lappend lines [format " %.8e  %.8e " {*}$row]
    }
    return $lines
}

proc write_case {name about meta {lines {}}} {
    global here cases
    lappend cases $name $about
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder prbs_meta.txt] w]
    puts $channel $meta
    close $channel
    if {[llength $lines]} {
        set channel [open [file join $folder prbs_wave.txt] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

set cases {}
set ideal [wave_lines $bits 0.9e-9]
set flipped [lreplace $bits 80 80 [expr {1 - [lindex $bits 80]}]]
set zeros [lrepeat 150 0]
set ones [lrepeat 150 1]

write_case ideal "output delayed by 0.9 ns" $meta $ideal
write_case bit_flipped "as ideal, with bit 80 (the 61st counted bit) flipped" \
    $meta [wave_lines $flipped 0.9e-9]
write_case stuck_low "output held at 0 V" $meta [wave_lines $zeros 0]
write_case stuck_high "output held at 3.3 V" $meta [wave_lines $ones 0]
write_case inverted "as ideal, inverted" $meta [wave_lines $bits 0.9e-9 0 3.3 0.0]
write_case jitter_plus_first "delay 0.6 ns, edges moved by +0.25 and -0.25 ns in turn" \
    $meta [wave_lines $bits 0.6e-9 {0.25e-9 -0.25e-9}]
write_case jitter_minus_first "delay 0.6 ns, edges moved by -0.25 and +0.25 ns in turn" \
    $meta [wave_lines $bits 0.6e-9 {-0.25e-9 0.25e-9}]
write_case jitter_wrap "delay 2.5 ns (1 UI), edges moved by +0.25 and -0.25 ns in turn,\
        so the crossings straddle the phase wrap" \
    $meta [wave_lines $bits 2.5e-9 {0.25e-9 -0.25e-9}]
write_case late "output delayed by 2.75 ns (1.1 UI), keys reordered in exponent form" \
    "counted 1.270000e+02 preamble 2.000000e+01 tstart 5.000000e-09\
        vdd 3.300000e+00 bitrate 4.000000e+08" \
    [wave_lines $bits 2.75e-9]

# damaged copies of the ideal case
write_case short "as ideal, record cut at 371 ns before the last counted bit" \
    $meta [wave_lines $bits 0.9e-9 0 0.0 3.3 371e-9]
write_case no_wave "meta file alone" $meta
write_case no_key "as ideal, vdd missing from the meta file" \
    "bitrate 4e+08 tstart 5e-09 preamble 20 counted 127" $ideal
write_case meta_garbled "as ideal, meta line cut short" \
    "bitrate 4e+08 vdd 3.3 tstart 5e-09 preamble 20 counted" $ideal
set line [lindex $ideal 199]
write_case wave_garbled "as ideal, one character of line 200 corrupted" \
    $meta [lreplace $ideal 199 199 [string replace $line 21 21 #]]
write_case wave_columns "as ideal, last line cut after the time" \
    $meta [lreplace $ideal end end [string range [lindex $ideal end] 0 15]]
write_case wave_backwards "as ideal, lines 200 and 201 swapped" \
    $meta [lreplace $ideal 199 200 [lindex $ideal 200] [lindex $ideal 199]]


# common-mode ramp cases, 5 ns clock with input edges at 1.5 and 4.0 ns in each period
set ramp_meta "period 5e-09 tstart 5e-09 tramp 5e-08 vstart 0.1 vstop 3.2 vdd 3.3"
set ramp_periods 12

# 100 ps linear edges between two levels, centred on the given times
proc edge_lines {column edges low high {end 65e-9}} {
    set rows [list [list 0.0 $low]]
    set level $low
    foreach centre $edges {
        set to [expr {$level == $low ? $high : $low}]
        lappend rows [list [expr {$centre - 50e-12}] $level] [list [expr {$centre + 50e-12}] $to]
        set level $to
    }
    lappend rows [list $end $level]
    set lines [list [format " %-15s %-15s" time $column]]
    foreach row $rows {
        lappend lines [format " %.8e  %.8e " {*}$row]
    }
    return $lines
}

proc input_edges {} {
    set edges {}
    for {set k 0} {$k < $::ramp_periods} {incr k} {
        lappend edges [expr {1.5e-9 + $k * 5e-9}] [expr {4.0e-9 + $k * 5e-9}]
    }
    return $edges
}

# output edges after each input edge, delays given per period, empty to drop a pulse
proc output_edges {rise_delays fall_delays} {
    set edges {}
    foreach {rise fall} [input_edges] rise_delay $rise_delays fall_delay $fall_delays {
        if {$rise_delay ne ""} {
            lappend edges [expr {$rise + $rise_delay}] [expr {$fall + $fall_delay}]
        }
    }
    return $edges
}

proc write_ramp_case {name about meta {in_lines {}} {out_lines {}}} {
    global here cases
    lappend cases $name $about
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file lines} [list cm_ramp_meta.txt [list $meta] cm_ramp_in.txt $in_lines \
            cm_ramp_out.txt $out_lines] {
        if {[llength $lines]} {
            set channel [open [file join $folder $file] w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
}

set flat_rise [lrepeat $ramp_periods 1.0e-9]
set flat_fall [lrepeat $ramp_periods 1.2e-9]
set growing {}
set shrinking {}
for {set k 0} {$k < $ramp_periods} {incr k} {
    lappend growing [expr {1.0e-9 + 0.04e-9 * $k}]
    lappend shrinking [expr {1.48e-9 - 0.04e-9 * $k}]
}
set ramp_in [edge_lines vid [input_edges] -0.1 0.1]
set ramp_ideal [edge_lines v(out) [output_edges $flat_rise $flat_fall] 0.0 3.3]

write_ramp_case ramp_ideal "rising delay 1.0 ns, falling delay 1.2 ns" \
    $ramp_meta $ramp_in $ramp_ideal
write_ramp_case ramp_growing "rising delay 1.0 ns, falling delay from 1.0 ns up by 40 ps a period" \
    $ramp_meta $ramp_in [edge_lines v(out) [output_edges $flat_rise $growing] 0.0 3.3]
write_ramp_case ramp_shrinking "rising delay 1.0 ns, falling delay from 1.48 ns down by 40 ps a period" \
    $ramp_meta $ramp_in [edge_lines v(out) [output_edges $flat_rise $shrinking] 0.0 3.3]
write_ramp_case ramp_missing "as ramp_ideal, the output pulse of the period starting at 26.5 ns left out" \
    $ramp_meta $ramp_in [edge_lines v(out) [output_edges [lreplace $flat_rise 5 5 {}] $flat_fall] 0.0 3.3]
write_ramp_case ramp_outside "as ramp_ideal, the ramp starting after the record ends" \
    "period 5e-09 tstart 1e-07 tramp 5e-08 vstart 0.1 vstop 3.2 vdd 3.3" $ramp_in $ramp_ideal
write_ramp_case ramp_no_out "meta and input files alone" $ramp_meta $ramp_in
write_ramp_case ramp_garbled "as ramp_ideal, one character of output line 20 corrupted" \
    $ramp_meta $ramp_in [lreplace $ramp_ideal 19 19 [string replace [lindex $ramp_ideal 19] 21 21 #]]

# model fit cases, the clock bench's five windows and the offset sweeps
set fit_meta "vdd 3.3 period 5e-09 ramp 2e-09 settle 2.5e-08 window 4.7e-08"
set fit_cm {0.1 0.8 1.6 2.4 3.2}
set fit_rise {1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9}
set fit_fall {0.9e-9 1.0e-9 1.1e-9 1.2e-9 1.3e-9}

# value of linear 100 ps edges {centre from to} at a time, level before the first
proc edge_value {edges time} {
    set value [lindex $edges 0 1]
    foreach edge $edges {
        lassign $edge centre from to
        if {$time <= $centre - 50e-12} {
            break
        }
        set value [expr {$time >= $centre + 50e-12 ? $to
            : $from + ($to - $from) * ($time - $centre + 50e-12) / 100e-12}]
    }
    return $value
}

# input crossings every 2.5 ns from 1.25 ns, rising first, for 235 ns
proc fit_clock_lines {rise_delays fall_delays} {
    set window 47e-9
    set inputs {}
    set outputs {}
    set times {0.0 235e-9}
    for {set n 0} {$n < 94} {incr n} {
        set centre [expr {1.25e-9 + $n * 2.5e-9}]
        set rising [expr {$n % 2 == 0}]
        set index [expr {min(4, int($centre / $window))}]
        set delay [lindex [expr {$rising ? $rise_delays : $fall_delays}] $index]
        lappend inputs [list $centre [expr {$rising ? -0.1 : 0.1}] [expr {$rising ? 0.1 : -0.1}]]
        lappend outputs [list [expr {$centre + $delay}] [expr {$rising ? 0.0 : 3.3}] [expr {$rising ? 3.3 : 0.0}]]
        foreach edge_centre [list $centre [expr {$centre + $delay}]] {
            foreach step {-50e-12 -25e-12 0.0 25e-12 50e-12} {
                lappend times [expr {$edge_centre + $step}]
            }
        }
    }
    set times [lsort -real -unique $times]
    set times [lmap time $times {if {$time > 235e-9} continue; set time}]

    set lines [list [format " %-15s %-15s %-15s %-15s" time v(inp) v(inn) v(out)]]
    foreach time $times {
        set common [lindex $::fit_cm [expr {min(4, int($time / $window))}]]
        set differential [edge_value $inputs $time]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " $time [expr {$common + $differential / 2}] \
            [expr {$common - $differential / 2}] [edge_value $outputs $time]]
    }
    return $lines
}

# output low below the trip point, high above it, and low again from the dip
proc offset_lines {trip {dip 1.0}} {
    set lines [list [format " %-15s %-15s" v-sweep v(out)]]
    for {set k -50} {$k <= 50} {incr k} {
        set sweep [expr {$trip + $k * 5e-5 - 1e-5}]
        set out [expr {max(0.0, min(3.3, 1.65 + ($sweep - $trip) * 1000))}]
        if {$sweep >= $dip} {
            set out 0.0
        }
        lappend lines [format " %.8e  %.8e " $sweep $out]
    }
    return $lines
}

proc write_fit_case {name about files} {
    global here cases
    lappend cases $name $about
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file lines} $files {
        set channel [open [file join $folder $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

set fit_offsets {}
foreach cm $fit_cm trip {2e-3 1e-3 -1e-3 0.5e-3 3e-3} {
    lappend fit_offsets offset_$cm.txt [offset_lines $trip]
}
set fit_clock [fit_clock_lines $fit_rise $fit_fall]
set fit_files [concat [list clock_meta.txt [list $fit_meta] clock_wave.txt $fit_clock \
    offset_meta.txt [list "vdd 3.3"]] $fit_offsets]
write_fit_case fit_ideal "rising delay 1.0 to 1.4 ns and falling delay 0.9 to 1.3 ns, offsets 2, 1, -1, 0.5 and 3 mV" \
    $fit_files
write_fit_case fit_garbled "as fit_ideal, one character of clock line 300 corrupted" \
    [lreplace $fit_files 3 3 [lreplace $fit_clock 299 299 [string replace [lindex $fit_clock 299] 21 21 #]]]
write_fit_case fit_no_offset "as fit_ideal, the offset sweep at 1.6 V missing" \
    [lreplace $fit_files 10 11]
write_fit_case fit_two_trips "as fit_ideal, the sweep at 2.4 V falling back low from 1.5 mV" \
    [lreplace $fit_files 13 13 [offset_lines 0.5e-3 1.5e-3]]

# model comparison cases, 40 bits of prbs7 at 400 Mb/s and 1.2 V common mode
proc compare_lines {rise fall {inverted 0}} {
    global ui tstart
    set low [expr {$inverted ? 3.3 : 0.0}]
    set high [expr {3.3 - $low}]
    set bits [prbs7 40]
    set inputs {}
    set outputs {}
    set times [list 0.0 [expr {$tstart + 40 * $ui + 3e-9}]]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set bit [lindex $bits $k]
        if {$bit == [lindex $bits $k-1]} {
            continue
        }
        set centre [expr {$tstart + $k * $ui}]
        set delay [expr {$bit ? $rise : $fall}]
        lappend inputs [list $centre [expr {$bit ? -0.1 : 0.1}] [expr {$bit ? 0.1 : -0.1}]]
        lappend outputs [list [expr {$centre + $delay}] [expr {$bit ? $low : $high}] [expr {$bit ? $high : $low}]]
        foreach edge_centre [list $centre [expr {$centre + $delay}]] {
            foreach step {-50e-12 -25e-12 0.0 25e-12 50e-12} {
                lappend times [expr {$edge_centre + $step}]
            }
        }
    }

    # levels before the first edge follow the first bit
    set first [lindex $bits 0]
    set inputs [linsert $inputs 0 [list -1.0 [expr {$first ? 0.1 : -0.1}] [expr {$first ? 0.1 : -0.1}]]]
    set outputs [linsert $outputs 0 [list -1.0 [expr {$first ? $high : $low}] [expr {$first ? $high : $low}]]]

    set lines [list [format " %-15s %-15s %-15s %-15s" time v(inp) v(inn) v(out)]]
    foreach time [lsort -real -unique $times] {
        set differential [edge_value $inputs $time]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " $time [expr {1.2 + $differential / 2}] \
            [expr {1.2 - $differential / 2}] [edge_value $outputs $time]]
    }
    return $lines
}

# the larger amplitude's delays are shorter, so a model that took them at +-100 mV would miss
proc parameter_lines {rise fall} {
    return [list "# written by make_cases.tcl" "corner case" "cm_v 0.1 0.8 1.6 2.4 3.2" "vid_v 0.1 0.35" \
        "rise_small_ns [lrepeat 5 $rise]" "fall_small_ns [lrepeat 5 $fall]" \
        "rise_large_ns [lrepeat 5 [format %g [expr {0.8 * $rise}]]]" "fall_large_ns [lrepeat 5 [format %g [expr {0.8 * $fall}]]]" \
        "offset_mv 0 0 0 0 0"]
}

set compare_meta [list "vdd 3.3 vcm 1.2 tcount [expr {$tstart + 5 * $ui}] tlast [expr {$tstart + 37 * $ui}]"]
set compare_wave [compare_lines 1.0e-9 0.9e-9]
write_fit_case compare_ideal "transistors 1.0 ns rising and 0.9 ns falling, the model fitted alike" \
    [list prbs_meta.txt $compare_meta prbs_wave.txt $compare_wave lvds_rx_params.txt [parameter_lines 1.0 0.9]]
write_fit_case compare_slow_rise "as compare_ideal, the model's rising delay doubled to 2.0 ns" \
    [list prbs_meta.txt $compare_meta prbs_wave.txt $compare_wave lvds_rx_params.txt [parameter_lines 2.0 0.9]]
write_fit_case compare_inverted "as compare_ideal, the transistors' output inverted" \
    [list prbs_meta.txt $compare_meta prbs_wave.txt [compare_lines 1.0e-9 0.9e-9 1] \
    lvds_rx_params.txt [parameter_lines 1.0 0.9]]

# folders written by hand, listed in the same table
set handwritten {
    datasheet_run {delays 0.9, 1.1 and 1.0 ns at tt and 1.3 and 1.2 ns at slow_hot, duty cycles 46.0 and 54.5 % at tt and 45.2 and 52.0 % at slow_hot, a summing level of 0.5 V at tt behind a quoted where field, no model_delay value}
    datasheet_garbled {as datasheet_run, one character of values.csv line 3 corrupted}
    datasheet_no_values {report.json and spec/table.md alone}
    model_fit {rising delay 1.05 to 1.41 ns and falling delay 0.71 to 0.97 ns at 100 mV, 0.90 to 1.20 ns and 0.61 to 0.83 ns at 350 mV, offsets 4, 8, 16, 12 and 6 mV at 0.1, 0.8, 1.6, 2.4 and 3.2 V}
    model_no_key {as model_fit, offset_mv missing}
    model_repeated_key {as model_fit, rise_small_ns given twice}
    model_unknown_key {as model_fit, with a delay_ns line}
    model_four_numbers {as model_fit, four numbers in cm_v}
    model_six_numbers {as model_fit, six numbers in offset_mv}
    model_garbled {as model_fit, one character of the third rise_small_ns number corrupted}
    model_not_increasing {as model_fit, 1.6 and 2.4 V swapped in cm_v}
    model_repeated_point {as model_fit, 1.6 V twice in cm_v}
    model_zero_delay {as model_fit, a falling delay of 0 at 1.6 V and 350 mV}
    model_vid_one_number {as model_fit, one number in vid_v}
    model_vid_not_increasing {as model_fit, the two vid_v numbers swapped}
    model_vid_zero {as model_fit, a first vid_v of 0}
    model_vid_negative {as model_fit, a first vid_v of -0.1 V}
    model_old_format {the fit of model_fit in the former format, with rise_ns and fall_ns and no amplitudes}
    model_pinned {the delays of model_fit 1 ns longer and its offsets, keys in the usual order without comments}
    model_replay {±100 mV edges of 100 ps at 1.2 and 0.45 V common mode with one time given twice (wave.txt), and copies with line 5 corrupted, lines 4 and 5 swapped and one sample only}
}

set channel [open [file join $here README.md] w]
puts $channel "# Post-processing cases

Every folder here but the datasheet and model ones was written by\
make_cases.tcl (run `tclsh tests/cases/make_cases.tcl` to rewrite them), so\
the script is edited and not the files.

The PRBS cases hold the prbs_meta.txt and prbs_wave.txt pair of one PRBS run,\
or a damaged copy, for tests/prbs_post.test. Every one has a bit rate of\
400 Mb/s, vdd 3.3 V, tstart 5 ns, 20 preamble bits and 127 counted bits. The\
output is an ideal PRBS7 with 100 ps linear edges, sampled every 25 ps on the\
edges and once in the middle of every bit.

The ramp cases hold the cm_ramp_meta.txt, cm_ramp_in.txt and cm_ramp_out.txt\
files of one common-mode ramp run, for tests/cm_ramp_post.test. The clock has\
a 5 ns period with input crossings at 1.5 and 4.0 ns in each period and 100 ps\
linear edges, the ramp runs from 0.1 V at 5 ns to 3.2 V at 55 ns, and the\
output swings from 0 to 3.3 V.

The fit cases hold the files of the model bench's clock and offset runs, for\
tests/model_measure.test. The clock has 100 ps linear edges, crossings every\
2.5 ns from 1.25 ns, rising first, and one 47 ns window for each of the common\
modes 0.1, 0.8, 1.6, 2.4 and 3.2 V. Each offset sweep rises by 1 V/mV\
through 1.65 V at the trip point. The compare cases hold one prbs run of the\
model bench, 40 bits of PRBS7 at 400 Mb/s and 1.2 V common mode with 100 ps\
linear edges, and a parameter file for the model whose delays at ±350 mV are\
0.8 times those at ±100 mV.

The datasheet cases are run folders of a sign-off, written by hand for tests/datasheet.test in the form that signoff writes. Each holds report.json and spec/table.md, and all but datasheet_no_values hold spec/values.csv. The run has the corners tt and slow_hot and five rows, one of them stretch and one never measured, whose limit only the table gives.

The model cases are written by hand for tests/lvds_rx_model.test. Every one but model_replay holds an lvds_rx_params.txt for the real-number model, and model_replay holds the sample files of the replay bench. model_fit gives its keys out of the usual order, with a blank line, a tab between words and two comments (one with no space after the #), and every other parameter file but model_old_format and model_pinned is a damaged copy of it. model_pinned is read by the testbench's second receiver through its PARAMS parameter. The replay samples are read with the fit of model_fit.

| Case | Content |
|---|---|"
foreach {name about} [concat $cases $handwritten] {
    puts $channel "| $name | $about |"
}
close $channel
