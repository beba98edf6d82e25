#!/usr/bin/env tclsh
# =============================================================================
# testmode.tcl    one tester measurement on the model or transistors
# =============================================================================
#
# Usage: tclsh tools/testmode.tcl [--check] --ts TIME --th TIME [--level VOLTS]
#                                 [--view model|transistors] [--corner NAME]
#
# --check reads the arguments, prints the measurement and runs nothing.

namespace eval testmode {
    variable clock_s   100e-9
    variable ts_cycles {1 10}
    variable th_cycles {8 512}
    variable suffixes  {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

# A time is a number with an optional SI prefix and an optional s: 100n, 0.1us, 51.2u, 1e-7.
proc testmode::parse_time {name text} {
    variable suffixes
    set text [string trim $text]
    if {$text eq ""} {
        error "testmode: $name is missing (give a time, for example $name=100n)"
    }
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number prefix]} {
        error "testmode: $name '$text' is not a time (a number with n or u, for example 100n or 51.2u)"
    }
    return [expr {double($number) * [dict get $suffixes $prefix]}]
}

# Whole clk cycles of a time, within the sequencer's range for that code.
proc testmode::cycles {name seconds range} {
    variable clock_s
    set count [expr {round($seconds / $clock_s)}]
    if {abs($count * $clock_s - $seconds) > 1e-6 * $clock_s} {
        error "testmode: $name [format_time $seconds] is off the sequencer's grid (whole cycles of 100 ns)"
    }
    lassign $range low high
    if {$count < $low || $count > $high} {
        error "testmode: $name [format_time $seconds] is off the sequencer's grid ($low to $high cycles of 100 ns)"
    }
    return $count
}

proc testmode::format_time {seconds} {
    if {$seconds < 1e-6} {
        return [format "%g ns" [expr {$seconds * 1e9}]]
    }
    return [format "%g us" [expr {$seconds * 1e6}]]
}

proc testmode::parse_arguments {arguments} {
    variable ts_cycles
    variable th_cycles
    set options [dict create --ts "" --th "" --level 0.9 --view model --corner typ]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "testmode: unknown option '$key'"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "testmode: option '[lindex $arguments end]' has no value"
    }

    set level [string trim [dict get $options --level]]
    if {![string is double -strict $level] || abs($level) > 1.8} {
        error "testmode: LEVEL '$level' is not a differential input from -1.8 to 1.8 V"
    }
    set view [dict get $options --view]
    if {$view ni {model transistors}} {
        error "testmode: VIEW '$view' is neither model nor transistors"
    }
    set ts [parse_time TS [dict get $options --ts]]
    set th [parse_time TH [dict get $options --th]]
    return [dict create \
        ts_cycles [cycles TS $ts $ts_cycles] \
        th_cycles [cycles TH $th $th_cycles] \
        level     $level \
        view      $view \
        corner    [dict get $options --corner]]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc testmode::read_figures {text names} {
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] \
                || ![string is double -strict $value]} {
            error "testmode: the run printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc testmode::read_log {folder bench} {
    set logs [glob -nocomplain [file join $folder spec $bench * command.log] \
                  [file join $folder spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "testmode: no single log of $bench under $folder"
    }
    set channel [open [lindex $logs 0]]
    set text [read $channel]
    close $channel
    return [list [file dirname [lindex $logs 0]] $text]
}

proc testmode::signoff_sim {bench corner folder extra} {
    set command [list signoff sim tools/tester.toml $bench --corner $corner {*}$extra --out $folder]
    puts "testmode: [join $command]"
    file delete -force $folder
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "testmode: signoff sim of $bench failed"
    }
    return [read_log $folder $bench]
}

# Parameters of the model from the block runs at the corner, as plusargs
proc testmode::model_params {corner folder} {
    lassign [signoff_sim model_params $corner $folder {}] run text
    set path [file join $run model_params.txt]
    if {![file readable $path]} {
        error "testmode: the parameter run wrote no $path"
    }
    set channel [open $path]
    set plusargs [regexp -all -inline {\+\w+=\S+} [read $channel]]
    close $channel
    if {[llength $plusargs] == 0} {
        error "testmode: $path holds no parameter"
    }
    return $plusargs
}

# One folder a run, so that runs at other corners, codes or levels can go side by side
proc testmode::run_folder {settings} {
    return [format "build/testmode/%s-%s-ts%d-th%d-%s" [dict get $settings view] \
        [dict get $settings corner] [dict get $settings ts_cycles] \
        [dict get $settings th_cycles] [dict get $settings level]]
}

# The product sequencer, with its full reset, around the model
proc testmode::run_model {settings} {
    set folder [run_folder $settings]
    file mkdir $folder
    set plusargs [model_params [dict get $settings corner] $folder/params]
    puts "testmode: model parameters [join $plusargs]"

    set vvp $folder/testmode.vvp
    set sources {model/testmode_tb.sv model/tester.sv model/th_model.sv rtl/sequencer.sv}
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
        error "testmode: iverilog failed\n$output"
    }
    set command [list vvp -n $vvp +ts_cycles=[dict get $settings ts_cycles] \
        +th_cycles=[dict get $settings th_cycles] +level_v=[dict get $settings level] \
        {*}$plusargs]
    puts "testmode: [join $command]"
    if {[catch {exec {*}$command 2>@1} text]} {
        error "testmode: the model run failed\n$text"
    }
    set figures [read_figures $text {reset_us ts_ns th_us read_us sampled_v held_v}]
    puts [format "testmode: reset of %.2f us from the start" [dict get $figures reset_us]]
    return [dict create ts_s [expr {[dict get $figures ts_ns] * 1e-9}] \
        th_s [expr {[dict get $figures th_us] * 1e-6}] \
        read_s [expr {[dict get $figures read_us] * 1e-6}] \
        sampled_v [dict get $figures sampled_v] held_v [dict get $figures held_v]]
}

# The whole circuit from the DC reset state, through signoff so that the drawn leaves are extracted
proc testmode::run_transistors {settings} {
    lassign [signoff_sim testmode [dict get $settings corner] [run_folder $settings] [list \
        --at ts_cycles=[dict get $settings ts_cycles] \
        --at th_cycles=[dict get $settings th_cycles] \
        --at level_v=[dict get $settings level]]] run text
    set figures [read_figures $text \
        {ts_ns th_us read_us sampled_v held_v window_us mux_open_ns p2_fall_ns after_v}]
    return [dict create ts_s [expr {[dict get $figures ts_ns] * 1e-9}] \
        th_s [expr {[dict get $figures th_us] * 1e-6}] \
        read_s [expr {[dict get $figures read_us] * 1e-6}] \
        sampled_v [dict get $figures sampled_v] held_v [dict get $figures held_v] \
        window_s [expr {[dict get $figures window_us] * 1e-6}] \
        mux_open_s [expr {[dict get $figures mux_open_ns] * 1e-9}] \
        p2_fall_s [expr {[dict get $figures p2_fall_ns] * 1e-9}] \
        after_v [dict get $figures after_v]]
}

proc testmode::report {settings result} {
    puts [format "testmode: %s at %s, level %+.4f V, ts %d cycles, th %d cycles" \
        [dict get $settings view] [dict get $settings corner] [dict get $settings level] \
        [dict get $settings ts_cycles] [dict get $settings th_cycles]]
    puts [format "ts_ns     = %.2f" [expr {[dict get $result ts_s] * 1e9}]]
    puts [format "th_us     = %.4f" [expr {[dict get $result th_s] * 1e6}]]
    puts [format "read_us   = %.4f" [expr {[dict get $result read_s] * 1e6}]]
    puts [format "sampled_v = %.6f" [dict get $result sampled_v]]
    puts [format "held_v    = %.6f" [dict get $result held_v]]
    puts [format "error_uv  = %.1f" \
        [expr {([dict get $result held_v] - [dict get $result sampled_v]) * 1e6}]]
    if {![dict exists $result window_s]} {
        return
    }

    # read window on the transistors, from the sampling instant to the clk edge ending the hold
    puts [format "window_us   = %.4f" [expr {[dict get $result window_s] * 1e6}]]
    puts [format "mux_open_ns = %.2f" [expr {[dict get $result mux_open_s] * 1e9}]]
    puts [format "p2_fall_ns  = %.2f" [expr {[dict get $result p2_fall_s] * 1e9}]]
    puts [format "after_v     = %.6f" [dict get $result after_v]]
    puts [format "step_uv     = %.1f" \
        [expr {([dict get $result after_v] - [dict get $result held_v]) * 1e6}]]
}

proc testmode::main {arguments} {
    set check [expr {[lindex $arguments 0] eq "--check"}]
    if {$check} {
        set arguments [lrange $arguments 1 end]
    }
    set settings [parse_arguments $arguments]
    if {$check} {
        puts [format "testmode: %s at %s, level %+.4f V, ts %d cycles, th %d cycles" \
            [dict get $settings view] [dict get $settings corner] [dict get $settings level] \
            [dict get $settings ts_cycles] [dict get $settings th_cycles]]
        return
    }
    if {[dict get $settings view] eq "transistors"} {
        set result [run_transistors $settings]
    } else {
        set result [run_model $settings]
    }
    report $settings $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {testmode::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
