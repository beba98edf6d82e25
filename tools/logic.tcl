#!/usr/bin/env tclsh
# =============================================================================
# logic.tcl    sequencer testbench and reset test in Icarus
# =============================================================================
#
# Usage: tclsh tools/logic.tcl
#
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic. Prints the failed checks
# of both benches as one sum. A bench that does not compile, stops with an error or prints
# no summary line counts as one failure.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}

set benches {
    sequencer_tb {benches/logic/sequencer_tb.sv rtl/sequencer.sv model/th_model.sv}
    reset_tb     {benches/logic/reset_tb.sv rtl/sequencer.sv}
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic: $tool is not installed"
        exit 1
    }
}
if {[catch {file mkdir $work} message]} {
    puts stderr "logic: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

proc run_bench {root work name sources} {
    set image [file join $work $name.vvp]
    set log   [file join $work $name.log]
    file delete -force $image $log

    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths >& [file join $work $name.compile.log]}]} {
        return [list 1 "does not compile, see [file join $work $name.compile.log]"]
    }

    set crashed [catch {exec vvp -n $image >& $log}]
    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel

    set summaries [lsearch -all -inline -regexp $lines {^failures = [0-9]+$}]
    set errors    [llength [lsearch -all -inline -regexp $lines {^VVP ERROR|^ERROR}]]
    if {[llength $summaries] != 1} {
        return [list 1 "printed [llength $summaries] summary lines, see $log"]
    }
    set failures [lindex $summaries 0 2]
    if {$crashed || $errors > 0} {
        return [list [expr {$failures + 1}] "$failures failed checks and a simulator error, see $log"]
    }
    return [list $failures "$failures failed checks, see $log"]
}

set total 0
foreach {name sources} $benches {
    lassign [run_bench $root $work $name $sources] failures note
    puts "$name: $note"
    incr total $failures
}

puts "failures = $total"
