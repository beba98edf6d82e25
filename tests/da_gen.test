# =============================================================================
# da_gen.test    tests of the absorption-branch generator
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tools da_gen.tcl]
set netlist [file join $root tests cases da_net.spice]

proc generate {args} {
    global generator
    set output [file join [temporaryDirectory] da_[pid].inc]
    exec [info nameofexecutable] $generator $output {*}$args
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

test flat-1 {plates on ports take the parent's flat names} -body {
    set text [generate xdut -- $netlist]
    list [regexp -line {^rda1_1 in da1_1 } $text] \
         [regexp -line {^cda1_1 da1_1 xdut\.xp\.inner } $text] \
         [regexp -line {^cda3_1 da3_1 0 } $text]
} -result {1 1 1}

test count-1 {five branches for each charged unit, none for a shorted dummy} -body {
    llength [regexp -all -inline -line {^rda} [generate xdut -- $netlist]]
} -result 15

test value-1 {the branch is 1.76e-3 of the unit and tau sets R} -body {
    set text [generate xdut -- $netlist]
    list [regexp -line {^cda1_1 \S+ \S+ \{1\.76e-3\*\(cap_carea\*100\+1\.6e-15\)\}$} $text] \
         [regexp -line {^rda1_5 \S+ \S+ \{1e-04/\(} $text]
} -result {1 1}

test root-1 {a top-level cap_cmim named as a root gets its own branches} -body {
    set text [generate xdut xload -- $netlist]
    list [llength [regexp -all -inline -line {^rda} $text]] \
         [regexp -line {^\* xload$} $text] \
         [regexp -line {^rda4_1 out da4_1 \{1e-08/\(1\.76e-3\*\(cap_carea\*20\+7\.2e-16\)\)\}$} $text] \
         [regexp -line {^cda4_1 da4_1 0 } $text]
} -result {20 1 1 1}

test missing-1 {an unknown instance fails} -body {
    generate xnothing -- $netlist
} -returnCodes error -match glob -result {*no top-level instance xnothing*}

test missing-2 {a missing netlist fails} -body {
    generate xdut -- [file join [temporaryDirectory] no_such.spice]
} -returnCodes error -match glob -result {*can't open*}

cleanupTests
