# =============================================================================
# plots.tcl    datasheet plots of settling, spectrum and tan d fit
# =============================================================================

set project signoff/polder-hold.toml
set out     build/plots
set doc     doc
set only    {settling spectrum tand_fit}

foreach {flag value} $argv {
    switch -- $flag {
        --out   { set out $value }
        --doc   { set doc $value }
        --only  { set only [split $value ,] }
        default { puts stderr "plots: unknown option $flag"; exit 2 }
    }
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The settle row is drawn where it is worst, so every corner runs. The sfdr row has been worst
# at ff_hot, and one run takes about 10 minutes of CPU with five leaves extracted, so that corner
# alone runs.
set settle_corners  {typ ss_cold ss_hot ff_cold ff_hot}
set spectrum_corner ff_hot

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

# The configuration includes the project's own, so the plots simulate the same extracted leaves
# as the sign-off.
set config [file join $out plots.toml]
file mkdir $out
set handle [open $config w]
puts $handle "# [string repeat = 77]"
puts $handle "# plots.toml    plot benches of the datasheet"
puts $handle "# [string repeat = 77]"
puts $handle "# Written by tools/plots.tcl."
puts $handle ""
puts $handle "include = \[\"$project\"\]"
puts $handle {
[[bench]]
name = "settling"
deck = "doc/plots/settling.sp"

[[bench]]
name    = "spectrum"
deck    = "benches/sfdr.sp"
post    = "tclsh tools/sfdr.tcl --bin 31 --bins $SIGNOFF_DIR/sfdr_bins.txt $SIGNOFF_DIR/sfdr_samples.txt"
minutes = 30}
close $handle

# -----------------------------------------------------------------------------
# Runs and drawings
# -----------------------------------------------------------------------------

# Returns the command line of one signoff sim of a plot bench.
proc sim_command {bench corners folder} {
    global config
    file delete -force $folder
    return [list signoff sim $config $bench --corner [join $corners ,] --out $folder -j 1]
}

# Lines read "bench corner: figure=value, ...". Returns a dict corner -> figure -> value.
proc figures {bench output} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+): (.*)\$" $line -> corner rest]} continue
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                dict set result $corner $name $value
            }
        }
    }
    return $result
}

proc figure {values corner name} {
    if {![dict exists $values $corner $name]} {
        fail "no $name at $corner"
    }
    return [dict get $values $corner $name]
}

# Writes an ngspice ASCII raw file of equal-length real vectors.
proc write_raw {path plotname names columns} {
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count} {
            fail "vectors of unequal length for $path"
        }
    }
    set handle [open $path w]
    puts $handle "Title: $plotname"
    puts $handle "Date: -"
    puts $handle "Plotname: $plotname"
    puts $handle "Flags: real"
    puts $handle "No. Variables: [llength $names]"
    puts $handle "No. Points: $count"
    puts $handle "Variables:"
    set index 0
    foreach name $names {
        puts $handle "\t$index\t$name\tnotype"
        incr index
    }
    puts $handle "Values:"
    for {set row 0} {$row < $count} {incr row} {
        set values [lmap column $columns {format %.9e [lindex $column $row]}]
        puts $handle " $row\t[join $values \n\t]"
    }
    close $handle
}

# Runs a drawing deck in folder and copies each PNG that it names into the document folder.
proc draw {folder deck pictures} {
    global doc
    set path [file join $folder draw.sp]
    set handle [open $path w]
    puts $handle "* drawing of [join $pictures {, }]"
    puts $handle ".control"
    puts $handle "set gnuplot_terminal=png/quit"
    puts $handle "set xbrushwidth=2"
    puts $handle [string trim $deck]
    puts $handle "quit 0"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    foreach picture $pictures {
        file delete [file join $folder $picture.png]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -n -b draw.sp 2>@1} output]
    cd $here
    if {$status} {
        fail "ngspice could not draw in $folder:\n$output"
    }
    foreach picture $pictures {
        set png [file join $folder $picture.png]
        if {![file exists $png] || [file size $png] == 0} {
            fail "ngspice wrote no $png:\n$output"
        }
        file copy -force $png [file join $doc $picture.png]
        puts "plots: wrote [file join $doc $picture.png]"
    }
}

# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

# The spectrum run is started first and the settling corners run one after another beside it,
# so at most two simulations run at once.
set runs [file join $out runs]
if {"spectrum" in $only} {
    set spectrum_folder [file normalize [file join $runs spectrum]]
    set command [sim_command spectrum [list $spectrum_corner] $spectrum_folder]
    puts "plots: $command"
    set spectrum_pipe [open |[concat $command {2>@1}] r]
}

if {"settling" in $only} {
    set settling_folder [file normalize [file join $runs settling]]
    set command [sim_command settling $settle_corners $settling_folder]
    puts "plots: $command"
    if {[catch {exec {*}$command 2>@1} settling_output]} {
        fail "the settling runs failed:\n$settling_output"
    }
    puts $settling_output
}

if {"spectrum" in $only} {
    set spectrum_output [read $spectrum_pipe]
    if {[catch {close $spectrum_pipe} message]} {
        fail "the spectrum run failed:\n$spectrum_output\n$message"
    }
    puts $spectrum_output
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

if {"settling" in $only} {
    set values [figures settling $settling_output]
    set worst ""
    foreach corner $settle_corners {
        set deviation [figure $values $corner settle_uv]
        if {$worst eq "" || $deviation > $worst_uv} {
            set worst $corner
            set worst_uv $deviation
        }
    }

    # Rising step in hold 2 (from 2 us), falling step in hold 3 (from 3 us)
    if {[figure $values $worst rise_mv] >= [figure $values $worst fall_mv]} {
        set step rising
        set start 2e-6
        set vector rise_dev_mv
        set held [figure $values $worst rise_500]
    } else {
        set step falling
        set start 3e-6
        set vector fall_dev_mv
        set held [figure $values $worst fall_500]
    }
    set folder [file join $settling_folder spec settling $worst]
    if {![file exists [file join $folder settling.raw]]} {
        fail "no settling.raw in $folder"
    }
    set view "$worst, five leaves extracted"
    set shown [format %.1f $worst_uv]
    draw $folder [subst -nocommands {
load settling.raw
let t_ns = 1e9 * (time - $start)
set nolegend
let deviation_mv = $vector
let band_high = 0.8 + 1000 * (t_ns lt 400)
let band_low = -0.8 - 1000 * (t_ns lt 400)
gnuplot settling deviation_mv band_high band_low vs t_ns xlimit 0 550 ylimit -2 2 title 'Deviation from $held V at 500 ns, $shown uV at 400 ns ($view)' xlabel 'time into hold (ns)' ylabel 'deviation (mV)'
    }] {settling}
    puts "plots: settling at $worst ($step step), [format %.1f $worst_uv] uV at 400 ns"
}

# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

if {"spectrum" in $only} {
    set values [figures spectrum $spectrum_output]
    set sfdr [figure $values $spectrum_corner sfdr_db]
    set spur [figure $values $spectrum_corner spur_bin]
    set folder [file join $spectrum_folder spec spectrum $spectrum_corner]
    set bins_path [file join $folder sfdr_bins.txt]
    if {![file readable $bins_path]} {
        fail "no $bins_path"
    }
    set handle [open $bins_path]
    set lines [split [read $handle] \n]
    close $handle

    # gnuplot draws every vector with lines, and ngspice starts a new line wherever the scale
    # turns back. Each bin is drawn as a stem from below the axis, slanted by a thousandth of a
    # bin, so the next stem's foot turns the scale back.
    set floor -200.0
    set bins {}
    set levels {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign $line bin level
        if {![string is integer -strict $bin] || ![string is double -strict $level]} {
            fail "$bins_path: can't read '$line'"
        }
        lappend bins [expr {$bin + 0.001}] [expr {$bin - 0.001}]
        lappend levels $floor $level
    }
    if {[llength $bins] != 64} {
        fail "$bins_path holds [expr {[llength $bins] / 2}] bins, not 32"
    }
    write_raw [file join $folder spectrum.raw] spectrum {bin level_dbc} [list $bins $levels]
    set view "$spectrum_corner, five leaves extracted"
    set shown_sfdr [format %.1f $sfdr]
    draw $folder [subst -nocommands {
load spectrum.raw
set nolegend
gnuplot spectrum level_dbc vs bin xlimit 0 33 ylimit -140 0 title '64 held samples, SFDR $shown_sfdr dB at bin $spur (sfdr bench, $view)' xlabel 'bin (15.625 kHz)' ylabel 'level (dBc)'
    }] {spectrum}
    puts "plots: spectrum at $spectrum_corner, sfdr $sfdr dB, worst spur at bin $spur"
}

# -----------------------------------------------------------------------------
# Tan d fit on the five-branch law
# -----------------------------------------------------------------------------

if {"tand_fit" in $only} {
    source [file join [file dirname [file normalize [info script]]] tandelta.tcl]

    set pi      [expr {acos(-1)}]
    set tand    1.2e-3
    set share   1.76e-3
    set taus    {1e-08 1e-07 1e-06 1e-05 1e-04}
    set levels  {-0.9 0.9}
    set ts_grid {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7 9e-7 1e-6}
    set th_grid {8e-7 1.6e-6 3.2e-6 6.4e-6 1.28e-5 2.56e-5 5.12e-5}

    # In hold the held charge is shared between Cs and the branches, so the five branch voltages
    # relax together toward the capacitor's falling voltage. With u the branch voltages less the
    # level, du/dt = -T^-1 (I + k 1 1') u + const. Its rates are the roots of
    # 1 + k sum 1/(1 - rate tau) = 0, one between each pair of 1/tau and one above the highest.
    proc secular {rate} {
        global share taus
        set sum 1.0
        foreach tau $taus {
            set sum [expr {$sum + $share / (1.0 - $rate * $tau)}]
        }
        return $sum
    }

    proc bisect {low high} {
        set sign_low [expr {[secular $low] > 0}]
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {([secular $middle] > 0) == $sign_low} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {0.5 * ($low + $high)}]
    }

    set poles [lsort -real [lmap tau $taus {expr {1.0 / $tau}}]]
    set rates {}
    foreach low [lrange $poles 0 end-1] high [lrange $poles 1 end] {
        lappend rates [bisect [expr {$low * (1 + 1e-12)}] [expr {$high * (1 - 1e-12)}]]
    }
    set top [lindex $poles end]
    lappend rates [bisect [expr {$top * (1 + 1e-12)}] [expr {$top * 10}]]

    # Held error (held less sampled) of one level: every branch charged from 0 V for ts, then
    # the coupled relaxation for th, each mode projected with the weight of the tau matrix.
    proc reading {level ts th} {
        global share taus rates
        set count [llength $taus]
        set start [lmap tau $taus {expr {-$level * exp(-$ts / $tau)}}]
        set start_sum [tcl::mathop::+ {*}$start]
        set final [expr {$share * $start_sum / (1.0 + $count * $share)}]
        set sum [expr {$count * $final}]
        foreach rate $rates {
            set mode [lmap tau $taus {expr {1.0 / (1.0 - $rate * $tau)}}]
            set numerator 0.0
            set denominator 0.0
            foreach component $mode value $start tau $taus {
                set numerator [expr {$numerator + $component * $tau * ($value - $final)}]
                set denominator [expr {$denominator + $component * $tau * $component}]
            }
            set weight [expr {$numerator / $denominator * exp(-$rate * $th)}]
            set sum [expr {$sum + $weight * [tcl::mathop::+ {*}$mode]}]
        }
        return [expr {$share * ($start_sum - $sum)}]
    }

    set folder [file normalize [file join $out tand_fit]]
    file mkdir $folder
    set rows {}
    set handle [open [file join $folder readings.csv] w]
    puts $handle "# Five-branch law over the tester grid, written by tools/plots.tcl"
    puts $handle "level_v,ts_s,th_s,error_v"
    foreach level $levels {
        foreach ts $ts_grid {
            foreach th $th_grid {
                set error [reading $level $ts $th]
                lappend rows [list $level $ts $th $error]
                puts $handle [join [list $level $ts $th [format %.9e $error]] ,]
            }
        }
    }
    close $handle

    set result [tandelta::fit $rows]
    set fitted [dict get $result tand]
    set intercept [dict get $result intercept_v]
    set span [expr {[lindex $levels 1] - [lindex $levels 0]}]
    set slope [expr {-2.0 * $span * $fitted / $pi}]
    set law_slope [expr {-2.0 * $span * $tand / $pi}]
    set error_pct [expr {($fitted / $tand - 1) * 100}]

    # Differenced readings in mV against ln((ts + th)/ts)
    set points {}
    foreach ts $ts_grid {
        foreach th $th_grid {
            set high [reading [lindex $levels 1] $ts $th]
            set low  [reading [lindex $levels 0] $ts $th]
            lappend points [list [expr {log(($ts + $th) / $ts)}] [expr {1e3 * ($high - $low)}]]
        }
    }
    set points [lsort -real -decreasing -index 0 $points]
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set x_low 0.0
    set x_high [expr {ceil([tcl::mathfunc::max {*}$xs])}]
    set y_low [expr {floor([tcl::mathfunc::min {*}$ys]) - 1}]
    set y_high 1.0

    # gnuplot draws every vector with lines, and ngspice starts a new line wherever the scale
    # turns back. The fit and the law are drawn first as one stroke each, then each reading as
    # an x of two strokes, taken in falling x so that every stroke starts further back. Where a
    # vector has nothing to draw it sits far above the y range.
    set off [expr {$y_high + 1000}]
    set dx [expr {0.006 * ($x_high - $x_low)}]
    set dy [expr {0.01 * ($y_high - $y_low)}]
    set scale {}
    set fit_column {}
    set law_column {}
    set reading_column {}
    foreach x [list $x_low $x_high] {
        lappend scale $x
        lappend fit_column [expr {1e3 * ($intercept + $slope * $x)}]
        lappend law_column $off
        lappend reading_column $off
    }
    foreach x [list $x_low $x_high] {
        lappend scale $x
        lappend fit_column $off
        lappend law_column [expr {1e3 * $law_slope * $x}]
        lappend reading_column $off
    }
    foreach x $xs y $ys {
        foreach {sx sy} [list -1 1 1 -1 -1 -1 1 1] {
            lappend scale [expr {$x + $sx * $dx}]
            lappend reading_column [expr {$y + $sy * $dy}]
            lappend fit_column $off
            lappend law_column $off
        }
    }
    write_raw [file join $folder tand_fit.raw] tand_fit \
        {ln_ratio five_branches fit ln_law} [list $scale $reading_column $fit_column $law_column]

    set shown_fit [format %.3fe-3 [expr {$fitted * 1e3}]]
    set shown_error [format %+.2f $error_pct]
    draw $folder [subst -nocommands {
load tand_fit.raw
gnuplot tand_fit five_branches fit ln_law vs ln_ratio xlimit $x_low $x_high ylimit $y_low $y_high title 'Five-branch law, tester grid: fitted tan d $shown_fit against 1.2e-3 ($shown_error %)' xlabel 'ln((ts + th)/ts)' ylabel 'error at +0.9 V less error at -0.9 V (mV)'
    }] {tand_fit}
    puts [format "plots: tand_fit on the five-branch law, tan d %.4e (%+.2f %% against %.1e), intercept %.2f uV, %d reads" \
        $fitted $error_pct $tand [expr {$intercept * 1e6}] [llength $rows]]
}
