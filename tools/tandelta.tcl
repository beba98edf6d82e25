#!/usr/bin/env tclsh
# =============================================================================
# tandelta.tcl    loss-tangent fit of held test-mode errors
# =============================================================================
#
# Usage: tclsh tools/tandelta.tcl [--expect TAND] READINGS.csv
#
# READINGS.csv has the header level_v,ts_s,th_s,error_v and one row per read: the
# differential input level, track and hold times, and the held differential output less the
# sampled input. Exactly two levels, each read at the same (ts, th) points.

namespace eval tandelta {
    variable pi [expr {acos(-1)}]
    variable columns {level_v ts_s th_s error_v}

    # Tester grid: ts 0.1 to 1 us, th 0.8 to 51.2 us
    variable ts_range {0.99e-7 1.01e-6}
    variable th_range {0.79e-6 51.3e-6}
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

proc tandelta::read_readings {path} {
    variable columns
    if {![file readable $path]} {
        error "tandelta: can't read '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set header ""
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split [string map {" " ""} $line] ,]
        if {$header eq ""} {
            if {$fields ne $columns} {
                error "tandelta: $path line $number: header must be [join $columns ,]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != 4} {
            error "tandelta: $path line $number: expected 4 fields, got '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "tandelta: $path line $number: '$field' is not a number"
            }
        }
        lassign $fields level ts th value
        if {$ts <= 0 || $th <= 0} {
            error "tandelta: $path line $number: ts and th must be above 0"
        }
        lappend rows [list $level $ts $th $value]
    }
    if {$header eq ""} {
        error "tandelta: $path holds no header"
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

# Differences the two levels at each (ts, th) and regresses the difference on
# ln((ts + th) / ts) with an intercept. Returns a dict with tand, intercept_v, the mean
# offset of each level (untrimmed), points and residual_v.
proc tandelta::fit {rows} {
    variable pi
    variable ts_range
    variable th_range

    set levels [lsort -real -unique [lmap row $rows {lindex $row 0}]]
    if {[llength $levels] != 2} {
        error "tandelta: need exactly two input levels, found [llength $levels]"
    }
    lassign $levels low high
    set reads {}
    foreach row $rows {
        lassign $row level ts th value
        if {$ts < [lindex $ts_range 0] || $ts > [lindex $ts_range 1]} {
            error "tandelta: ts = $ts s is outside 0.1 to 1 us; are ts and th swapped?"
        }
        if {$th < [lindex $th_range 0] || $th > [lindex $th_range 1]} {
            error "tandelta: th = $th s is outside 0.8 to 51.2 us; are ts and th swapped?"
        }
        set key [format "%.6e %.6e" $ts $th]
        if {[dict exists $reads $level $key]} {
            error "tandelta: level $level is read twice at ts = $ts, th = $th"
        }
        dict set reads $level $key $value
    }
    if {[lsort [dict keys [dict get $reads $low]]] ne [lsort [dict keys [dict get $reads $high]]]} {
        error "tandelta: the two levels are not read at the same (ts, th) points"
    }

    set xs {}
    set ys {}
    foreach key [dict keys [dict get $reads $high]] {
        lassign $key ts th
        lappend xs [expr {log(($ts + $th) / $ts)}]
        lappend ys [expr {[dict get $reads $high $key] - [dict get $reads $low $key]}]
    }
    set count [llength $xs]
    if {$count < 2 || [llength [lsort -real -unique $xs]] < 2} {
        error "tandelta: need reads at two or more values of ln((ts + th)/ts)"
    }

    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {max($residual, abs($y - $intercept - $slope * $x))}]
    }

    # The held charge feeds the absorption branches, so the held magnitude falls: the error of
    # the higher level lies below that of the lower one, and the slope is negative.
    set tand [expr {-$pi * $slope / (2.0 * ($high - $low))}]
    if {$tand <= 0} {
        error "tandelta: fitted tan d = [format %.3e $tand] is not above 0; is the sign of the errors flipped?"
    }

    set offsets {}
    foreach level $levels {
        set values [dict values [dict get $reads $level]]
        lappend offsets [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return [dict create tand $tand intercept_v $intercept offsets_v $offsets points $count residual_v $residual levels $levels]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc tandelta::main {arguments} {
    set expect ""
    if {[lindex $arguments 0] eq "--expect"} {
        set expect [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![string is double -strict $expect] || $expect <= 0} {
            error "tandelta: --expect needs a tan d above 0"
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: tandelta.tcl \[--expect TAND\] READINGS.csv"
    }
    set result [fit [read_readings [lindex $arguments 0]]]
    puts [format "tand = %.6e" [dict get $result tand]]
    puts [format "intercept_uv = %.3f" [expr {[dict get $result intercept_v] * 1e6}]]
    foreach level [dict get $result levels] offset [dict get $result offsets_v] {
        puts [format "# level %+.4f V: mean held error %.3f uV (untrimmed)" $level [expr {$offset * 1e6}]]
    }
    puts [format "residual_uv = %.3f" [expr {[dict get $result residual_v] * 1e6}]]
    puts "points = [dict get $result points]"
    if {$expect ne ""} {
        puts [format "err_pct = %.4f" [expr {abs([dict get $result tand] / $expect - 1) * 100}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tandelta::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
