# =============================================================================
# all.tcl    runs every Tcl test file
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set log  [file join [temporaryDirectory] tcltest_[pid].log]
configure -testdir $here -singleproc 1 -outfile $log

# runAllTests clears its counts, so they are read back from its summary line.
runAllTests

set channel [open $log]
set text [read $channel]
close $channel
file delete $log
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tcl tests: no summary line"
    exit 1
}
puts "tcl tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $total == 0}]
