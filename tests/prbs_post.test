package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root bench prbs_post.tcl]
set cases [file join $root tests cases]
source $post

proc case_text {name} {
    return [result_text [measure_folder [file join $::cases $name]]]
}

# exit code, stdout and stderr of the script run as a command
proc run_post {args} {
    set streams {}
    foreach stream {stdout stderr} {
        close [file tempfile path]
        lappend streams $path
    }
    lassign $streams stdout_path stderr_path
    set code 0
    if {[catch {exec [info nameofexecutable] {*}$args > $stdout_path 2> $stderr_path} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code $message
        }
    }
    set result [list $code]
    foreach path $streams {
        set channel [open $path]
        lappend result [string trimright [read $channel] \n]
        close $channel
        file delete $path
    }
    return $result
}

# figures
test ideal {ideal output delayed by 0.9 ns} -body {
    case_text ideal
} -result "bit_errors = 0\neye_ui = 1.000"

test bit-flipped {one counted bit flipped} -body {
    case_text bit_flipped
} -result "bit_errors = 1\neye_ui = 1.000"

test stuck-low {stuck low misses every one} -body {
    case_text stuck_low
} -result "bit_errors = 64\neye_ui = 0.000"

test stuck-high {stuck high misses every zero} -body {
    case_text stuck_high
} -result "bit_errors = 63\neye_ui = 0.000"

test inverted {inverted output} -body {
    case_text inverted
} -result "bit_errors = 63\neye_ui = 1.000"

test jitter-plus-first {0.5 ns peak-to-peak, early edge last} -body {
    case_text jitter_plus_first
} -result "bit_errors = 0\neye_ui = 0.800"

test jitter-minus-first {0.5 ns peak-to-peak, early edge first} -body {
    case_text jitter_minus_first
} -result "bit_errors = 0\neye_ui = 0.800"

test jitter-wrap {0.5 ns peak-to-peak across the phase wrap} -body {
    case_text jitter_wrap
} -result "bit_errors = 0\neye_ui = 0.800"

test late {1.1 UI latency, best match at the last shift} -body {
    case_text late
} -result "bit_errors = 0\neye_ui = 1.000"

test eye-tolerance {eye within 0.01 of the ideal values} -body {
    list [expr {abs([dict get [measure_folder [file join $cases ideal]] eye_ui] - 1.0) < 0.01}] \
        [expr {abs([dict get [measure_folder [file join $cases jitter_plus_first]] eye_ui] - 0.8) < 0.01}]
} -result {1 1}

# the reference used by the latency search
test prbs7-period {64 ones in 127 bits, period 127} -body {
    set bits [prbs7 254]
    list [tcl::mathop::+ {*}[lrange $bits 0 126]] [expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}]
} -result {64 1}

test prbs7-start {first bits from the all-ones seed} -body {
    prbs7 14
} -result {0 0 0 0 0 0 1 0 0 0 0 0 1 1}

test crossings {linear interpolation, threshold sample counts as high} -body {
    find_crossings {0 1 2 3 4} {0.0 1.0 3.0 1.65 0.0} 1.65
} -result {1.325 3.0}

test sample-interpolation {linear interpolation between samples} -body {
    sample_bits {0 1 2} {0.0 3.3 3.3} {0.25 0.75 2} 1.65
} -result {0 1 1}

# input errors
test short {record cut before the last counted bit} -body {
    measure_folder [file join $cases short]
} -returnCodes error -match glob -result "*short/prbs_wave.txt: only 126 of 127 counted bits lie inside the record*"

test no-wave {missing wave file} -body {
    measure_folder [file join $cases no_wave]
} -returnCodes error -match glob -result "*no_wave/prbs_wave.txt: file not found"

test no-key {missing meta key} -body {
    measure_folder [file join $cases no_key]
} -returnCodes error -match glob -result "*no_key/prbs_meta.txt: missing key vdd"

test meta-garbled {meta line cut short} -body {
    measure_folder [file join $cases meta_garbled]
} -returnCodes error -match glob -result "*meta_garbled/prbs_meta.txt: line 1: odd number of words*"

test wave-garbled {corrupted number in the wave file} -body {
    measure_folder [file join $cases wave_garbled]
} -returnCodes error -match glob -result "*wave_garbled/prbs_wave.txt: line 200: \"3.30#00000e+00\" is not a number"

test wave-columns {wave row with one column} -body {
    measure_folder [file join $cases wave_columns]
} -returnCodes error -match glob -result "*wave_columns/prbs_wave.txt: line 513: expected 2 columns, found 1"

test wave-backwards {time going backwards} -body {
    measure_folder [file join $cases wave_backwards]
} -returnCodes error -match glob -result "*wave_backwards/prbs_wave.txt: line 201: time * goes backwards"

# command line
test command-folder {folder as argument} -body {
    run_post $post [file join $cases ideal]
} -result [list 0 "bit_errors = 0\neye_ui = 1.000" ""]

test command-signoff-dir {SIGNOFF_DIR from the project root} -setup {
    set saved [pwd]
    cd $root
    set env(SIGNOFF_DIR) [file join $cases late]
} -body {
    run_post bench/prbs_post.tcl
} -cleanup {
    unset env(SIGNOFF_DIR)
    cd $saved
} -result [list 0 "bit_errors = 0\neye_ui = 1.000" ""]

foreach name {short no_wave no_key meta_garbled wave_garbled wave_columns wave_backwards} {
    test command-$name "exit code 1 and one line on stderr for $name" -body {
        lassign [run_post $post [file join $cases $name]] code stdout stderr
        list $code $stdout [llength [split $stderr \n]] \
            [string match "prbs_post: *$name/prbs_*.txt: *" $stderr]
    } -result {1 {} 1 1}
}

test command-usage {two folders} -body {
    lindex [run_post $post a b] 0
} -result 1

cleanupTests
