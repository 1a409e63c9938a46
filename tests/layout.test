package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build layout_test]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the Makefile and layout scripts in a scratch folder, one script changed, an old cell of it left in place
proc broken_copy {name script from to} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir [file join $copy build layout]
    file copy [file join $::root Makefile] [file join $::root layout] $copy

    set path [file join $copy layout $script]
    set text [read_text $path]
    if {[string first $from $text] < 0} {
        error "$path has no \"$from\""
    }
    write_text $path [string map [list $from $to] $text]
    write_text [file join $copy build layout [file rootname $script].mag] "magic\ntech sky130A\n<< end >>\n"
    return $copy
}

# exit code, the failure line, and whether the old cell is still there
proc make_layout {copy script} {
    set code 0
    if {[catch {exec make -C $copy layout 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : $output}]
    }
    list $code [lsearch -inline [split $output \n] layout:*] \
        [file exists [file join $copy build layout [file rootname $script].mag]]
}

test tools {magic, make and the kit} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {[auto_execok make] ne ""}] \
        [file isdirectory [file join $env(PDK_ROOT) sky130A libs.tech magic]]
} -result {1 1 1}

test script-error {a misspelt generator stops the script, and make layout fails} -body {
    set copy [broken_copy misspelt rx_input.tcl {sky130::${kind}_draw $parameters} {sky130::${kind}_drw $parameters}]
    make_layout $copy rx_input.tcl
} -result {2 {layout: layout/rx_input.tcl failed, see build/layout_rx_input.log} 0}

test no-save {a script that never saves its cell fails make layout} -body {
    set copy [broken_copy unsaved rx_input.tcl {save build/layout/rx_input.mag} {}]
    make_layout $copy rx_input.tcl
} -result {2 {layout: layout/rx_input.tcl failed, see build/layout_rx_input.log} 0}

file delete -force $work
cleanupTests
