# =============================================================================
# net_check.test    tests of the extracted-net check
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root tools net_check.tcl]
set cases [file join $root tests cases net_check]

# Runs the check on the case hierarchy and returns its exit code and output.
proc check {benches extracted} {
    global tool cases
    set status [catch {
        exec [info nameofexecutable] $tool --spice [file join $cases spice] \
            --benches [file join $cases $benches] sw=[file join $cases extracted $extracted] 2>@1
    } output]
    return [list $status $output]
}

test clean-1 {every named net in the extraction passes} -body {
    lassign [check benches sw.spice] status output
    list $status [regexp {8 names, 6 inside drawn cells, 0 failed} $output]
} -result {0 1}

test clean-2 {the check prints every name with its net} -body {
    lassign [check benches sw.spice] status output
    list [regexp -line {^\s+ok\s+nodeset\s+xdut\.xa\.bt\s+net bt of sw, in } $output] \
         [regexp -line {^\s+ok\s+branch\s+outp\s+top-level net$} $output]
} -result {1 1}

test missing-1 {an unlabelled plate net fails and is named} -body {
    lassign [check benches sw_unlabelled.spice] status output
    list $status \
         [regexp -line {^\s+MISSING\s+branch\s+xdut\.xa\.bt\s+net bt of sw, not in } $output] \
         [regexp -line {^\s+MISSING\s+nodeset\s+xdut\.xa\.bt\s} $output] \
         [regexp {3 failed} $output]
} -result {1 1 1 1}

test file-1 {a missing extracted netlist fails} -body {
    lassign [check benches no_such.spice] status output
    list $status [string match "*can't open*no_such.spice*" $output]
} -result {1 1}

test garbled-1 {an extracted netlist cut short fails} -body {
    lassign [check benches sw_garbled.spice] status output
    list $status [string match "*can't parse 'x2 bt'*" $output]
} -result {1 1}

test resolve-1 {a name on no net, and a port named from inside, both fail} -body {
    lassign [check stale sw.spice] status output
    list $status \
         [regexp -line {^\s+FAIL\s+branch\s+xdut\.xa\.boot\s+sw has no net boot$} $output] \
         [regexp -line {^\s+FAIL\s+nodeset\s+xdut\.xa\.in\s+in is a port of sw} $output]
} -result {1 1 1}

test usage-1 {no extracted cell fails} -body {
    catch {exec [info nameofexecutable] $tool 2>@1} output
    string match "*no CELL=EXTRACTED.spice given*" $output
} -result 1

cleanupTests
