#!/usr/bin/env tclsh
# =============================================================================
# model_grid.tcl    tester grid on the model, as tan d readings
# =============================================================================
#
# Usage: tclsh tools/model_grid.tcl [--params FILE] [--build DIR] READINGS.csv [+NAME=VALUE ...]
#
# FILE holds one +NAME=VALUE a line, as tools/model_check.tcl writes model_params.txt. Plusargs
# on the command line come after the file's and override them. READINGS.csv gets the header
# level_v,ts_s,th_s,error_v and one row per level and grid point.

set root [file dirname [file dirname [file normalize [info script]]]]
set names {cs_f branch_f slew_v_per_ns tau_ns offset_v gain_error leak_v_per_us}

# ts 1, 2, 5, 10 and th 8 to 512 cycles, two levels
set points 56

proc fail {message} {
    puts stderr "model_grid: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh tools/model_grid.tcl ?--params FILE? ?--build DIR? READINGS.csv ?+NAME=VALUE ...?"
}

# A parameter the model does not know would be ignored by it, so it fails here.
proc plusarg {text where} {
    global names
    if {![regexp {^\+(\w+)=(\S+)$} $text -> name value]} {
        fail "$where: '$text' is not +NAME=VALUE"
    }
    if {$name ni $names} {
        fail "$where: the model has no parameter '$name'"
    }
    if {![string is double -strict $value]} {
        fail "$where: '$value' is not a number"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

set params ""
set build [file join $root build model]
set readings ""
set overrides {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -glob -- $argument {
        --params {
            set params [lindex $argv [incr i]]
            if {$params eq ""} usage
        }
        --build {
            set build [lindex $argv [incr i]]
            if {$build eq ""} usage
        }
        +* {
            lappend overrides [plusarg $argument "command line"]
        }
        -* usage
        default {
            if {$readings ne ""} usage
            set readings $argument
        }
    }
}
if {$readings eq ""} usage

set plusargs {}
if {$params ne ""} {
    if {[catch {open $params} channel]} {
        fail "can't read $params"
    }
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend plusargs [plusarg $line "$params line $number"]
    }
    close $channel
    if {[llength $plusargs] == 0} {
        fail "$params holds no parameter"
    }
}
lappend plusargs {*}$overrides

# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

file mkdir $build
set vvp [file join $build grid.vvp]
set sources [list [file join $root model grid_tb.sv] [file join $root model tester.sv] \
                 [file join $root model th_model.sv] [file join $root rtl sequencer.sv]]
if {[catch {exec iverilog -g2012 -o $vvp {*}$sources} message]} {
    fail "iverilog: $message"
}

file delete $readings
if {[catch {exec vvp -n $vvp +readings=[file normalize $readings] {*}$plusargs} message]} {
    fail "vvp: $message"
}

# The bench stops with a message and no file on a phase of the wrong length.
if {[catch {open $readings} channel]} {
    fail "the grid bench wrote no $readings"
}
set rows [llength [lsearch -all -regexp [split [read $channel] "\n"] {^[-0-9]}]]
close $channel
if {$rows != $points} {
    fail "$readings holds $rows reads, not $points"
}
puts "model_grid: $points reads in $readings"
