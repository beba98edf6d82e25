# =============================================================================
# netlist.tcl    SPICE hierarchy reading shared by the net tools
# =============================================================================
#
# The sourcing tool defines fail {message}, which must not return.

# -----------------------------------------------------------------------------
# Logical lines
# -----------------------------------------------------------------------------

# Continuations are joined and comments dropped; blank lines and .control blocks are skipped.
proc netlist_lines {path} {
    if {[catch {open $path} channel]} {
        fail "can't open $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set lines {}
    set control 0
    foreach line [split $text "\n"] {
        regsub {[;$].*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {!$control} {
            lappend lines $words
        }
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Subcircuits and top-level instances
# -----------------------------------------------------------------------------

# Fills subcircuits(CELL) with {name nodes model params} and ports(CELL), and returns the
# file's top-level instances as a dict of name to {nodes model params}.
proc read_netlist {path} {
    global subcircuits ports
    set toplevel {}
    set current ""
    foreach words [netlist_lines $path] {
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
            set wiring [list [lrange $nodes 0 end-1] [lindex $nodes end]]
            if {$current ne ""} {
                lappend subcircuits($current) [list $first {*}$wiring $params]
            } else {
                dict set toplevel $first [list {*}$wiring $params]
            }
        }
    }
    return $toplevel
}

# -----------------------------------------------------------------------------
# Flat names
# -----------------------------------------------------------------------------

# netmap maps each local net of a subcircuit to its flat name. A port takes the net that it
# is wired to, since ngspice names the net by its parent.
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
# Hierarchy walk
# -----------------------------------------------------------------------------

# Calls visit with the flat name, flat nodes, model and parameters of every element under the
# top-level instance, or of the instance itself when its model is no subcircuit of the
# netlists (a kit device, say). toplevel is what read_netlist returned.
proc walk_instance {toplevel instance visit} {
    global subcircuits ports
    if {![dict exists $toplevel $instance]} {
        fail "no top-level instance $instance in the netlists"
    }
    lassign [dict get $toplevel $instance] nodes model params
    set flat {}
    foreach node $nodes {
        lappend flat [flat_name $node "" {}]
    }
    walk_element $instance $flat $model $params $visit
}

proc walk_element {name flat model params visit} {
    global subcircuits ports
    if {![info exists subcircuits($model)]} {
        {*}$visit $name $flat $model $params
        return
    }
    if {[llength $flat] != [llength $ports($model)]} {
        fail "$name has [llength $flat] nodes, $model has [llength $ports($model)] ports"
    }
    set netmap {}
    foreach port $ports($model) node $flat {
        dict set netmap $port $node
    }
    foreach element $subcircuits($model) {
        lassign $element inner nodes child params
        set nets {}
        foreach node $nodes {
            lappend nets [flat_name $node "$name." $netmap]
        }
        walk_element "$name.$inner" $nets $child $params $visit
    }
}

# Reads the arguments OUT INSTANCE ... -- NETLIST ..., calls visit for every element under each
# instance, and returns OUT, the instances and the netlists.
proc walk_arguments {arguments usage visit} {
    set split [lsearch -exact $arguments --]
    if {[llength $arguments] < 4 || $split < 2} {
        fail "usage: $usage"
    }
    set roots    [lrange $arguments 1 [expr {$split - 1}]]
    set netlists [lrange $arguments [expr {$split + 1}] end]
    set toplevel {}
    foreach path $netlists {
        set toplevel [dict merge $toplevel [read_netlist $path]]
    }
    foreach root $roots {
        walk_instance $toplevel [string tolower $root] $visit
    }
    return [list [lindex $arguments 0] $roots $netlists]
}

