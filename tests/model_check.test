# =============================================================================
# model_check.test    tests of the model bench's measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_check.tcl]

set cases [file join $root tests cases]
set compose_cases [file join $cases model_compose]

proc ratio {transistors model} {
    return [format %.6f [lindex [model_check::compare $transistors $model] 0]]
}

# Block-run figures of a known model: offset 10 uV, gain error -200 ppm, droop 1 uV/us
proc hold_figures {} {
    set values {slew_pos 4e6 slew_neg 5e6 tau_pos 30e-9 tau_neg 32e-9}
    foreach side {pos neg} level {0.9 -0.9} {
        set static [expr {10e-6 - 200e-6 * $level}]
        foreach index {1 2 3} read {0.8 3.2 12.8} {
            dict set values err${index}_$side [expr {$static + 1e-6 * $read}]
        }
    }
    return $values
}

set cs_figures {cs_p_ff 1000 cs_n_ff 1010 unit_ff 250}

# -----------------------------------------------------------------------------
# Match ratio
# -----------------------------------------------------------------------------

test ratio-1 {0.1 mV off a 1.6 mV read is 0.625 of its 10 % band} -body {
    ratio {{0.9 8e-7 -1.6e-3}} {{0.9 8e-7 -1.7e-3}}
} -result 0.625000

test ratio-2 {a read below 0.5 mV is held to 50 uV} -body {
    ratio {{0.9 8e-7 -0.2e-3}} {{0.9 8e-7 -0.25e-3}}
} -result 1.000000

test ratio-3 {a model twice the transistors is 10 bands off} -body {
    ratio {{0.9 8e-7 -1.6e-3}} {{0.9 8e-7 -3.2e-3}}
} -result 10.000000

test ratio-4 {a flipped sign is 20 bands off} -body {
    ratio {{0.9 8e-7 -1.6e-3}} {{0.9 8e-7 1.6e-3}}
} -result 20.000000

test worst-1 {the worst read is taken, large one last} -body {
    ratio {{0.9 8e-7 -1.6e-3} {0.9 3.2e-6 -2.0e-3}} {{0.9 8e-7 -1.68e-3} {0.9 3.2e-6 -2.4e-3}}
} -result 2.000000

test worst-2 {the worst read is taken, large one first} -body {
    ratio {{0.9 3.2e-6 -2.0e-3} {0.9 8e-7 -1.6e-3}} {{0.9 3.2e-6 -2.4e-3} {0.9 8e-7 -1.68e-3}}
} -result 2.000000

test match-1 {each read meets the model's read of its own level and time, in any order} -body {
    ratio {{0.9 8e-7 -1.6e-3} {-0.9 8e-7 1.7e-3} {0.9 3.2e-6 -2.6e-3}} \
          {{0.9 3.2e-6 -2.6e-3} {-0.9 8e-7 1.7e-3} {0.9 8e-7 -1.6e-3}}
} -result 0.000000

test match-2 {a read that the model lacks fails} -body {
    ratio {{0.9 8e-7 -1.6e-3} {0.9 3.2e-6 -2.6e-3}} {{0.9 8e-7 -1.6e-3}}
} -returnCodes error -match glob -result {*no read at level 0.9 and th 3.2e-6*}

test match-3 {no read at all fails} -body {
    ratio {} {}
} -returnCodes error -match glob -result {*no read*}

# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

test parameters-1 {offset, gain error and droop of a known hold} -body {
    set result [model_check::parameters $cs_figures [hold_figures]]
    list [format %.3f [expr {[dict get $result offset_v] * 1e6}]] \
         [format %.3f [expr {[dict get $result gain_error] * 1e6}]] \
         [format %.3f [expr {[dict get $result leak_v_per_us] * 1e6}]]
} -result {10.000 -200.000 1.000}

test parameters-2 {capacitance, branches, slew and settling} -body {
    set result [model_check::parameters $cs_figures [hold_figures]]
    list [format %.1f [expr {[dict get $result cs_f] * 1e15}]] \
         [format %.4f [expr {[dict get $result branch_f] * 1e15}]] \
         [format %.4f [dict get $result slew_v_per_ns]] \
         [format %.1f [dict get $result tau_ns]]
} -result {1005.0 1.7600 0.0045 31.0}

test parameters-3 {levels exchanged turn the gain error's sign} -body {
    set swapped [hold_figures]
    foreach index {1 2 3} {
        set high [dict get $swapped err${index}_pos]
        dict set swapped err${index}_pos [dict get $swapped err${index}_neg]
        dict set swapped err${index}_neg $high
    }
    format %.3f [expr {[dict get [model_check::parameters $cs_figures $swapped] gain_error] * 1e6}]
} -result 200.000

test parameters-4 {a figure missing from a run fails} -body {
    model_check::parameters $cs_figures [dict remove [hold_figures] err3_neg]
} -returnCodes error -match glob -result {*printed no err3_neg*}

test parameters-5 {a settling time constant of 0 fails} -body {
    set figures [hold_figures]
    dict set figures tau_pos 0
    dict set figures tau_neg 0
    model_check::parameters $cs_figures $figures
} -returnCodes error -match glob -result {*must be above 0*}

test plusargs-1 {parameters become plusargs of their own names} -body {
    model_check::plusargs {offset_v 1e-05 tau_ns 31}
} -result {+offset_v=1e-05 +tau_ns=31}

# -----------------------------------------------------------------------------
# Readings files
# -----------------------------------------------------------------------------

test readings-1 {six reads of the tan d bench} -body {
    set rows [model_check::readings [file join $cases bench_reads.csv] 6]
    list [llength $rows] [lindex $rows 0]
} -result {6 {-0.9 8e-7 1.510700339e-03}}

test readings-2 {a garbled value fails} -body {
    model_check::readings [file join $cases garbled.csv] 4
} -returnCodes error -match glob -result {*is not a number*}

test readings-3 {a short row fails} -body {
    model_check::readings [file join $cases short_row.csv] 4
} -returnCodes error -match glob -result {*expected 4 fields*}

test readings-4 {a read too few fails} -body {
    model_check::readings [file join $cases bench_reads.csv] 7
} -returnCodes error -match glob -result {*holds 6 reads, not 7*}

test readings-5 {a missing file fails} -body {
    model_check::readings [file join $cases no_such_file.csv] 6
} -returnCodes error -match glob -result {*can't read*}

test figures-1 {figures are read from "name = number" lines alone} -setup {
    set path [makeFile "tau_pos = 3.1e-08\nReference value :  1.0e-06\nnote = text\n" figures.log]
} -body {
    model_check::figures $path
} -cleanup {
    removeFile figures.log
} -result {tau_pos 3.1e-08}

# -----------------------------------------------------------------------------
# Deck composition
# -----------------------------------------------------------------------------

test compose-1 {a listed leaf comes from the sign-off netlist alone} -body {
    set lines [model_check::inline_deck [file join $compose_cases top.sp] {leaf}]
    list [llength [lsearch -all -regexp $lines {^\.subckt leaf}]] \
         [llength [lsearch -all -regexp $lines {^\.subckt above}]] \
         [llength [lsearch -all -regexp $lines {^r1 a b 1k}]]
} -result {0 1 0}

test compose-2 {$ROOT becomes the project's root} -body {
    set lines [model_check::inline_deck [file join $compose_cases top.sp] {leaf}]
    string match "*\"$root/build/rtl/sequencer_short.vvp\"*" [lsearch -inline $lines .model*]
} -result 1

test compose-3 {kit cells are added only where the netlist lacks them} -body {
    set lines [model_check::inline_deck [file join $compose_cases top.sp] {leaf}]
    set cells [model_check::kit_cells_for $lines {leaf} [file join $compose_cases library.spice]]
    lsearch -all -inline -regexp $cells {^\.subckt}
} -result {{.subckt sg13g2_inv_2 Y A VDD VSS}}

test compose-4 {a kit cell found nowhere fails} -body {
    model_check::kit_cells_for {{xdrv c d vddd 0 sg13g2_nand9_1}} {} \
        [file join $compose_cases library.spice]
} -returnCodes error -match glob -result {*sg13g2_nand9_1*}

test compose-5 {a deck that includes a missing file fails} -setup {
    set path [makeFile "* deck\n.include no_such_file.spice\n" broken.sp]
} -body {
    model_check::inline_deck $path {}
} -cleanup {
    removeFile broken.sp
} -returnCodes error -match glob -result {*can't read*}

test main-1 {the bench fails without its sign-off variables} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    model_check::main {}
} -cleanup {
    array set env $saved
} -returnCodes error -match glob -result {*is not set*}

test main-2 {an unknown argument fails} -body {
    model_check::main {--fast}
} -returnCodes error -match glob -result {*unknown argument*}

cleanupTests
