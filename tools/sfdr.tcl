#!/usr/bin/env tclsh
# =============================================================================
# sfdr.tcl    SFDR of a coherent record of held samples
# =============================================================================
#
# Usage: tclsh tools/sfdr.tcl --bin K [--points N] [--bins LEVELS.txt] SAMPLES.txt
#
# SAMPLES.txt holds one held differential output per line (volts); lines starting with # are
# skipped. The record must be coherent, with the tone at bin K of N (default 64), so no window
# is applied. --bins also writes the level of every bin 1 to N/2 in dBc, one "bin level" a line.

namespace eval sfdr {}

proc sfdr::read_samples {path} {
    if {![file readable $path]} {
        error "sfdr: can't read '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set value [lindex [regexp -all -inline {\S+} $line] end]
        if {[llength [regexp -all -inline {\S+} $line]] > 2 || ![string is double -strict $value]} {
            error "sfdr: $path line $number: can't read a sample from '$line'"
        }
        lappend samples $value
    }
    return $samples
}

# Power in each bin 0 .. N/2 of the record
proc sfdr::spectrum {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach x $samples {
            set angle [expr {2.0 * $pi * $k * $n / $count}]
            set real [expr {$real + $x * cos($angle)}]
            set imaginary [expr {$imaginary - $x * sin($angle)}]
            incr n
        }
        lappend powers [expr {$real ** 2 + $imaginary ** 2}]
    }
    return $powers
}

proc sfdr::check_record {samples bin points} {
    if {[llength $samples] != $points} {
        error "sfdr: the record has [llength $samples] samples, not $points"
    }
    if {$bin < 1 || $bin >= $points / 2} {
        error "sfdr: bin $bin is not between 1 and [expr {$points / 2 - 1}]"
    }
}

# Returns a dict: sfdr_db, spur_bin, amplitude (peak of the tone)
proc sfdr::measure {samples bin points} {
    check_record $samples $bin $points
    set powers [spectrum $samples]
    set signal [lindex $powers $bin]
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k != $bin && [lindex $powers $k] > $spur} {
            set spur [lindex $powers $k]
            set spur_bin $k
        }
    }
    if {$spur >= $signal} {
        error "sfdr: bin $spur_bin holds more than the tone at bin $bin"
    }
    set amplitude [expr {2.0 * sqrt($signal) / $points}]
    if {$spur <= 0} {
        error "sfdr: the record has no spur at all, which no held record gives"
    }
    return [dict create sfdr_db [expr {10.0 * log10($signal / $spur)}] spur_bin $spur_bin amplitude $amplitude]
}

# Returns a list of {bin dBc} for bins 1 .. N/2. A bin with no power at all reads the floor,
# since its logarithm has no value.
proc sfdr::levels {samples bin points {floor -200.0}} {
    check_record $samples $bin $points
    set powers [spectrum $samples]
    set signal [lindex $powers $bin]
    if {$signal <= 0} {
        error "sfdr: bin $bin holds no tone"
    }
    set levels {}
    for {set k 1} {$k < [llength $powers]} {incr k} {
        set power [lindex $powers $k]
        set level $floor
        if {$power > 0} {
            set level [expr {max(10.0 * log10($power / $signal), $floor)}]
        }
        lappend levels [list $k $level]
    }
    return $levels
}

proc sfdr::write_levels {path levels} {
    set channel [open $path w]
    puts $channel "# bin, level against the tone in dBc"
    foreach pair $levels {
        puts $channel [format "%d %.3f" {*}$pair]
    }
    close $channel
}

proc sfdr::main {arguments} {
    set bin ""
    set points 64
    set bins_path ""
    while {[string match --* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            --bin    { set bin [lindex $arguments 1] }
            --points { set points [lindex $arguments 1] }
            --bins   {
                set bins_path [lindex $arguments 1]
                if {$bins_path eq ""} {
                    error "sfdr: --bins needs a file name"
                }
            }
            default  { error "sfdr: unknown option [lindex $arguments 0]" }
        }
        set arguments [lrange $arguments 2 end]
    }
    if {![string is integer -strict $bin] || ![string is integer -strict $points] || [llength $arguments] != 1} {
        error "usage: sfdr.tcl --bin K \[--points N\] \[--bins LEVELS.txt\] SAMPLES.txt"
    }
    set samples [read_samples [lindex $arguments 0]]
    set result [measure $samples $bin $points]
    puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
    puts [format "amplitude_mv = %.3f" [expr {[dict get $result amplitude] * 1e3}]]
    puts "spur_bin = [dict get $result spur_bin]"
    if {$bins_path ne ""} {
        write_levels $bins_path [levels $samples $bin $points]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sfdr::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
