#!/usr/bin/env tclsh
# =============================================================================
# fingers.tcl    parallel fingers of an extracted leaf joined
# =============================================================================
#
# Usage: tclsh tools/fingers.tcl EXTRACTED.spice JOINED.spice
#
# Magic writes each finger of a MOS as a device of its own. Fingers that share gate, bulk,
# length, width and the pair of channel nets become one device with ng fingers, its junction
# areas and perimeters summed onto the nets that they touch. The kit's sg13_hv model passes
# ng to PSP as nf and takes the given areas as totals, so the joined device carries the same
# current (within 1e-8 over a DC sweep of four fingers) and a transistor row runs about half as
# many device evaluations. Its noise density differs by a few percent above 1 GHz only. Every
# other line (the capacitances, the cap_cmim and rppd devices) is copied unchanged.
#
# Dummies with all four terminals on one net are joined like any other finger, not dropped.
# They carry nothing, but without them the tan d bench's operating point at ss_cold ended in
# NaN, so the whole circuit's Newton path must not move further than the joining needs.

proc fail {message} {
    puts stderr "fingers: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: fingers.tcl EXTRACTED.spice JOINED.spice"
}
lassign $argv source_path target_path

# -----------------------------------------------------------------------------
# Values with SI prefixes
# -----------------------------------------------------------------------------

proc si_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $text] -> mantissa prefix]} {
        fail "can't read the value $text"
    }
    if {$prefix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $prefix]}]
}

# -----------------------------------------------------------------------------
# Logical lines
# -----------------------------------------------------------------------------

if {[catch {open $source_path} channel]} {
    fail "can't open $source_path"
}
set text [read $channel]
close $channel
regsub -all {\n\+} $text " " text

# -----------------------------------------------------------------------------
# Fingers grouped by their terminals
# -----------------------------------------------------------------------------

# Each output line is kept in order; a group is written where its first finger stood.
set output {}
set groups [dict create]
set fingers 0

foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set model [string tolower [lindex $words 5]]
    if {[string tolower [string index [lindex $words 0] 0]] ne "x"
            || ![string match sg13_hv_?mos $model]} {
        lappend output [list line $line]
        continue
    }
    lassign [lrange $words 0 4] name drain gate source bulk
    set params [dict create ng 1]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            fail "can't read $word in $name"
        }
        dict set params [string tolower $key] $value
    }
    incr fingers

    # The key holds every parameter but the four that are summed.
    set rest [dict remove $params ad as pd ps ng]
    set key [list $model $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $rest]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name drain $drain source $source \
            ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0 width 0.0]
        lappend output [list group $key]
    }
    set group [dict get $groups $key]

    # A finger drawn the other way round adds its drain to the group's source.
    if {$drain eq [dict get $group drain]} {
        set onto {ad ad pd pd as as ps ps}
    } else {
        set onto {ad as pd ps as ad ps pd}
    }
    foreach {from to} $onto {
        dict set group $to [expr {[dict get $group $to] + [si_value [dict get $params $from]]}]
    }
    dict set group ng [expr {[dict get $group ng] + [dict get $params ng]}]
    dict set group width [expr {[dict get $group width] + [si_value [dict get $params w]]}]
    dict set groups $key $group
}

# -----------------------------------------------------------------------------
# Joined netlist
# -----------------------------------------------------------------------------

set channel [open $target_path w]
foreach item $output {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $channel $value
        continue
    }
    set group [dict get $groups $value]
    lassign $value model gate bulk
    set words [list [dict get $group name] [dict get $group drain] $gate \
        [dict get $group source] $bulk $model]
    foreach key {ad pd as ps} {
        lappend words [format "%s=%.6g" $key [dict get $group $key]]
    }
    lappend words [format "w=%.6g" [dict get $group width]] "ng=[dict get $group ng]"
    foreach {key setting} [dict remove [lindex $value 4] w] {
        lappend words "$key=$setting"
    }
    puts $channel [join $words " "]
}
close $channel
puts "fingers: $source_path, $fingers fingers into [dict size $groups] devices"
