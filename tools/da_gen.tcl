#!/usr/bin/env tclsh
# =============================================================================
# da_gen.tcl    dielectric-absorption branches across every cap_cmim
# =============================================================================
#
# Usage: tclsh tools/da_gen.tcl OUT.inc INSTANCE [INSTANCE ...] -- NETLIST ...
#
# Writes five series R-C branches (tau 10 ns to 100 us, each C = 1.76e-3 of the unit) across
# every cap_cmim under each named top-level instance (xdut, say), by the flat node names that
# ngspice gives the plates. The instances are read from the netlists' top-level lines (the
# bench's include), so a plate on a port takes the net the port is wired to, down to ground.
# The branch capacitance follows the corner's cap_carea, so one file serves every corner.

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

set share      1.76e-3
set taus       {1e-08 1e-07 1e-06 1e-05 1e-04}
set perimeter  40e-18

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "da_gen: $message"
    exit 1
}

proc value_um {text} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnum]?)$} $text -> number unit]} {
        fail "can't read the size '$text'"
    }
    if {$unit eq ""} {
        return [expr {$number * 1e6}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

proc read_netlist {path} {
    global subcircuits ports toplevel
    if {[catch {open $path} channel]} {
        fail "can't open $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set current ""
    foreach line [split $text "\n"] {
        regsub {[;$].*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports($current) {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports($current) [string tolower $word]
                }
            }
            set subcircuits($current) {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {[string index $first 0] eq "x"} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes [string tolower $word]
                }
            }
            # nodes and model; a line outside any .subckt is one of the bench's own instances
            set wiring [list [lrange $nodes 0 end-1] [lindex $nodes end]]
            if {$current ne ""} {
                lappend subcircuits($current) [list $first {*}$wiring $params]
            } else {
                dict set toplevel $first $wiring
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Hierarchy walk
# -----------------------------------------------------------------------------

# netmap maps each local net of a subcircuit to its flat name.
proc walk {cell prefix netmap} {
    global subcircuits ports units
    foreach element $subcircuits($cell) {
        lassign $element name nodes model params
        if {$model eq "cap_cmim"} {
            if {![dict exists $params w] || ![dict exists $params l]} {
                fail "$prefix$name has no w or l"
            }
            set flat {}
            foreach node $nodes {
                lappend flat [flat_name $node $prefix $netmap]
            }
            # A dummy with both plates on one net holds no charge and gets no branches.
            if {[lindex $flat 0] ne [lindex $flat 1]} {
                lappend units [list $prefix$name {*}$flat [value_um [dict get $params w]] [value_um [dict get $params l]]]
            }
        } elseif {[info exists subcircuits($model)]} {
            if {[llength $nodes] != [llength $ports($model)]} {
                fail "$prefix$name has [llength $nodes] nodes, $model has [llength $ports($model)] ports"
            }
            set inner {}
            foreach port $ports($model) node $nodes {
                dict set inner $port [flat_name $node $prefix $netmap]
            }
            walk $model "$prefix$name." $inner
        }
    }
}

proc flat_name {node prefix netmap} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $netmap $node]} {
        return [dict get $netmap $node]
    }
    return "$prefix$node"
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

set split [lsearch -exact $argv --]
if {[llength $argv] < 4 || $split < 2} {
    fail "usage: da_gen.tcl OUT.inc INSTANCE ... -- NETLIST ..."
}
set toplevel {}
set output [lindex $argv 0]
set roots  [lrange $argv 1 [expr {$split - 1}]]
foreach path [lrange $argv [expr {$split + 1}] end] {
    read_netlist $path
}

set units {}
foreach root $roots {
    set instance [string tolower $root]
    if {![dict exists $toplevel $instance]} {
        fail "no top-level instance $root in the netlists"
    }
    lassign [dict get $toplevel $instance] nodes cell
    if {![info exists subcircuits($cell)]} {
        fail "no .subckt $cell in the netlists"
    }
    if {[llength $nodes] != [llength $ports($cell)]} {
        fail "$instance has [llength $nodes] nodes, $cell has [llength $ports($cell)] ports"
    }
    set netmap {}
    foreach port $ports($cell) node $nodes {
        dict set netmap $port [flat_name $node "" {}]
    }
    walk $cell "$instance." $netmap
}
if {[llength $units] == 0} {
    fail "no cap_cmim under [join $roots {, }]"
}

set lines [list \
    "* Generated by tools/da_gen.tcl from [join [lrange $argv [expr {$split + 1}] end] {, }]; do not edit." \
    "* Five series R-C branches across each cap_cmim, tau 10 ns to 100 us, C = $share of the unit." \
    ""]
set index 0
foreach unit $units {
    lassign $unit name plus minus width length
    incr index
    set area  [format %.6g [expr {$width * $length}]]
    set edge  [format %.6g [expr {$perimeter * 2 * ($width + $length)}]]
    set share_c "$share*(cap_carea*$area+$edge)"
    lappend lines "* $name"
    set branch 0
    foreach tau $taus {
        incr branch
        set middle "da${index}_$branch"
        lappend lines "rda${index}_$branch $plus $middle {$tau/($share_c)}"
        lappend lines "cda${index}_$branch $middle $minus {$share_c}"
    }
}

set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "da_gen: [llength $units] cap_cmim units, [expr {5 * [llength $units]}] branches in $output"
