# =============================================================================
# draw.tcl    drawing procedures shared by the leaf layouts
# =============================================================================

# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

file mkdir build/layout

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Centred box of a layer
proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Horizontal rail on Metal3, returns its centre
proc rail {name y x1 x2 {width 0.8}} {
    set half [expr {$width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    return $y
}

# Ring of taps, 0.6 wide, given by its outer edge
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    set inner [list [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]]
    lassign $inner u1 v1 u2 v2
    foreach side [list "$x1 $y1 $x2 $v1" "$x1 $v2 $x2 $y2" "$x1 $y1 $u1 $y2" "$u2 $y1 $x2 $y2"] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect m1 $a $b $c $d
        rect $contact [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# Ring of substrate ties
proc ties {x1 y1 x2 y2} {
    tap_ring hvpsd hvpsc $x1 $y1 $x2 $y2
}

# Ring of N+ well taps in an n-well of its own
proc wells {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    tap_ring hvnsd hvnsc $x1 $y1 $x2 $y2
}

# Via stack from Metal3 up to TopMetal1 (m6) or TopMetal2 (m7) at one point
proc stack {x y {upto m7}} {
    pad via3 $x $y 1.2 1.2
    pad m4 $x $y 1.6 1.6
    pad via4 $x $y 1.2 1.2
    pad m5 $x $y 3.0 3.0
    pad via5 $x $y 1.4 1.4
    pad m6 $x $y 3.0 3.0
    if {$upto eq "m7"} {
        pad via6 $x $y 2.0 2.0
    }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Each MOS is the kit generator's own cell, nf fingers of w each. The even
# contacts (D0, D2, ...) are strapped on Metal2 to the rail at yeven and the odd
# ones to the rail at yodd, on opposite sides of the device. The gate leaves on
# the east end (side 1) or, in a mirrored cell, the west end (side -1).
proc mos {top name kind w l nf x y yeven yodd ygate side {extra {}}} {
    set cell ${top}_$name
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l nf $nf conn_gates 1 viagate 0] $extra]
    sg13g2::${kind}_draw $params
    load $top
    if {$side > 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um h
    }

    set pitch [expr {$l + 0.38}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + $side * ($k - $nf / 2.0) * $pitch}]
    }

    # Source and drain fingers
    set top_edge [expr {$y + $w / 2.0 - 0.2}]
    set bottom_edge [expr {$y - $w / 2.0 + 0.2}]
    foreach {parity yrail} [list 0 $yeven 1 $yodd] {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xc [lindex $contacts $k]
            lappend xs $xc
            if {$yrail > $y} {
                rect m2 [expr {$xc - 0.1}] $bottom_edge [expr {$xc + 0.1}] [expr {$yrail + 0.2}]
            } else {
                rect m2 [expr {$xc - 0.1}] [expr {$yrail - 0.2}] [expr {$xc + 0.1}] $top_edge
            }
        }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
        rect via2 $xa [expr {$yrail - 0.2}] $xb [expr {$yrail + 0.2}]
    }

    # Gate
    set xend [lindex $contacts end]
    set xg [expr {$xend + $side * 0.6}]
    if {$ygate < $y} {
        set ys [expr {$y - $w / 2.0 - 0.22}]
    } else {
        set ys [expr {$y + $w / 2.0 + 0.22}]
    }
    rect m1 [expr {min($x, $xg)}] [expr {$ys - 0.105}] [expr {max($x, $xg)}] [expr {$ys + 0.105}]
    pad via1 $xg $ys 0.3 0.3
    rect m2 [expr {$xg - 0.15}] [expr {min($ys, $ygate) - 0.15}] \
        [expr {$xg + 0.15}] [expr {max($ys, $ygate) + 0.15}]
    pad via2 $xg $ygate 0.3 0.4
    return $contacts
}

# PMOS in a well ring of its own, tied from the outer corner to the rail at ybody
proc pmos {top name w l nf x y yeven yodd ygate ybody {side 1}} {
    mos $top $name sg13_hv_pmos $w $l $nf $x $y $yeven $yodd $ygate $side \
        {guard 1 set_x_to_guard 1.2 set_y_to_guard 1.0}
    set xw [expr {$x - $side * ($nf / 2.0 * ($l + 0.38) + 1.35)}]
    set yw [expr {$y + ($ybody > $y ? 1 : -1) * ($w / 2.0 + 1.37)}]
    pad via1 $xw $yw 0.3 0.3
    rect m2 [expr {$xw - 0.15}] [expr {min($yw, $ybody) - 0.2}] [expr {$xw + 0.15}] [expr {max($yw, $ybody) + 0.2}]
    pad via2 $xw $ybody 0.3 0.4
}

# Square cap_cmim cell, placed later by its centre
proc capacitor {top cell size} {
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $size l $size]]
    load $top
    return $cell
}

# Units on the grid of colx and rowy, which the calling script defines, with the outer ring
# of dummies joined on Metal5 and TopMetal1 and a TopVia1 in every gap
proc unit_array {unit columns rows} {
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            getcell $unit child 0 0 parent [colx $c]um [rowy $r]um
        }
    }

    set last_c [expr {$columns - 1}]
    set last_r [expr {$rows - 1}]
    set links {}
    for {set c 0} {$c < $last_c} {incr c} {
        lappend links [list $c 0 [expr {$c + 1}] 0] [list $c $last_r [expr {$c + 1}] $last_r]
    }
    for {set r 0} {$r < $last_r} {incr r} {
        lappend links [list 0 $r 0 [expr {$r + 1}]] [list $last_c $r $last_c [expr {$r + 1}]]
    }
    foreach link $links {
        lassign $link c1 r1 c2 r2
        set xa [colx $c1]
        set ya [rowy $r1]
        set xb [colx $c2]
        set yb [rowy $r2]
        if {$r1 == $r2} {
            rect m5 [expr {$xa + 6.0}] [expr {$ya - 2.0}] [expr {$xb - 6.0}] [expr {$ya + 2.0}]
            rect m6 [expr {$xa + 5.5}] [expr {$ya - 2.0}] [expr {$xb - 5.5}] [expr {$ya + 2.0}]
        } else {
            rect m5 [expr {$xa - 2.0}] [expr {$ya + 6.0}] [expr {$xa + 2.0}] [expr {$yb - 6.0}]
            rect m6 [expr {$xa - 2.0}] [expr {$ya + 5.5}] [expr {$xa + 2.0}] [expr {$yb - 5.5}]
        }
        pad via5 [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] 1.4 1.4
    }
}
