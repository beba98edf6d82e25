# =============================================================================
# testmode.test    tests of the tester command's arguments
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools testmode.tcl]

proc settings {args} {
    return [testmode::parse_arguments $args]
}

# known answers
test time-1 {times with and without a prefix and unit} -body {
    lmap text {100n 100ns 0.1u 0.1us 1e-7 51.2u 51200n} {
        format %.4g [testmode::parse_time TS $text]
    }
} -result {1e-07 1e-07 1e-07 1e-07 1e-07 5.12e-05 5.12e-05}

test cycles-1 {the specification's example is 1 and 512 cycles} -body {
    set result [settings --ts 100n --th 51.2u]
    list [dict get $result ts_cycles] [dict get $result th_cycles] [dict get $result view]
} -result {1 512 model}

test cycles-2 {the other ends of both ranges} -body {
    set result [settings --ts 1u --th 0.8u --view transistors --corner ss_cold]
    list [dict get $result ts_cycles] [dict get $result th_cycles] \
         [dict get $result view] [dict get $result corner]
} -result {10 8 transistors ss_cold}

test order-1 {TS and TH are not exchanged when given in the other order} -body {
    set result [settings --th 3.2u --ts 200n]
    list [dict get $result ts_cycles] [dict get $result th_cycles]
} -result {2 32}

# bad arguments
test missing-1 {TS missing} -body {
    settings --th 51.2u
} -returnCodes error -match glob -result {*TS is missing*}

test missing-2 {TH missing} -body {
    settings --ts 100n --th ""
} -returnCodes error -match glob -result {*TH is missing*}

test garbled-1 {TS not a time} -body {
    settings --ts 100x --th 51.2u
} -returnCodes error -match glob -result {*TS '100x' is not a time*}

test garbled-2 {TH not a time} -body {
    settings --ts 100n --th fast
} -returnCodes error -match glob -result {*TH 'fast' is not a time*}

test grid-1 {TS between two cycles} -body {
    settings --ts 150n --th 51.2u
} -returnCodes error -match glob -result {*TS 150 ns is off the sequencer's grid*}

test grid-2 {TS above ten cycles} -body {
    settings --ts 1.1u --th 51.2u
} -returnCodes error -match glob -result {*1 to 10 cycles*}

test grid-3 {TH below eight cycles} -body {
    settings --ts 100n --th 700n
} -returnCodes error -match glob -result {*8 to 512 cycles*}

test grid-4 {TH above 512 cycles} -body {
    settings --ts 100n --th 51.3u
} -returnCodes error -match glob -result {*8 to 512 cycles*}

test view-1 {an unknown view} -body {
    settings --ts 100n --th 51.2u --view layout
} -returnCodes error -match glob -result {*VIEW 'layout'*}

test level-1 {a level that is not a number} -body {
    settings --ts 100n --th 51.2u --level high
} -returnCodes error -match glob -result {*LEVEL 'high'*}

cleanupTests
