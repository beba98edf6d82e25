# =============================================================================
# stress_gen.test    tests of the device-voltage probe generator
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tools stress_gen.tcl]
set netlist [file join $root tests cases stress_net.spice]

proc generate {args} {
    global generator
    set output [file join [temporaryDirectory] stress_[pid].inc]
    exec [info nameofexecutable] $generator {*}$args
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

proc output {} {
    file join [temporaryDirectory] stress_[pid].inc
}

test device-1 {every MOS is probed, the capacitor is not} -body {
    set text [generate [output] xdut -- $netlist]
    list [regexp -line {^\* Largest .* of 2 sg13_hv MOS\.$} $text] \
         [regexp -line {^  set leaf_ds_worst = xn$} $text] \
         [regexp -line {^  set leaf_ds_worst = xp$} $text] \
         [regexp {xc} $text]
} -result {1 1 1 0}

test flat-1 {ports take the parent's nets and ground reads as 0} -body {
    regexp -line {^let stress = vecmax\(abs\(v\(b\) - 0\)\)$} [generate [output] xdut -- $netlist]
} -result 1

test window-none-1 {without a window no mask is read} -body {
    regexp {window_} [generate [output] xdut -- $netlist]
} -result 0

test window-1 {a window repeats both figures under its mask} -body {
    set text [generate --window reset [output] xdut -- $netlist]
    list [regexp -line {^let stress = vecmax\(abs\(v\(b\) - 0\) \* window_reset\)$} $text] \
         [regexp -line {^let stress = vecmax\(abs\(v\(b\) - 0\)\)$} $text] \
         [regexp -line {^echo leaf xdut in reset: } $text] \
         [regexp -line {^print gate_channel_reset_max_v drain_source_reset_max_v$} $text] \
         [regexp -line {^print gate_channel_max_v drain_source_max_v gate_bulk_max_v$} $text]
} -result {1 1 1 1 1}

test window-2 {gate-to-bulk is taken over the whole run only} -body {
    set text [generate --window reset --window track [output] xdut -- $netlist]
    list [llength [regexp -all -inline -line {^let stress = vecmax\(abs\(v\(a\) - (?:0|v\(vdda\))\)\)$} $text]] \
         [regexp -line {^let stress = vecmax\(abs\(v\(a\) - \S+\) \* window_\w+\)$} $text]
} -result {2 0}

test window-name-1 {a window name must be a lower-case word} -body {
    generate --window Reset-1 [output] xdut -- $netlist
} -returnCodes error -match glob -result {*window name 'Reset-1'*}

cleanupTests
