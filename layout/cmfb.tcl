# =============================================================================
# cmfb.tcl    layout of the switched-capacitor common-mode feedback
# =============================================================================

source layout/draw.tcl

load cmfb
set unit [capacitor cmfb cmfb_unit 12.85]

# -----------------------------------------------------------------------------
# Array: 4 x 4 units, 2 x 2 core inside a ring of dummies
# -----------------------------------------------------------------------------

# Core pattern by row, bottom row first: p for sensp, n for sensn.
set pitch 17.0
set core {{n p} {p n}}
proc colx {c} {return [expr {($c - 1.5) * $::pitch}]}
proc rowy {r} {return [expr {($r + 0.5) * $::pitch}]}

unit_array $unit 4 4

# -----------------------------------------------------------------------------
# Plate wiring
# -----------------------------------------------------------------------------

# Top plates (cmc) on TopMetal2, one strap a core row, joined on the axis
foreach r {1 2} {
    set y [rowy $r]
    rect m7 [expr {[colx 1] - 1.5}] [expr {$y - 1.5}] [expr {[colx 2] + 1.5}] [expr {$y + 1.5}]
    foreach c {1 2} {
        pad via6 [colx $c] $y 2.0 2.0
    }
}

# Bottom plates on Metal4 straps, gathered by a trunk over each dummy column,
# side p on the west and side n on the east. The straps of the lower core row
# cross under the other side's unit, so they sit 3 um off the row centre, one
# north and one south. The upper straps stay on the centre to keep both sides'
# Metal4 mirror images of each other.
set ysense -1.0
set ystrap [expr {[rowy 2] + 1.0}]
#      side  trunk  row  offset
set straps {
       p     0      1     3.0
       p     0      2     0.0
       n     3      1    -3.0
       n     3      2     0.0
}
foreach {side trunk r offset} $straps {
    set xt [colx $trunk]
    set y [expr {[rowy $r] + $offset}]
    set c [expr {[lsearch [lindex $core [expr {$r - 1}]] $side] + 1}]
    rect m4 [expr {min($xt, [colx $c]) - 1.0}] [expr {$y - 1.0}] [expr {max($xt, [colx $c]) + 1.0}] [expr {$y + 1.0}]
    pad via4 [colx $c] $y 1.2 1.2
}
foreach trunk {0 3} {
    set xt [colx $trunk]
    rect m4 [expr {$xt - 1.0}] [expr {$ysense - 1.0}] [expr {$xt + 1.0}] $ystrap
    pad via3 $xt $ysense 1.2 1.2
}

# Top plates down to Metal3 on the axis
rect m7 -1.5 [expr {$ysense - 1.5}] 1.5 [expr {[rowy 2] + 1.5}]
stack 0 $ysense

# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------

set xedge 36.0
rail sensp $ysense -$xedge -3.0 3.0
rail cmc   $ysense -2.0 2.0 3.0
rail sensn $ysense 3.0 $xedge 3.0

set yout -16.0
rail outp $yout -$xedge -1.0
rail outn $yout 1.0 $xedge
set ywell -14.6

set rails [dict create \
    vcm   -17.6   ncmref -19.2   po   -20.8   pob  -22.4 \
    p2    -24.0   p2b    -25.6   vdda -27.2   vss  -28.8]
dict for {name y} $rails {
    rail $name $y -$xedge $xedge
}
set yvss [dict get $rails vss]

# -----------------------------------------------------------------------------
# Switches in one row, mirrored about the axis
# -----------------------------------------------------------------------------

# NMOS on the axis inside one tie ring, PMOS outside it in wells of their own. The sense
# refresh and its switch to vcm sit in wells of the switched net (wellp, welln), and the switch
# to vdda beside the hold PMOS in wells on vdda, 2.6 um apart.
set ydev -9.0
mos cmfb xmrc sg13_hv_nmos 2 0.45 1 0.0 $ydev $ysense \
    [dict get $rails ncmref] [dict get $rails po] 1

foreach s {1 -1} {
    set suffix [expr {$s > 0 ? "p" : "n"}]
    mos cmfb xmh${suffix}n sg13_hv_nmos 4 0.45 1 [expr {-$s * 4.5}] $ydev $ysense \
        $yout [dict get $rails p2] $s
    pmos cmfb xmrs$suffix 4 0.45 1 [expr {-$s * 10.7}] $ydev $ysense \
        [dict get $rails vcm] [dict get $rails pob] $ywell $s
    pmos cmfb xmwc$suffix 2 0.45 1 [expr {-$s * 16.57}] $ydev $ywell \
        [dict get $rails vcm] [dict get $rails pob] $ywell $s
    pmos cmfb xmws$suffix 2 0.4 1 [expr {-$s * 24.24}] $ydev $ywell \
        [dict get $rails vdda] [dict get $rails po] [dict get $rails vdda] $s
    pmos cmfb xmh${suffix}p 8 0.4 1 [expr {-$s * 30.1}] $ydev $ysense \
        $yout [dict get $rails p2b] [dict get $rails vdda] $s

    # Well rail, labelled at its outer end
    set well [expr {$s > 0 ? "wellp" : "welln"}]
    set xa [expr {-$s * 12.0}]
    set xb [expr {-$s * 25.0}]
    rail $well $ywell [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]
    set xl [expr {$xb + $s * 0.5}]
    box values [expr {$xl - 0.5}]um [expr {$ywell - 0.4}]um [expr {$xl + 0.5}]um [expr {$ywell + 0.4}]um
    label $well c m3
}

# Tie ring around the NMOS, tied to vss at both lower corners
ties -6.6 [expr {$ydev - 3.9}] 6.6 [expr {$ydev + 3.9}]
foreach s {1 -1} {
    set xc [expr {-$s * 6.3}]
    set yc [expr {$ydev - 3.6}]
    pad via1 $xc $yc 0.3 0.3
    rect m2 [expr {$xc - 0.15}] [expr {$yvss - 0.2}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
    pad via2 $xc $yvss 0.3 0.4
}

# -----------------------------------------------------------------------------
# Dummies to vss through the gaps beside the axis
# -----------------------------------------------------------------------------

foreach x [list [expr {-$pitch}] $pitch] {
    rect m5 [expr {$x - 0.8}] [expr {$yvss - 0.6}] [expr {$x + 0.8}] [expr {[rowy 0] - 2.0}]
    pad via4 $x $yvss 1.2 1.2
    pad m4 $x $yvss 1.6 1.6
    pad via3 $x $yvss 1.2 1.2
}

# -----------------------------------------------------------------------------
# Ports and named inner nets
# -----------------------------------------------------------------------------

dict for {name y} $rails {
    pin $name m3 -$xedge [expr {$y - 0.4}] [expr {-$xedge + 1.0}] [expr {$y + 0.4}]
}
pin outp m3 -$xedge [expr {$yout - 0.4}] [expr {-$xedge + 1.0}] [expr {$yout + 0.4}]
pin outn m3 [expr {$xedge - 1.0}] [expr {$yout - 0.4}] $xedge [expr {$yout + 0.4}]
pin cmc m3 -1.0 [expr {$ysense - 1.5}] 1.0 [expr {$ysense + 1.5}]

foreach {name x1 x2} [list sensp -$xedge [expr {-$xedge + 1.0}] sensn [expr {$xedge - 1.0}] $xedge] {
    box values ${x1}um [expr {$ysense - 1.5}]um ${x2}um [expr {$ysense + 1.5}]um
    label $name c m3
}

gds write build/layout/cmfb.gds

quit -noprompt
