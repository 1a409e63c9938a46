set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set listed 0

# listed misses
set misses [dict create]
set channel [open [file join $here misses]]
set line_number 0
while {[gets $channel line] >= 0} {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "misses: line $line_number: a name and its reason expected"
        incr failed
        continue
    }
    dict set misses $name $reason
}
close $channel

# each file in its own tclsh, counted from the tcltest summary
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file -verbose bp 2>@1} output
    set lines [split $output \n]
    puts [join [lsearch -all -inline -not -regexp $lines {^\+\+\+\+ \S+ PASSED$}] \n]

    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> pass fail]} {
        puts "[file tail $file]: no test summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail

    foreach line $lines {
        if {[regexp {^==== (\S+) FAILED$} $line -> name] && [dict exists $misses $name]} {
            puts "listed miss $name: [dict get $misses $name]"
            incr listed
            incr failed -1
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name] && [dict exists $misses $name]} {
            puts "listed miss $name passed"
        }
    }
}

if {$listed > 0} {
    puts "$listed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed + $failed + $listed == 0}]
