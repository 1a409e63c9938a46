set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# each file in its own tclsh, counted from the tcltest summary
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $file]: no test summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed + $failed == 0}]
