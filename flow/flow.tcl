#!/usr/bin/env tclsh
# =============================================================================
# flow.tcl    sequencer through the stock OpenROAD flow
# =============================================================================
#
# Usage: tclsh flow/flow.tcl
#
# tclsh runs the flow into build/flow, then starts openroad on this same script once for
# each library corner (FLOW_CORNER set), so that each corner is timed with its own Liberty
# alone.

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
set work     [file join $root build flow]
set results  [file join $work results ihp-sg13g2 sequencer base]
set odb      [file join $results 6_final.odb]

# -----------------------------------------------------------------------------
# Routed timing, inside openroad
# -----------------------------------------------------------------------------

if {[info exists env(FLOW_CORNER)]} {
    set corner   $env(FLOW_CORNER)
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set library  [dict get {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } $corner]

    read_liberty [file join $platform lib $library]
    read_db $odb
    read_sdc [file join $flow_dir constraint.sdc]
    set_propagated_clock [all_clocks]

    # nominal RC from the platform's rules
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
    set spef [file join $work sequencer_$corner.spef]
    write_spef $spef
    read_spef $spef

    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # An unconstrained design leaves the slack at infinity, which the parent rejects.
    set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
    set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
    puts "flow_result $corner setup $setup hold $hold"
    puts "flow_result $corner electrical [sta::max_slew_violation_count]\
        [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"

    # routing markers, antennas and unrouted nets
    # A database that the detailed router never wrote has no DRC category, and its -1 is
    # rejected by the parent.
    set block   [ord::get_db_block]
    set markers -1
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set markers [$category getMarkerCount]
        }
    }
    set antennas [check_antennas]
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "flow_result $corner markers $markers antennas $antennas unrouted $unrouted"
    exit 0
}

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# CPU time of every child that has been waited for, from the kernel's own count
proc child_cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    lassign [lrange $fields 13 14] user system
    return [expr {($user + $system) / double([exec getconf CLK_TCK])}]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the stock flow"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set start [clock milliseconds]

# make runs in the work folder, so nothing is written beside the stock flow.
cd $work
if {[catch {
    exec make --file=[file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work finish >& $log
}]} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow stopped, see $log"
}
if {![file isfile $odb]} {
    fail "the flow left no $odb"
}

# -----------------------------------------------------------------------------
# Timing and routing of the routed database
# -----------------------------------------------------------------------------

set violations 0
foreach corner {slow fast} {
    set env(FLOW_CORNER) $corner
    set corner_log [file join $work timing_$corner.log]
    if {[catch {
        exec openroad -no_init -no_splash -threads 2 -exit [file join $flow_dir flow.tcl] \
            >& $corner_log
    }]} {
        puts stderr [exec tail -n 30 $corner_log]
        fail "timing at the $corner corner stopped, see $corner_log"
    }
    set text [read_text $corner_log]

    if {![regexp "flow_result $corner setup (\\S+) hold (\\S+)" $text -> setup hold]
        || ![string is double -strict $setup] || ![string is double -strict $hold]
        || abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no finite setup and hold slack at the $corner corner, see $corner_log"
    }
    if {![regexp "flow_result $corner electrical (\\d+) (\\d+) (\\d+)" $text -> \
            slews capacitances fanouts]} {
        fail "no electrical count at the $corner corner, see $corner_log"
    }
    if {![regexp "flow_result $corner markers (\\d+) antennas (\\d+) unrouted (\\d+)" \
            $text -> markers antennas unrouted]} {
        fail "no routing count at the $corner corner, see $corner_log"
    }

    set slack($corner) [expr {min($setup, $hold)}]
    set violations [expr {max($violations, $markers + $antennas + $unrouted)}]
    puts [format "%s corner: setup %.3f ns, hold %.3f ns, %d slew, %d capacitance and %d fanout violations" \
        $corner $setup $hold $slews $capacitances $fanouts]
    puts "$corner corner: $markers routing markers, $antennas antenna violations, $unrouted unrouted nets"
}
unset env(FLOW_CORNER)

puts [format "run: %.0f s wall, %.0f s CPU" \
    [expr {([clock milliseconds] - $start) / 1000.0}] [child_cpu_seconds]]

puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
puts "violations = $violations"
