# =============================================================================
# core.tcl    layout of the bootswitch and caparray leaves
# =============================================================================

source layout/draw.tcl

# =============================================================================
# caparray
# =============================================================================

load caparray
set unit [capacitor caparray caparray_unit 12.85]

# -----------------------------------------------------------------------------
# Array: 6 x 4 units, 4 x 2 core inside a ring of dummies
# -----------------------------------------------------------------------------

# Core pattern by row, bottom row first: p for sump/bpp, n for sumn/bpn.
set pitch 17.0
set core {{n p p n} {p n n p}}
proc colx {c} {return [expr {($c - 2.5) * $::pitch}]}
proc rowy {r} {return [expr {($r + 0.5) * $::pitch}]}

unit_array $unit 6 4

# -----------------------------------------------------------------------------
# Plate wiring
# -----------------------------------------------------------------------------

# Top plates on TopMetal2 straps over the core rows, gathered by a trunk over
# each dummy column and led north. Bottom plates likewise on Metal4 straps under
# the core rows, led south. Side p sits on the west, side n on the east.
foreach side {p n} {
    if {$side eq "p"} {
        set trunk 0
        set offset 3.0
    } else {
        set trunk 5
        set offset -3.0
    }
    set xt [colx $trunk]
    foreach r {1 2} {
        set y [expr {[rowy $r] + $offset}]
        set cols {}
        for {set c 1} {$c <= 4} {incr c} {
            if {[lindex $core [expr {$r - 1}] [expr {$c - 1}]] eq $side} {lappend cols $c}
        }
        set far [expr {$side eq "p" ? [colx [lindex $cols end]] : [colx [lindex $cols 0]]}]
        rect m7 [expr {min($xt, $far) - 1.5}] [expr {$y - 1.5}] [expr {max($xt, $far) + 1.5}] [expr {$y + 1.5}]
        rect m4 [expr {min($xt, $far) - 1.0}] [expr {$y - 1.0}] [expr {max($xt, $far) + 1.0}] [expr {$y + 1.0}]
        foreach c $cols {
            pad via6 [colx $c] $y 2.0 2.0
            pad via4 [colx $c] $y 1.2 1.2
        }
    }
    set ytop($side) [expr {[rowy 1] + $offset - 1.5}]
    set ybottom($side) [expr {[rowy 2] + $offset + 1.0}]
}

# -----------------------------------------------------------------------------
# North: top-plate switches and their rails
# -----------------------------------------------------------------------------

set xedge 56.0
set yvss_n   [rail vss   70.0 -$xedge $xedge]
set yprstb_sum [rail prstb_sum 71.6 -$xedge $xedge]
set yp1eb    [rail p1eb  73.2 -$xedge $xedge]
set yvcm_n   [rail vcm   74.8 -$xedge $xedge]
set ysum 87.5
rail sump $ysum -$xedge -1.0 3.0
rail sumn $ysum 1.0 $xedge 3.0
set yn 80.6

# Only PMOS touch the summing nodes, each in a well ring of its own tied to vcm, so the north
# side has no N+ outside a well and needs no substrate ties.
foreach s {1 -1} {
    set suffix [expr {$s > 0 ? "p" : "n"}]
    pmos caparray xmt$suffix  5 0.45 4 [expr {-$s * 32.0}] $yn $ysum $yvcm_n $yp1eb  $yvcm_n $s
    pmos caparray xmzt$suffix 4 0.45 1 [expr {-$s * 23.0}] $yn $ysum $yvcm_n $yprstb_sum $yvcm_n $s

    # Top-plate trunk down to the rail
    set xt [colx [expr {$s > 0 ? 0 : 5}]]
    rect m7 [expr {$xt - 1.5}] $ytop($suffix) [expr {$xt + 1.5}] [expr {$ysum + 1.5}]
    stack $xt $ysum
}

# -----------------------------------------------------------------------------
# South: bottom-plate, flip and output switches and their rails
# -----------------------------------------------------------------------------

set ybp      -1.0
rail bpp $ybp -$xedge -1.0 3.0
rail bpn $ybp 1.0 $xedge 3.0
set yout_hi  -3.7
set yout_lo  -19.5
set yvcm_s   [rail vcm  -21.1 -$xedge $xedge]
set yp2      [rail p2   -22.7 -$xedge $xedge]
set yp2b     [rail p2b  -24.3 -$xedge $xedge]
set ypob     [rail pob   -25.9 -$xedge $xedge]
set ypo      [rail po    -27.5 -$xedge $xedge]
set yprstb_s [rail prstb -29.1 -$xedge $xedge]
set yvdda    [rail vdda  -30.7 -$xedge $xedge]
set yvss_s   [rail vss   -32.3 -$xedge $xedge]
set ywell    -17.9
set ys -11.5

# The bottom-plate reset has its n-well on vdda, since the bottom plates reach vdda with an
# overrange input. The output reset's n-well (wellp, welln) is switched between vcm and vdda by
# two small PMOS beside the axis, the one to vcm in a well of that net and the one to vdda in a
# well of its own, 2.6 um apart. Only the NMOS flip switch needs substrate ties.
foreach s {1 -1} {
    set suffix [expr {$s > 0 ? "p" : "n"}]
    set out [expr {$s > 0 ? "outp" : "outn"}]
    rail $out $yout_hi [expr {$s > 0 ? -$xedge : 1.0}] [expr {$s > 0 ? -1.0 : $xedge}]
    rail $out $yout_lo [expr {$s > 0 ? -$xedge : 1.0}] [expr {$s > 0 ? -1.0 : $xedge}]

    set flipn [expr {$s > 0 ? "xmfpn" : "xmfnn"}]
    set flipp [expr {$s > 0 ? "xmfpp" : "xmfnp"}]
    pmos caparray $flipp 10 0.4 4 [expr {-$s * 48.5}] $ys $ybp $yout_lo $yp2b $yvdda $s
    pmos caparray xmzb$suffix 5 0.45 2 [expr {-$s * 41.0}] $ys $ybp $yvcm_s $yprstb_s $yvdda $s
    mos caparray $flipn sg13_hv_nmos 10 0.45 2 [expr {-$s * 34.0}] $ys $ybp $yout_lo $yp2 $s
    pmos caparray xmr$suffix 5 0.45 12 [expr {-$s * 21.5}] $ys $yout_hi $yvcm_s $ypob $ywell $s

    # Tie ring around the NMOS
    set xo [expr {-$s * 37.0}]
    set xi [expr {-$s * 31.0}]
    ties [expr {min($xo, $xi)}] -18.4 [expr {max($xo, $xi)}] -4.6
    pad via1 [expr {$xo + $s * 0.3}] -18.1 0.3 0.3
    rect m2 [expr {$xo + $s * 0.3 - 0.15}] [expr {$yvss_s - 0.2}] [expr {$xo + $s * 0.3 + 0.15}] -17.95
    pad via2 [expr {$xo + $s * 0.3}] $yvss_s 0.3 0.4

    # Well switches and the well's own rail
    set well [expr {$s > 0 ? "wellp" : "welln"}]
    pmos caparray xmwc$suffix 2 0.45 1 [expr {-$s * 11.07}] $ys $ywell $yvcm_s $ypob $ywell $s
    pmos caparray xmws$suffix 2 0.4 1 [expr {-$s * 3.4}] $ys $ywell $yvdda $ypo $yvdda $s
    rail $well $ywell [expr {min(-$s * 28.2, -$s * 3.0)}] [expr {max(-$s * 28.2, -$s * 3.0)}]

    # Both output rails joined between the well switches
    set xj [expr {-$s * 7.2}]
    rect m2 [expr {$xj - 0.2}] [expr {$yout_lo - 0.2}] [expr {$xj + 0.2}] [expr {$yout_hi + 0.2}]
    pad via2 $xj $yout_hi 0.4 0.4
    pad via2 $xj $yout_lo 0.4 0.4

    # Bottom-plate trunk down to the rail
    set xt [colx [expr {$s > 0 ? 0 : 5}]]
    rect m4 [expr {$xt - 1.0}] [expr {$ybp - 1.0}] [expr {$xt + 1.0}] $ybottom($suffix)
    pad via3 $xt $ybp 1.2 1.2
}

# -----------------------------------------------------------------------------
# North to south: vcm on Metal4 beside the array, vss through the dummies
# -----------------------------------------------------------------------------

# The summing-node reset (prstb_sum, on the gate rail) and the bottom-plate reset (prstb, full
# swing) stay apart, each with a port of its own.
foreach s {1 -1} {
    foreach {x yn_rail ys_rail} [list 53.0 $yvcm_n $yvcm_s] {
        set xv [expr {-$s * $x}]
        rect m4 [expr {$xv - 0.4}] [expr {$ys_rail - 0.4}] [expr {$xv + 0.4}] [expr {$yn_rail + 0.4}]
        pad via3 $xv $yn_rail 0.6 0.6
        pad via3 $xv $ys_rail 0.6 0.6
    }
}
foreach {y1 y2 yrail} [list [expr {[rowy 3] + 2.0}] [expr {$yvss_n + 0.6}] $yvss_n \
                           [expr {$yvss_s - 0.6}] [expr {[rowy 0] - 2.0}] $yvss_s] {
    rect m5 -0.8 $y1 0.8 $y2
    pad via4 0 $yrail 1.2 1.2
    pad m4 0 $yrail 1.6 1.6
    pad via3 0 $yrail 1.2 1.2
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach {name y} [list vss $yvss_n prstb_sum $yprstb_sum p1eb $yp1eb vcm $yvcm_n \
                      vcm $yvcm_s p2 $yp2 p2b $yp2b pob $ypob po $ypo prstb $yprstb_s \
                      vdda $yvdda] {
    pin $name m3 -$xedge [expr {$y - 0.4}] [expr {-$xedge + 1.0}] [expr {$y + 0.4}]
}
pin sump m3 -$xedge [expr {$ysum - 1.5}] [expr {-$xedge + 1.0}] [expr {$ysum + 1.5}]
pin sumn m3 [expr {$xedge - 1.0}] [expr {$ysum - 1.5}] $xedge [expr {$ysum + 1.5}]
pin bpp m3 -$xedge [expr {$ybp - 1.5}] [expr {-$xedge + 1.0}] [expr {$ybp + 1.5}]
pin bpn m3 [expr {$xedge - 1.0}] [expr {$ybp - 1.5}] $xedge [expr {$ybp + 1.5}]
pin outp m3 -$xedge [expr {$yout_lo - 0.4}] [expr {-$xedge + 1.0}] [expr {$yout_lo + 0.4}]
pin outn m3 [expr {$xedge - 1.0}] [expr {$yout_lo - 0.4}] $xedge [expr {$yout_lo + 0.4}]
foreach {name x1 x2} {wellp -28.2 -27.2 welln 27.2 28.2} {
    box values ${x1}um [expr {$ywell - 0.4}]um ${x2}um [expr {$ywell + 0.4}]um
    label $name c m3
}

gds write build/layout/caparray.gds

# =============================================================================
# bootswitch
# =============================================================================

load bootswitch

# -----------------------------------------------------------------------------
# Rails: source and drain nets above and below the device row
# -----------------------------------------------------------------------------

# The nets form an odd loop of source-drain pairs, so vss has a rail on both
# sides, joined through the tie ring.
set rails [dict create \
    vin      6.0   vss     7.6   pg    9.2   bt    10.8  x    12.4  p1  14.0  p1b 15.6 \
    vout    -6.0   bb     -7.6   vdda -9.2   g    -10.8  vss_low -12.4]

# -----------------------------------------------------------------------------
# Devices in one row, NMOS west inside one tie ring, PMOS east in wells of their own
# -----------------------------------------------------------------------------

#        name   w    l    nf  even  odd      gate
set nmos {
         xms    6    0.45 4   vin   vout     g
         xmb    4    0.45 2   vin   bb       g
         xmbb   4    0.45 2   vss   bb       p1b
         xmn1   1    0.45 1   pg    bb       g
         xmn2   0.5  2    1   pg    bb       p1
         xmgd1  4    0.45 1   x     g        vdda
         xmgc   2    0.45 1   x     vdda     g
         xmgd2  1    0.45 1   x     vss_low  p1b
}
#        name   w    l    nf  even  odd      gate  body
set pmos {
         xmc    2    0.4  1   bt    vdda     g     bt
         xmpg   4    0.4  2   bt    g        pg    bt
         xmp2   2    0.4  1   pg    vdda     p1    vdda
         xmx    2    0.4  1   x     vdda     p1b   vdda
}

set cursor 0.0
foreach {name w l nf even odd gate} $nmos {
    set half [expr {$nf / 2.0 * ($l + 0.38)}]
    set x [expr {$cursor + $half + 0.15}]
    mos bootswitch $name sg13_hv_nmos $w $l $nf $x 0 \
        [dict get $rails $even] [dict get $rails $odd] [dict get $rails $gate] 1
    set cursor [expr {$x + $half + 0.75 + 1.2}]
}
set xring [expr {$cursor + 0.2}]
ties -1.4 -4.8 $xring 4.8
foreach {yc rail} {4.5 vss -4.5 vss_low} {
    set yr [dict get $rails $rail]
    pad via1 -1.1 $yc 0.3 0.3
    rect m2 -1.25 [expr {min($yc, $yr) - 0.2}] -0.95 [expr {max($yc, $yr) + 0.2}]
    pad via2 -1.1 $yr 0.3 0.4
}

set cursor [expr {$xring + 1.5}]
foreach {name w l nf even odd gate body} $pmos {
    set half [expr {$nf / 2.0 * ($l + 0.38) + 1.35 + 0.15 + 0.62}]
    set x [expr {$cursor + $half}]
    pmos bootswitch $name $w $l $nf $x 0 [dict get $rails $even] [dict get $rails $odd] \
        [dict get $rails $gate] [dict get $rails $body]
    set cursor [expr {$x + $half + 2.0}]
}

set xwest -4.0
set xeast [expr {$cursor + 2.0}]
dict for {name y} $rails {
    rail $name $y $xwest $xeast
}

# -----------------------------------------------------------------------------
# Boost capacitor east of the row
# -----------------------------------------------------------------------------

# Top plate (bt) on TopMetal1 and bottom plate (bb) on Metal5, each led west to
# its rail end.
set xstack [expr {$xeast - 1.5}]
set xcap [expr {$xeast + 1.5 + 14.6}]
set ycap 1.6
getcell [capacitor bootswitch bootswitch_xcb 28] child 0 0 parent ${xcap}um ${ycap}um

set ybt [dict get $rails bt]
stack $xstack $ybt m6
rect m6 [expr {$xstack - 1.5}] [expr {$ybt - 1.5}] [expr {$xcap - 12.0}] [expr {$ybt + 1.5}]

set ybb [dict get $rails bb]
rect m5 [expr {$xstack - 1.0}] [expr {$ybb - 1.0}] [expr {$xcap - 13.0}] [expr {$ybb + 1.0}]
pad via4 $xstack $ybb 1.2 1.2
pad m4 $xstack $ybb 1.6 1.6
pad via3 $xstack $ybb 1.2 1.2

# -----------------------------------------------------------------------------
# Ports and named inner nets
# -----------------------------------------------------------------------------

foreach name {vdda vss vin vout p1 p1b} {
    set y [dict get $rails $name]
    pin $name m3 $xwest [expr {$y - 0.4}] [expr {$xwest + 1.0}] [expr {$y + 0.4}]
}
foreach name {g bt bb pg x} {
    set y [dict get $rails $name]
    box values ${xwest}um [expr {$y - 0.4}]um [expr {$xwest + 1.0}]um [expr {$y + 0.4}]um
    label $name c m3
}

gds write build/layout/bootswitch.gds

quit -noprompt
