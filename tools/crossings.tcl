# =============================================================================
# crossings.tcl    block benches at the crossings of the ranges
# =============================================================================

set project signoff/polder-hold.toml
set limits  signoff/polder-hold.limits.toml
set options signoff/spice.toml
set config  build/crossings/crossings.toml
set out     build/crossings/runs
set doc     doc/corners.rst

foreach {flag value} $argv {
    switch -- $flag {
        --out    { set out $value }
        --doc    { set doc $value }
        --config { set config $value }
        default  { puts stderr "crossings: unknown option $flag"; exit 2 }
    }
}

# -----------------------------------------------------------------------------
# Crossing corners
# -----------------------------------------------------------------------------

# name process vdd temp res/cap/hbt vddd
set corners {
    {ss_cold_3v6    ss 3.6 -40 wcs 1.08}
    {ff_hot_3v0     ff 3.0 125 bcs 1.32}
    {ss_passive_bcs ss 3.3  27 bcs 1.08}
    {ff_passive_wcs ff 3.3  27 wcs 1.32}
}

# bench, blocks it stands for
set benches {
    {bootswitch bootswitch}
    {phasegen   phasegen}
    {holdamp    holdamp}
    {testmux    testmux}
    {pm         "caparray, cmfb (with holdamp and bias in the hold loop)"}
    {startup    bias}
    {settle     "th_top, the whole circuit with the sequencer"}
}

# bench figure min max kind; kind is row, target or window
set figures {
    {bootswitch ron_max_ohm  {}   150  target}
    {phasegen   lead_p1e_ns  1    {}   target}
    {phasegen   gap_min_ns   2    {}   target}
    {phasegen   gap_max_ns   {}   4    target}
    {holdamp    gain_db      74   {}   target}
    {holdamp    idd_ua       {}   350  target}
    {testmux    ron_max_ohm  {}   1000 target}
    {pm         pm_diff_deg  {}   {}   row}
    {pm         pm_cm_deg    {}   {}   row}
    {startup    settle_us    {}   {}   row}
    {startup    ibias_ua     6.8  14.5 window}
    {settle     dev_mv       {}   {}   row}
}

# Known causes, printed under the findings when the figure misses
set causes {}

# -----------------------------------------------------------------------------
# TOML tables
# -----------------------------------------------------------------------------

# Returns a list of {header body} in file order. Comments and blank lines are dropped, so a
# comment block above a table does not stick to the one before it.
proc read_tables {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set tables {}
    set header ""
    set body {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue
        if {[regexp {^\[\[?[A-Za-z_.]+\]\]?$} $trimmed]} {
            lappend tables [list $header [join $body \n]]
            set header $trimmed
            set body {}
            continue
        }
        lappend body $line
    }
    lappend tables [list $header [join $body \n]]
    return $tables
}

proc table_value {body key} {
    foreach line [split $body \n] {
        if {[regexp "^\\s*$key\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            return [string trim $value \"]
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

set library ""
set bench_tables {}
foreach table [read_tables $project] {
    lassign $table header body
    if {$header eq {[library]}} { set library $body }
    if {$header eq {[[bench]]}} { lappend bench_tables $body }
}
if {$library eq ""} {
    puts stderr "crossings: no \[library\] in $project"
    exit 1
}

file mkdir [file dirname $config]
set handle [open $config w]
puts $handle "# [string repeat = 77]"
puts $handle "# [file tail $config]    crossing corners of the blocks"
puts $handle "# [string repeat = 77]"
puts $handle "# Written by tools/crossings.tcl from $project."
puts $handle ""
puts $handle "include = \[\"$limits\", \"$options\"\]"
puts $handle ""
puts $handle {[library]}
puts $handle $library
foreach body $bench_tables {
    puts $handle ""
    puts $handle {[[bench]]}
    puts $handle $body
}
foreach corner $corners {
    lassign $corner name process vdd temp passive vddd
    puts $handle ""
    puts $handle {[[corner]]}
    puts $handle [format {name    = "%s"} $name]
    puts $handle [format {process = "%s"} $process]
    puts $handle [format {vdd     = %s} $vdd]
    puts $handle [format {temp    = %s} $temp]
    puts $handle [format {res     = "%s"} $passive]
    puts $handle [format {cap     = "%s"} $passive]
    puts $handle [format {hbt     = "%s"} $passive]
    puts $handle [format {params  = {vddd = %s}} $vddd]
}
close $handle

# -----------------------------------------------------------------------------
# Row limits
# -----------------------------------------------------------------------------

foreach table [read_tables $limits] {
    lassign $table header body
    if {$header ne {[[spec]]}} continue
    set figure [table_value $body figure]
    set row_min($figure) [table_value $body min]
    set row_max($figure) [table_value $body max]
    set row_name($figure) [table_value $body name]
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

set corner_names {}
foreach corner $corners { lappend corner_names [lindex $corner 0] }
set bench_names {}
foreach bench $benches { lappend bench_names [lindex $bench 0] }

set command [list signoff sim $config {*}$bench_names \
    --corner [join $corner_names ,] --out $out -j 1]
puts "crossings: $command"
set status [catch {exec {*}$command 2>@1} output]
set log [file join [file dirname $config] sim.log]
set handle [open $log w]
puts $handle $output
close $handle
puts $output

# Lines read "bench corner [name=value ...]: figure=value, ..."
foreach line [split $output \n] {
    if {![regexp {^(\S+) (\S+)((?: \S+=\S+)*): (.*)$} $line -> bench corner at rest]} continue
    if {[lsearch -exact $bench_names $bench] < 0} continue
    if {[lsearch -exact $corner_names $corner] < 0} continue
    foreach pair [split $rest ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            set at [string trim $at]
            set value_of($bench,$at,$name,$corner) $value
            if {![info exists ats($bench,$name)] || [lsearch -exact $ats($bench,$name) $at] < 0} {
                lappend ats($bench,$name) $at
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

proc vdd_of {corner} {
    foreach entry $::corners {
        if {[lindex $entry 0] eq $corner} { return [lindex $entry 2] }
    }
}

proc limit_text {low high kind unit} {
    if {$high eq "vdd"} {
        set high "vdda"
        set unit ""
    }
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text ">= $low"
    } else {
        set text "<= $high"
    }
    if {$unit ne ""} { append text " $unit" }
    switch -- $kind {
        target { append text " (target)" }
        window { append text " (window)" }
    }
    return $text
}

set units {ohm Ohm v V ns ns db dB ua uA deg deg us us mv mV}
set failed_rows {}
set missed_targets {}
set missing {}
set lines {}

foreach figure $figures {
    lassign $figure bench name low high kind
    if {$kind eq "row"} {
        set low $row_min($bench.$name)
        set high $row_max($bench.$name)
    }
    set unit [dict get $units [lindex [split $name _] end]]
    set at_list [expr {[info exists ats($bench,$name)] ? $ats($bench,$name) : {{}}}]
    foreach at $at_list {
        set label $name
        if {$at ne ""} { append label " ($at)" }
        set cells [list $bench $label]
        foreach corner $corner_names {
            if {![info exists value_of($bench,$at,$name,$corner)]} {
                lappend cells "no value"
                lappend missing "$bench $label at $corner"
                continue
            }
            set value $value_of($bench,$at,$name,$corner)
            set bound $high
            if {$bound eq "vdd"} { set bound [vdd_of $corner] }
            set miss [expr {($low ne "" && $value < $low) || ($bound ne "" && $value > $bound)}]
            set shown [format %.4g $value]
            if {$miss} {
                append shown " *"
                if {$kind ne "row"} {
                    lappend missed_targets "$bench $label = $value at $corner"
                }
            }
            lappend cells $shown
        }
        lappend cells [limit_text $low $high $kind $unit]
        lappend lines $cells
    }
}

# The rows' pass or fail is signoff's own verdict, printed as "row NAME, met ..." or "row NAME,
# missed ...", so this script judges only the design targets and the window.
foreach figure $figures {
    lassign $figure bench name low high kind
    if {$kind ne "row"} continue
    set row $row_name($bench.$name)
    if {![regexp -line "^row [string map {. \\.} $row], (\[^:\n\]*)" $output -> verdict]} {
        lappend missing "row $row has no verdict"
    } elseif {![string match met* $verdict]} {
        lappend failed_rows "row $row, $verdict"
    }
}

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

proc simple_table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set length [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $column]} {
                lset widths $column $length
            }
            incr column
        }
    }
    set rule {}
    foreach width $widths { lappend rule [string repeat = $width] }
    set rule [join $rule "  "]
    set text [list $rule]
    set first 1
    foreach row $rows {
        set padded {}
        set column 0
        foreach cell $row {
            lappend padded [format "%-*s" [lindex $widths $column] $cell]
            incr column
        }
        lappend text [string trimright [join $padded "  "]]
        if {$first} { lappend text $rule; set first 0 }
    }
    lappend text $rule
    return [join $text \n]
}

proc wrap {text} {
    regsub -all {\s+} [string trim $text] " " text
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} continue
        if {$line ne "" && [string length "$line $word"] > 96} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

set corner_rows [list {corner MOS "res, cap" vdda temperature vddd}]
foreach corner $corners {
    lassign $corner name process vdd temp passive vddd
    lappend corner_rows [list $name $process $passive "$vdd V" "$temp C" "$vddd V"]
}

set bench_rows [list {bench blocks}]
foreach bench $benches { lappend bench_rows $bench }

set result_rows [list [concat bench figure $corner_names limit]]
foreach cells $lines { lappend result_rows $cells }

set text {}
lappend text ".. Written by tools/crossings.tcl (make crossings); do not edit."
lappend text ""
lappend text [heading "polder-hold corner crossings" =]
lappend text ""
lappend text [heading "1 Crossings" -]
lappend text ""
lappend text [wrap "The rows of polder-hold are signed off at five corners, each of which moves process,\
supply, temperature and passives together. The specification's ranges also allow the\
crossings below, where slow transistors meet the high supply or the cold end, fast transistors\
meet the low supply, and the passives skew against the transistors. Each crossing takes the\
logic supply (vddd) of the library corner that matches its process. The passives crossings\
are run at 27 C and 3.3 V, so that they show the skew alone."]
lappend text ""
lappend text "The crossing corners are given in the table below."
lappend text ""
lappend text [simple_table $corner_rows]
lappend text ""
lappend text [wrap "Each block is judged on its shortest bench, as listed below. The blocks without a bench\
of their own (caparray, cmfb, bias) are covered by the bench of the loop they sit in."]
lappend text ""
lappend text [simple_table $bench_rows]
lappend text ""
lappend text [heading "2 Results" -]
lappend text ""
lappend text [wrap "The table below gives the figures printed by \`make crossings\` (tools/crossings.tcl, one\
\`signoff sim\` of $config), schematic view. A limit is the specification's where the\
figure has a row. Targets are the design targets of the blocks, and the window is the\
start-up bench's own test that the bias reached its conducting state. A figure marked\
with an asterisk misses its limit, target or window."]
lappend text ""
lappend text [simple_table $result_rows]
lappend text ""
lappend text [heading "3 Findings" -]
lappend text ""
if {[llength $failed_rows] == 0 && [llength $missed_targets] == 0 && [llength $missing] == 0} {
    lappend text "Every figure meets its limit, target or window at every crossing."
} else {
    if {[llength $failed_rows] == 0} {
        lappend text "Every row holds at every crossing."
        lappend text ""
    }
    if {[llength $failed_rows] > 0 || [llength $missing] > 0} {
        lappend text "The following figures fail a row or have no value:"
        lappend text ""
        foreach item [concat $failed_rows $missing] { lappend text "- $item" }
        lappend text ""
    }
    if {[llength $missed_targets] > 0} {
        lappend text "The following figures miss a design target:"
        lappend text ""
        foreach item $missed_targets { lappend text "- $item" }
        foreach {figure cause} $causes {
            if {[lsearch -glob $missed_targets "$figure =*"] >= 0} {
                lappend text ""
                lappend text [wrap $cause]
            }
        }
    }
}

set handle [open $doc w]
puts $handle [string trimright [join $text \n]]
close $handle
puts "crossings: figures in $doc"

if {$status || [llength $failed_rows] > 0 || [llength $missing] > 0} {
    puts stderr "crossings: [llength $failed_rows] row failures, [llength $missing] missing figures"
    exit 1
}
