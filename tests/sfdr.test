# =============================================================================
# sfdr.test    tests of the held-record SFDR
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sfdr.tcl]

proc measured {name} {
    global root
    return [sfdr::measure [sfdr::read_samples [file join $root tests cases $name]] 31 64]
}

test tone-1 {a -70 dBc third harmonic reads 70 dB within 0.5 dB} -body {
    set result [measured tone_h3.csv]
    list [expr {abs([dict get $result sfdr_db] - 70) < 0.5}] [dict get $result spur_bin]
} -result {1 29}

test tone-2 {half the tone amplitude reads 6 dB less} -body {
    expr {abs([dict get [measured tone_half.csv] sfdr_db] - 63.98) < 0.5}
} -result 1

test tone-3 {the tone amplitude is read, not twice or half of it} -body {
    expr {abs([dict get [measured tone_h3.csv] amplitude] - 0.9) < 0.01}
} -result 1

test worst-1 {the larger of two spurs sets SFDR, larger one at the lower bin} -body {
    set result [measured spurs_low_first.csv]
    list [expr {abs([dict get $result sfdr_db] - 66) < 0.5}] [dict get $result spur_bin]
} -result {1 2}

test worst-2 {the larger of two spurs sets SFDR, larger one at the higher bin} -body {
    set result [measured spurs_high_first.csv]
    list [expr {abs([dict get $result sfdr_db] - 66) < 0.5}] [dict get $result spur_bin]
} -result {1 29}

test short-1 {a short record fails} -body {
    measured short.csv
} -returnCodes error -match glob -result {*40 samples, not 64*}

test missing-1 {a missing record fails} -body {
    sfdr::read_samples no_such_record.csv
} -returnCodes error -match glob -result {*can't read*}

test garbled-1 {a line that is not a sample fails} -body {
    global root
    sfdr::read_samples [file join $root tests cases garbled_record.csv]
} -returnCodes error -match glob -result {*line 4*}

test bin-1 {a tone away from the named bin fails} -body {
    global root
    sfdr::measure [sfdr::read_samples [file join $root tests cases tone_h3.csv]] 29 64
} -returnCodes error -match glob -result {*holds more than the tone*}

test bins-1 {bins 1 to 32 are given, the tone at 0 dBc and the third harmonic at -70 dBc} -body {
    global root
    set levels [sfdr::levels [sfdr::read_samples [file join $root tests cases tone_h3.csv]] 31 64]
    list [llength $levels] [lindex $levels 0 0] [lindex $levels end 0] \
         [expr {abs([lindex $levels 30 1]) < 1e-9}] \
         [expr {abs([lindex $levels 28 1] + 70) < 0.01}] \
         [expr {[lindex $levels 1 1] < -150}]
} -result {32 1 32 1 1 1}

test bins-2 {a tone of half the amplitude puts the same spur 6 dB higher} -body {
    global root
    set levels [sfdr::levels [sfdr::read_samples [file join $root tests cases tone_half.csv]] 31 64]
    expr {abs([lindex $levels 28 1] + 63.98) < 0.01}
} -result 1

test bins-3 {--bins writes the levels beside the usual figures} -setup {
    set path [makeFile {} sfdr_levels.txt]
} -body {
    global root
    set printed [exec [info nameofexecutable] [file join $root tools sfdr.tcl] --bin 31 \
        --bins $path [file join $root tests cases tone_h3.csv]]
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [regexp {sfdr_db = 70\.0} $printed] [llength $lines] [lindex $lines 29]
} -cleanup {
    removeFile sfdr_levels.txt
} -result {1 33 {29 -70.000}}

test bins-4 {--bins without a file name fails} -body {
    sfdr::main [list --bin 31 --bins]
} -returnCodes error -match glob -result {*--bins needs a file name*}

cleanupTests
