#!/usr/bin/env tclsh
# =============================================================================
# model_readings.tcl    model readings over the tester grid, fitted
# =============================================================================
#
# Usage: tclsh tools/model_readings.tcl [--corner NAME] [--out DIR]
#
# Takes the model's parameters from the block runs at the corner, writes the model's readings
# over the whole tester grid, and fits them with the tester's fit. The same grid is run again
# with no static error and no droop, which leaves the five absorption branches alone, so the
# report separates the model's own errors from the branches' departure from the ln law.

set here [file dirname [file normalize [info script]]]
source [file join $here testmode.tcl]
source [file join $here tandelta.tcl]

# Bench value of the branches, tan d 1.2e-3
set law_tand 1.2e-3

proc fail {message} {
    puts stderr "model_readings: $message"
    exit 1
}

set corner typ
set out build/tandelta
foreach {option value} $argv {
    switch -- $option {
        --corner { set corner $value }
        --out    { set out $value }
        default  { fail "unknown option '$option'" }
    }
}
file mkdir $out

# -----------------------------------------------------------------------------
# Parameters and readings
# -----------------------------------------------------------------------------

if {[catch {testmode::model_params $corner [file join $out params]} plusargs]} {
    fail $plusargs
}
set params [file join $out model_params_$corner.txt]
set channel [open $params w]
puts $channel [join $plusargs \n]
close $channel
puts "model_readings: parameters at $corner in $params"

set readings [file join $out model_$corner.csv]
set branches [file join $out branches_$corner.csv]
set grid [file join $here model_grid.tcl]
foreach {path extra} [list $readings {} \
        $branches {+offset_v=0 +gain_error=0 +leak_v_per_us=0}] {
    set command [list [info nameofexecutable] $grid --params $params \
        --build [file join $out grid] $path {*}$extra]
    puts "model_readings: [join $command]"
    if {[catch {exec {*}$command 2>@1} message]} {
        fail $message
    }
}

# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

if {[catch {
    set model [tandelta::fit [tandelta::read_readings $readings]]
    set alone [tandelta::fit [tandelta::read_readings $branches]]
} message]} {
    fail $message
}
set tand [dict get $model tand]
set tand_alone [dict get $alone tand]

puts "model_readings: fit of the model's readings at $corner over the tester grid"
puts [format "tand               = %.6e" $tand]
puts [format "intercept_uv       = %.3f" [expr {[dict get $model intercept_v] * 1e6}]]
puts [format "residual_uv        = %.3f" [expr {[dict get $model residual_v] * 1e6}]]
puts "points             = [dict get $model points]"
puts [format "branches_tand      = %.6e" $tand_alone]
puts [format "against_law_pct    = %+.3f" [expr {($tand / $law_tand - 1) * 100}]]
puts [format "branches_law_pct   = %+.3f" [expr {($tand_alone / $law_tand - 1) * 100}]]
puts [format "against_branches_pct = %+.3f" [expr {($tand / $tand_alone - 1) * 100}]]
