#!/usr/bin/env tclsh
# =============================================================================
# results_table.tcl    datasheet table of every row at every corner
# =============================================================================
#
# Usage: tclsh tools/results_table.tcl --run TEXT --out doc/results.rst BUILD_DIR
#
# Reads spec/values.csv of the six configurations' signoff runs under BUILD_DIR
# (BUILD_DIR/polder-hold, bootswitch, caparray, holdamp, cmfb, bias) and the rows' limits from the
# configurations, and writes one reStructuredText table. TEXT names the run for the table's
# caption.

namespace eval results {
    variable corners {typ ss_cold ss_hot ff_cold ff_hot}
    variable configs {
        polder-hold {signoff/polder-hold.limits.toml signoff/polder-hold.toml}
        bootswitch  {signoff/bootswitch.limits.toml}
        caparray    {signoff/caparray.limits.toml}
        holdamp     {signoff/holdamp.limits.toml}
        cmfb        {signoff/cmfb.limits.toml}
        bias        {signoff/bias.limits.toml}
    }

    # View of each whole-circuit row's figure where it is not the whole circuit with the five
    # drawn leaves extracted, and of each drawn leaf's own row
    variable views {
        pm_diff         "pm bench, caparray, holdamp, cmfb and bias extracted"
        pm_cm           "pm bench, caparray, holdamp, cmfb and bias extracted"
        startup         "startup bench, bias and holdamp extracted"
        model           "model against the whole circuit, five leaves extracted"
        logic           "RTL in Icarus"
        flow_slack_slow "routed sequencer"
        flow_slack_fast "routed sequencer"
        flow_violations "routed sequencer"
        noise_estimate  ".noise estimate, five leaves extracted"
    }
    variable leaf_view "listed leaf extracted, the others schematic"
    variable default_view "whole circuit, five leaves extracted"
}

proc results::fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc results::read_text {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Name, bound and unit of every [[spec]] table
proc results::limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set blocks [lrange [split [string map {"\[\[spec\]\]" \x01} [read_text $path]] \x01] 1 end]
        foreach block $blocks {
            set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                fail "$path: a row without a name"
            }
            set unit ""
            regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
            set bound ""
            if {[regexp -line {^max\s*=\s*([-0-9.eE+]+)} $block -> value]} {
                set bound "<= $value $unit"
            } elseif {[regexp -line {^min\s*=\s*([-0-9.eE+]+)} $block -> value]} {
                set bound ">= $value $unit"
            } else {
                fail "$path: row $name has no bound"
            }
            set stretch [regexp -line {^stretch\s*=\s*true} $block]
            dict set limits $name [dict create bound [string trim $bound] stretch $stretch \
                sense [expr {[string match "<=*" $bound] ? "max" : "min"}]]
        }
    }
    return $limits
}

# Worst value of each row at each corner, over its samples and swept conditions
proc results::values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: can't read '$line'"
        }
        lassign $fields row where value
        set corner [lindex [split $where] 0]
        if {![string is double -strict $value]} {
            fail "$path: row $row at '$where' has no number"
        }
        dict lappend table $row $corner $value
    }
    return $table
}

proc results::worst {sense values} {
    set sorted [lsort -real $values]
    return [expr {$sense eq "max" ? [lindex $sorted end] : [lindex $sorted 0]}]
}

proc results::cell {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc results::main {arguments} {
    variable corners
    variable configs
    variable views
    variable leaf_view
    variable default_view

    set run ""
    set out ""
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --run { set run $value }
            --out { set out $value }
            default { fail "unknown option '$option'" }
        }
    }
    if {$run eq "" || $out eq "" || [llength $arguments] != 1} {
        fail "usage: results_table.tcl --run TEXT --out FILE BUILD_DIR"
    }
    set build [lindex $arguments 0]

    set lines {}
    lappend lines ".. Generated by tools/results_table.tcl from the signoff reports of $run; do not edit."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Row"
    lappend lines "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    lappend lines "     - View"

    dict for {config paths} $configs {
        set limits [limits $paths]
        set table [values [file join $build $config spec values.csv]]
        dict for {row bound} $limits {
            if {![dict exists $table $row]} {
                fail "$config: row $row has no value in the run"
            }
            set values [dict get $table $row]
            set name $row
            if {[dict get $bound stretch]} {
                append name " (stretch)"
            }
            if {$config ne "polder-hold"} {
                set name "$config: $name"
            }
            lappend lines "   * - $name"
            lappend lines "     - [dict get $bound bound]"
            foreach corner $corners {
                set here {}
                foreach {place value} $values {
                    if {$place eq $corner} {
                        lappend here $value
                    }
                }
                if {[llength $here] == 0} {
                    lappend lines "     - "
                } else {
                    lappend lines "     - [cell [worst [dict get $bound sense] $here]]"
                }
            }
            set view $default_view
            if {$config ne "polder-hold"} {
                set view $leaf_view
            } elseif {[dict exists $views $row]} {
                set view [dict get $views $row]
            }
            lappend lines "     - $view"
        }
    }

    set channel [open $out w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "results_table: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    results::main $argv
}
