# =============================================================================
# fingers.test    tests of the finger join of extracted leaves
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root tools fingers.tcl]
set cases [file join $root tests cases fingers]

# Joins one case into a temporary file and returns the exit code, the output and the lines.
proc join_case {name} {
    global tool cases
    set target [makeFile {} joined_$name]
    set status [catch {
        exec [info nameofexecutable] $tool [file join $cases $name] $target 2>@1
    } output]
    set lines {}
    if {[file exists $target]} {
        set channel [open $target]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
    }
    removeFile joined_$name
    return [list $status $output $lines]
}

# The device line that a name starts, as a dict of its parameters with its nodes
proc device {lines name} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $name} {
            continue
        }
        set result [dict create nodes [lrange $words 1 4]]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set result $key $value
        }
        return $result
    }
    return {}
}

test join-1 {four fingers become one device with ng 4 and the width summed} -body {
    lassign [join_case pair.spice] status output lines
    set joined [device $lines X0]
    list $status [dict get $joined nodes] [dict get $joined ng] \
        [expr {abs([dict get $joined w] - 20e-6) < 1e-12}] [regexp {5 fingers into 2 devices} $output]
} -result {0 {d g s b} 4 1 1}

test join-2 {fingers drawn the other way round add their source area to the drain} -body {
    lassign [join_case pair.spice] status output lines
    set joined [device $lines X0]
    list [expr {abs([dict get $joined ad] - 4e-12) < 1e-18}] \
         [expr {abs([dict get $joined as] - 10e-12) < 1e-18}] \
         [expr {abs([dict get $joined pd] - 16e-6) < 1e-12}] \
         [expr {abs([dict get $joined ps] - 28e-6) < 1e-12}]
} -result {1 1 1 1}

test join-3 {a finger on other nets stays apart, and other lines are copied} -body {
    lassign [join_case pair.spice] status output lines
    list [dict get [device $lines X4] nodes] [dict get [device $lines X4] ng] \
        [expr {[device $lines X1] eq {}}] [expr {"C0 d s 1.5f" in $lines}] \
        [expr {".ends" in $lines}]
} -result {{d s g b} 1 1 1 1}

test garbled-1 {an unreadable value fails and is named} -body {
    lassign [join_case garbled.spice] status output lines
    list $status [regexp {can't read the value five} $output]
} -result {1 1}

test missing-1 {a missing netlist fails} -body {
    lassign [join_case absent.spice] status output lines
    list $status [regexp {can't open} $output]
} -result {1 1}

cleanupTests
