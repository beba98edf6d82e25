#!/usr/bin/env tclsh
# =============================================================================
# model_check.tcl    model of th_analog against the transistors
# =============================================================================
#
# Usage: tclsh tools/model_check.tcl [--params-only]
#
# Runs from the project's root under signoff, at the corner of the SIGNOFF_* variables, and
# prints "name = number" lines. --params-only stops after the block runs that set the model's
# parameters, which it also writes to model_params.txt in $SIGNOFF_DIR as plusargs.

source [file join [file dirname [file normalize [info script]]] tandelta.tcl]

namespace eval model_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Tan d bench: differential levels and reads after the sampling instant
    variable levels   {0.9 -0.9}
    variable reads_us {0.8 3.2 12.8}

    # Each side's branches lump the four units' branches, each 1.76e-3 of a unit.
    variable units 4
    variable share 1.76e-3

    # Printed name and scale of each model parameter
    variable printed {
        cs_f          {cs_ff          1e15}
        branch_f      {branch_ff      1e15}
        slew_v_per_ns {slew_v_per_us  1e3}
        tau_ns        {tau_ns         1}
        offset_v      {offset_uv      1e6}
        gain_error    {gain_error_ppm 1e6}
        leak_v_per_us {leak_uv_per_us 1e6}
    }
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

proc model_check::read_file {path} {
    if {[catch {open $path} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc model_check::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Deck composition
# -----------------------------------------------------------------------------

# Subcircuit names defined in a netlist, lower case
proc model_check::defined_cells {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Inlines every .include below a file and drops each subcircuit that the sign-off netlist
# already defines, so a listed leaf is simulated from that netlist alone.
proc model_check::inline_deck {path listed} {
    variable root
    set out {}
    set skipping 0
    set text [string map [list {$ROOT} $root] [read_file $path]]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^\s"]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend out "* from [file tail $name]" {*}[inline_deck $name $listed]
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]
                && [string tolower $cell] in $listed} {
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        lappend out $line
    }
    return $out
}

# Kit standard cells that the deck instantiates and the sign-off netlist lacks
proc model_check::kit_cells_for {lines listed library} {
    set wanted {}
    foreach line $lines {
        if {[regexp -nocase {^\s*x} $line]} {
            foreach word [regexp -all -inline {\S+} $line] {
                set word [string tolower $word]
                if {[string match sg13g2_* $word] && $word ni $listed && $word ni $wanted} {
                    lappend wanted $word
                }
            }
        }
    }
    if {[llength $wanted] == 0} {
        return {}
    }

    set out {}
    set found {}
    set keeping 0
    foreach line [split [read_file $library] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            set keeping [expr {[string tolower $cell] in $wanted}]
            if {$keeping} {
                lappend found [string tolower $cell]
            }
        }
        if {$keeping} {
            lappend out $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set keeping 0
            }
        }
    }
    foreach cell $wanted {
        if {$cell ni $found} {
            error "kit cell $cell is in neither the sign-off netlist nor $library"
        }
    }
    return $out
}

# Writes NAME.sp in the work folder: the deck's title line, the corner's header, the sign-off
# netlist, any kit cells it lacks, and the deck's own lines.
proc model_check::compose {deck name work header netlist library} {
    set listed [defined_cells [read_file $netlist]]
    set lines [inline_deck $deck $listed]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    lappend out {*}[kit_cells_for [lrange $lines 1 end] $listed $library]
    lappend out {*}[lrange $lines 1 end]
    write_file [file join $work $name.sp] "[join $out \n]\n"
    return $name
}

# -----------------------------------------------------------------------------
# Simulation runs
# -----------------------------------------------------------------------------

# The kit's OSDI models load from a .spiceinit in the work folder, with one thread a run.
proc model_check::write_spiceinit {work osdi} {
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file readable $path]} {
            error "missing $path"
        }
        lappend lines "osdi '$path'"
    }
    write_file [file join $work .spiceinit] "[join $lines \n]\n"
}

# Runs the named decks in the work folder, at most two at a time, and waits for all of them.
# Each shell stays on its pipe until ngspice ends and then prints the exit status, so the pipe
# closes exactly when the run does. A run fails on a non-zero exit or an error line in its log.
proc model_check::run_decks {work names} {
    variable running
    variable status
    set queue $names
    set running {}
    array unset status
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < 2} {
            set queue [lassign $queue name]
            set script "cd '$work' && ngspice -b $name.sp > $name.log 2>&1; echo \$?"
            set channel [open [list | sh -c $script] r]
            fconfigure $channel -blocking 0
            set status($name) ""
            fileevent $channel readable [list [namespace current]::finish_run $channel $name]
            dict set running $name $channel
        }
        vwait [namespace current]::running
    }

    set pattern {^\s*error.*$|^.*(failed!|aborted|solution failed).*$}
    set failed {}
    foreach name $names {
        set log [read_file [file join $work $name.log]]
        if {[string trim $status($name)] ne "0"} {
            lappend failed "$name (exit [string trim $status($name)])"
        } elseif {[regexp -line -nocase $pattern $log line]} {
            lappend failed "$name ('[string trim $line]')"
        }
    }
    if {[llength $failed] > 0} {
        error "simulation failed: [join $failed {, }]"
    }
}

proc model_check::finish_run {channel name} {
    variable running
    variable status
    append status($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status($name) "shell: $message"
    }
    set running [dict remove $running $name]
}

# Every "name = number" line of a log, as a dict
proc model_check::figures {path} {
    set values {}
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value]
                && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc model_check::figure {values name run} {
    if {![dict exists $values $name]} {
        error "$run printed no $name"
    }
    return [dict get $values $name]
}

# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

# cs holds the model_cs figures and hold the model_hold figures. The droop is the slope from
# the first read to the last, and each level's static error is its first read less that
# droop, so offset and gain error apply from the sampling instant as in the model.
proc model_check::parameters {cs hold} {
    variable levels
    variable reads_us
    variable units
    variable share

    set unit [figure $cs unit_ff model_cs]
    set side [expr {([figure $cs cs_p_ff model_cs] + [figure $cs cs_n_ff model_cs]) / 2.0}]

    set first [lindex $reads_us 0]
    set last [lindex $reads_us end]
    set slopes {}
    set static {}
    foreach side_name {pos neg} {
        set early [figure $hold err1_$side_name model_hold]
        set late [figure $hold err[llength $reads_us]_$side_name model_hold]
        set slope [expr {($late - $early) / ($last - $first)}]
        lappend slopes $slope
        lappend static [expr {$early - $slope * $first}]
    }
    lassign $levels high low
    lassign $static static_high static_low

    set slew 0.0
    set tau 0.0
    foreach side_name {pos neg} {
        set slew [expr {$slew + [figure $hold slew_$side_name model_hold] / 2.0}]
        set tau [expr {$tau + [figure $hold tau_$side_name model_hold] / 2.0}]
    }
    foreach value [list $unit $side $slew $tau] {
        if {$value <= 0} {
            error "model_hold or model_cs gave a figure of $value, which must be above 0"
        }
    }

    return [dict create \
        cs_f          [expr {$side * 1e-15}] \
        branch_f      [expr {$units * $share * $unit * 1e-15}] \
        slew_v_per_ns [expr {$slew * 1e-9}] \
        tau_ns        [expr {$tau * 1e9}] \
        offset_v      [expr {($static_high + $static_low) / 2.0}] \
        gain_error    [expr {($static_high - $static_low) / ($high - $low)}] \
        leak_v_per_us [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2.0}]]
}

proc model_check::print_parameters {parameters} {
    variable printed
    dict for {name value} $parameters {
        lassign [dict get $printed $name] label scale
        puts [format "%-15s = %.6g" $label [expr {$value * $scale}]]
    }
}

proc model_check::plusargs {parameters} {
    set out {}
    dict for {name value} $parameters {
        lappend out [format "+%s=%.9g" $name $value]
    }
    return $out
}

# -----------------------------------------------------------------------------
# Reads of both views
# -----------------------------------------------------------------------------

# Rows of a readings file as {level th error}, read by the tan d fit's own reader
proc model_check::readings {path count} {
    set rows [lmap row [tandelta::read_readings $path] {
        lassign $row level ts th value
        list $level $th $value
    }]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] reads, not $count"
    }
    return $rows
}

# Worst |model - transistors| / max(10 % of |transistors|, 50 uV) over the transistors' reads,
# each matched by the sign of its level and its hold time. Returns the worst ratio and a row
# {level th transistors model ratio} for every read.
proc model_check::compare {transistors model} {
    set worst -1.0
    set table {}
    foreach row $transistors {
        lassign $row level th measured
        set predicted ""
        foreach other $model {
            lassign $other other_level other_th value
            if {$other_level * $level > 0 && abs($other_th - $th) <= 1e-3 * $th} {
                set predicted $value
            }
        }
        if {$predicted eq ""} {
            error "the model has no read at level $level and th $th"
        }
        set ratio [expr {abs($predicted - $measured) / max(0.1 * abs($measured), 50e-6)}]
        set worst [expr {max($worst, $ratio)}]
        lappend table [list $level $th $measured $predicted $ratio]
    }
    if {$worst < 0} {
        error "no read to compare"
    }
    return [list $worst $table]
}

# Runs the tan d sequence on the model with the short reset, as the tan d deck does.
proc model_check::run_model {work parameters} {
    variable root
    set vvp [file join $work model_tand.vvp]
    set sources [list [file join $root model tand_tb.sv] [file join $root model tester.sv] \
                     [file join $root model th_model.sv] [file join $root rtl sequencer.sv]]
    if {[catch {exec iverilog -g2012 -P tand_tb.RESET_CYCLES=4 -o $vvp {*}$sources} message]} {
        error "iverilog: $message"
    }
    set out [file join $work model_reads.csv]
    file delete $out
    set log [file join $work model.log]
    if {[catch {exec vvp -n $vvp +readings=$out {*}[plusargs $parameters] > $log 2>@1}]} {
        error "vvp failed, see $log"
    }
    return $out
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc model_check::main {arguments} {
    global env
    variable root

    set params_only 0
    foreach argument $arguments {
        switch -- $argument {
            --params-only { set params_only 1 }
            default { error "unknown argument '$argument'" }
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set work $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set library [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

    # block runs, with the tan d deck beside them
    write_spiceinit $work [file join $kit libs.tech ngspice osdi]
    set decks {}
    if {!$params_only} {
        set sequencer [file join $root build rtl sequencer_short.vvp]
        if {![file readable $sequencer]} {
            error "missing $sequencer (make rtl)"
        }
        file delete [file join $work tand_reads.csv]
        set deck [file join $root benches tand.sp]
        lappend decks [compose $deck tand $work $header $netlist $library]
    }
    foreach name {model_hold model_cs} {
        set deck [file join $root benches $name.sp]
        lappend decks [compose $deck $name $work $header $netlist $library]
    }
    run_decks $work $decks

    # parameters
    set parameters [parameters [figures [file join $work model_cs.log]] \
                               [figures [file join $work model_hold.log]]]
    print_parameters $parameters
    write_file [file join $work model_params.txt] "[join [plusargs $parameters] \n]\n"
    if {$params_only} {
        return
    }

    # both views of the six reads
    set transistors [readings [file join $work tand_reads.csv] 6]
    set model [readings [run_model $work $parameters] 6]
    lassign [compare $transistors $model] worst table
    puts [format "%8s %8s %16s %16s %8s" level th_us transistors_mv model_mv ratio]
    foreach row $table {
        lassign $row level th measured predicted ratio
        puts [format "%8.3f %8.2f %16.4f %16.4f %8.3f" $level [expr {$th * 1e6}] \
                  [expr {$measured * 1e3}] [expr {$predicted * 1e3}] $ratio]
    }
    puts [format "match_ratio = %.4f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_check::main $argv} message]} {
        puts stderr "model_check: $message"
        exit 1
    }
}
