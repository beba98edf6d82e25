# =============================================================================
# tandelta.test    tests of the loss-tangent fit
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools tandelta.tcl]

proc readings {name} {
    global root
    return [tandelta::read_readings [file join $root tests cases $name]]
}

proc fitted {name} {
    return [dict get [tandelta::fit [readings $name]] tand]
}

# known answer
test law-1 {tan d from the ln law over the tester grid, within 1 %} -body {
    expr {abs([fitted law.csv] / 1.2e-3 - 1) < 0.01}
} -result 1

test law-2 {tan d from the bench reads alone, within 1 %} -body {
    expr {abs([fitted bench_reads.csv] / 1.2e-3 - 1) < 0.01}
} -result 1

test offset-1 {droop and a level-dependent offset land in the intercept, not the slope} -body {
    set result [tandelta::fit [readings law_offset.csv]]
    list [expr {abs([dict get $result tand] / 1.2e-3 - 1) < 0.01}] \
         [expr {abs([dict get $result intercept_v] - 4e-4) < 1e-9}]
} -result {1 1}

test scale-1 {errors twice as large give twice the tan d} -body {
    set rows [lmap row [readings law.csv] {lreplace $row 3 3 [expr {2 * [lindex $row 3]}]}]
    expr {abs([dict get [tandelta::fit $rows] tand] / 2.4e-3 - 1) < 0.01}
} -result 1

test order-1 {levels given high first give the same fit} -body {
    set rows [lsort -real -decreasing -index 0 [readings bench_reads.csv]]
    expr {abs([dict get [tandelta::fit $rows] tand] / 1.2e-3 - 1) < 0.01}
} -result 1

# faults that must be caught
test swapped-1 {ts and th exchanged are caught} -body {
    fitted swapped.csv
} -returnCodes error -match glob -result {*swapped*}

test flipped-1 {a flipped sign is caught} -body {
    fitted flipped.csv
} -returnCodes error -match glob -result {*sign*}

test zero-1 {ts of 0 fails with a clear error} -body {
    readings ts_zero.csv
} -returnCodes error -match glob -result {*ts and th must be above 0*}

test missing-1 {a missing file fails} -body {
    readings no_such_file.csv
} -returnCodes error -match glob -result {*can't read*}

test garbled-1 {a value that is not a number fails} -body {
    readings garbled.csv
} -returnCodes error -match glob -result {*line 4*not a number*}

test garbled-2 {a short row fails} -body {
    readings short_row.csv
} -returnCodes error -match glob -result {*line 4*expected 4 fields*}

test levels-1 {one level alone fails} -body {
    tandelta::fit [lsearch -all -inline -index 0 -real [readings law.csv] 0.9]
} -returnCodes error -match glob -result {*exactly two input levels*}

cleanupTests
