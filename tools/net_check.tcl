#!/usr/bin/env tclsh
# =============================================================================
# net_check.tcl    named nets of drawn leaves against their extraction
# =============================================================================
#
# Usage: tclsh tools/net_check.tcl [--spice DIR] [--benches DIR] CELL=EXTRACTED.spice ...
#
# Every flat node name of the branch files (BENCHES/da*.inc) and of the nodesets in
# BENCHES/*.sp and BENCHES/*.inc is resolved through the hierarchy of SPICE/*.spice and the
# top-level instances of the benches that use the file. A name that ends on a net inside a
# listed cell must name a node of that cell's extracted subcircuit, because ngspice takes an
# unknown name as a new node without a word.

proc fail {message} {
    puts stderr "net_check: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

set spice_dir   spice
set benches_dir benches
set extracted   {}
set index 0
while {$index < [llength $argv]} {
    set word [lindex $argv $index]
    if {$word in {--spice --benches} && $index + 1 < [llength $argv]} {
        set [string range $word 2 end]_dir [lindex $argv [incr index]]
    } elseif {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> cell path]} {
        dict set extracted [string tolower $cell] $path
    } else {
        fail "usage: net_check.tcl \[--spice DIR\] \[--benches DIR\] CELL=EXTRACTED.spice ..."
    }
    incr index
}
if {[dict size $extracted] == 0} {
    fail "no CELL=EXTRACTED.spice given"
}

# -----------------------------------------------------------------------------
# Extracted subcircuits
# -----------------------------------------------------------------------------

# Returns the nodes of the one .subckt CELL in the file, after checking its ports against the
# schematic's. Other subcircuits in the file are skipped.
proc read_extracted {cell path} {
    global ports
    set state outside
    set found 0
    set nodes {}
    set devices 0
    foreach words [netlist_lines $path] {
        set words [lmap word $words {string tolower $word}]

        # A word that starts with * opens a trailing comment.
        set comment [lsearch -glob $words {\**}]
        if {$comment >= 0} {
            set words [lrange $words 0 [expr {$comment - 1}]]
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$state ne "outside"} {
                fail "$path: .subckt inside a .subckt"
            }
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    fail "$path: two .subckt $cell"
                }
                set found 1
                set state cell
                set cell_ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        fail "$path: can't parse the .subckt line"
                    }
                    lappend cell_ports $word
                }
                set nodes $cell_ports
            } else {
                set state other
            }
        } elseif {$first eq ".ends"} {
            if {$state eq "outside"} {
                fail "$path: .ends without .subckt"
            }
            set state outside
        } elseif {[string index $first 0] eq "."} {
            if {$state eq "cell" && $first ni {.param .model}} {
                fail "$path: can't parse '[join $words]' in .subckt $cell"
            }
        } elseif {$state eq "outside"} {
            fail "$path: can't parse '[join $words]' outside any .subckt"
        } elseif {$state eq "cell"} {
            set element_nodes [device_nodes $words]
            if {$element_nodes eq "?"} {
                fail "$path: can't parse '[join $words]'"
            }
            lappend nodes {*}$element_nodes
            incr devices
        }
    }
    if {$state ne "outside"} {
        fail "$path: no .ends after the last .subckt"
    }
    if {!$found} {
        fail "$path: no .subckt $cell"
    }
    if {$cell_ports ne $ports($cell)} {
        fail "$path: ports of $cell are '$cell_ports', the schematic's are '$ports($cell)'"
    }
    set nodes [lsort -unique $nodes]
    puts "net_check: $cell in $path, [llength $cell_ports] ports, [llength $nodes] nets, $devices elements"
    return $nodes
}

# Nodes of one element line, or ? where the line does not fit its kind.
proc device_nodes {words} {
    set kind [string index [lindex $words 0] 0]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    switch -- $kind {
        x - q {
            set count [expr {[llength $plain] - 1}]
        }
        m {
            set count 4
        }
        c - r - l - d {
            set count 2
        }
        default {
            return ?
        }
    }
    if {$count < 1 || [llength $plain] < $count + 1} {
        return ?
    }
    return [lrange $plain 0 [expr {$count - 1}]]
}

# -----------------------------------------------------------------------------
# Bench files
# -----------------------------------------------------------------------------

# Reads one file and, in turn, what it includes: top-level instances, includes, nodesets.
proc scan_file {path} {
    global toplevel includes nodesets
    if {[info exists toplevel($path)]} {
        return
    }
    set toplevel($path) [read_netlist $path]
    set includes($path) {}
    set nodesets($path) {}
    set pattern {v\(\s*([^\s(),=]+)\s*\)\s*=\s*[^\s=]+}
    foreach words [netlist_lines $path] {
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc}} {
            set target [string trim [lindex $words 1] {"'}]
            lappend includes($path) [file normalize [file join [file dirname $path] $target]]
        } elseif {$first eq ".nodeset"} {
            set rest [join [lrange $words 1 end]]
            regsub -all -nocase $pattern $rest "" left
            if {[string trim $left] ne ""} {
                fail "$path: can't parse '[join $words]'"
            }
            foreach {match name} [regexp -all -inline -nocase $pattern $rest] {
                lappend nodesets($path) [string tolower $name]
            }
        }
    }
    foreach target $includes($path) {
        scan_file $target
    }
}

proc closure {path {seen {}}} {
    global includes
    if {$path in $seen} {
        return $seen
    }
    lappend seen $path
    foreach target $includes($path) {
        set seen [closure $target $seen]
    }
    return $seen
}

# Top-level instances seen by a file: those of every bench that includes it, or of its own.
proc scope_of {path} {
    global bench_files toplevel
    set scope {}
    foreach bench $bench_files {
        set files [closure $bench]
        if {$path ni $files} {
            continue
        }
        foreach file $files {
            dict for {name wiring} $toplevel($file) {
                if {[dict exists $scope $name] && [dict get $scope $name] ne $wiring} {
                    fail "[display $path]: instance $name is wired two ways in the benches that use it"
                }
                dict set scope $name $wiring
            }
        }
    }
    return $scope
}

proc display {path} {
    global shown
    if {[dict exists $shown $path]} {
        return [dict get $shown $path]
    }
    return $path
}

# -----------------------------------------------------------------------------
# Branch files
# -----------------------------------------------------------------------------

# The generator writes rdaN_K PLATE daN_K {R} and cdaN_K daN_K PLATE {C}.
proc branch_plates {path} {
    set plates {}
    foreach words [netlist_lines $path] {
        set words [lmap word $words {string tolower $word}]
        lassign $words name first second value
        if {[llength $words] != 4 || ![regexp {^([rc])(da\d+_\d+)$} $name -> kind middle]
                || ![regexp {^\{.+\}$} $value]} {
            fail "[display $path]: can't parse '[join $words]'"
        }
        if {$kind eq "r" && $second eq $middle} {
            lappend plates $first
        } elseif {$kind eq "c" && $first eq $middle} {
            lappend plates $second
        } else {
            fail "[display $path]: can't parse '[join $words]'"
        }
    }
    if {[llength $plates] == 0} {
        fail "[display $path]: no branches"
    }
    return [lsort -unique $plates]
}

# -----------------------------------------------------------------------------
# Name resolution
# -----------------------------------------------------------------------------

# Returns {CELL NET}, with CELL empty for a net of the top level, or raises the reason.
proc resolve {name scope} {
    global subcircuits ports extracted
    set parts [split $name .]
    if {[llength $parts] == 1} {
        if {$name in {0 gnd}} {
            return [list "" 0]
        }
        dict for {instance wiring} $scope {
            if {$name in [lindex $wiring 0]} {
                return [list "" $name]
            }
        }
        error "no top-level instance connects to $name"
    }

    set path [lindex $parts 0]
    if {![dict exists $scope $path]} {
        error "no top-level instance $path"
    }
    set cell [lindex [dict get $scope $path] 1]
    foreach part [lrange $parts 1 end-1] {
        if {![info exists subcircuits($cell)]} {
            error "$path is a $cell, which no netlist defines"
        }
        if {[dict exists $extracted $cell]} {
            error "$path.$part lies inside the drawn $cell, which is flat once extracted"
        }
        set model ""
        foreach element $subcircuits($cell) {
            if {[lindex $element 0] eq $part} {
                set model [lindex $element 2]
                break
            }
        }
        if {$model eq ""} {
            error "$cell has no instance $part"
        }
        append path . $part
        set cell $model
    }
    if {![info exists subcircuits($cell)]} {
        error "$path is a $cell, which no netlist defines"
    }

    set net [lindex $parts end]
    if {$net in $ports($cell)} {
        error "$net is a port of $cell, which ngspice knows by the net of the level above"
    }
    foreach element $subcircuits($cell) {
        if {$net in [lindex $element 1]} {
            return [list $cell $net]
        }
    }
    error "$cell has no net $net"
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

foreach path [lsort [glob -nocomplain -directory $spice_dir *.spice]] {
    read_netlist $path
}
dict for {cell path} $extracted {
    if {![info exists subcircuits($cell)]} {
        fail "no .subckt $cell under $spice_dir"
    }
}

set shown {}
set bench_files {}
foreach path [lsort [glob -nocomplain -directory $benches_dir *.sp *.inc]] {
    set normal [file normalize $path]
    dict set shown $normal [file join $benches_dir [file tail $path]]
    lappend bench_files $normal
}
if {[llength $bench_files] == 0} {
    fail "no benches under $benches_dir"
}
foreach path $bench_files {
    scan_file $path
}

set branch_files {}
foreach path $bench_files {
    if {[string match da*.inc [file tail $path]]} {
        lappend branch_files $path
    }
}
if {[llength $branch_files] == 0} {
    fail "no branch files $benches_dir/da*.inc"
}

# Extraction first, so that a missing or broken netlist stops the check before any name.
set extracted_nodes {}
dict for {cell path} $extracted {
    dict set extracted_nodes $cell [read_extracted $cell $path]
}

# Names to check, each with the file that gives it
set checks {}
foreach path $branch_files {
    foreach name [branch_plates $path] {
        lappend checks [list $path branch $name]
    }
}
foreach path $bench_files {
    foreach name [lsort -unique $nodesets($path)] {
        lappend checks [list $path nodeset $name]
    }
}

set failures 0
set inside 0
set last ""
foreach check $checks {
    lassign $check path kind name
    if {$path ne $last} {
        puts "net_check: [display $path]"
        set last $path
        set scope [scope_of $path]
    }
    if {[catch {resolve $name $scope} result]} {
        puts [format "  %-9s %-8s %-28s %s" FAIL $kind $name $result]
        incr failures
        continue
    }
    lassign $result cell net
    if {$cell eq ""} {
        puts [format "  %-9s %-8s %-28s top-level net" ok $kind $name]
    } elseif {![dict exists $extracted $cell]} {
        puts [format "  %-9s %-8s %-28s net %s of %s" ok $kind $name $net $cell]
    } elseif {$net in [dict get $extracted_nodes $cell]} {
        puts [format "  %-9s %-8s %-28s net %s of %s, in %s" ok $kind $name $net $cell [dict get $extracted $cell]]
        incr inside
    } else {
        puts [format "  %-9s %-8s %-28s net %s of %s, not in %s" MISSING $kind $name $net $cell [dict get $extracted $cell]]
        incr inside
        incr failures
    }
}

puts "net_check: [llength $checks] names, $inside inside drawn cells, $failures failed"
exit [expr {$failures > 0}]
