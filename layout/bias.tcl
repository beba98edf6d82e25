# =============================================================================
# bias.tcl    layout of the constant-gm bias leaf
# =============================================================================

source layout/draw.tcl

load bias

# -----------------------------------------------------------------------------
# Long narrow PMOS
# -----------------------------------------------------------------------------

# The pmos procedure's gate strap would pass 0.16 um from the end contact of a
# 0.3 um finger, under the Metal1 space, so the gate is taken from the middle
# of the kit's own strap. The end contacts get Metal1 tabs for the area rule.
proc narrow {top name w l x y ysource ydrain ygate ybody} {
    set cell ${top}_$name
    load $cell
    box values 0 0 0 0
    sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] \
        [dict create w $w l $l nf 1 conn_gates 1 viagate 0 guard 1 set_x_to_guard 1.2 set_y_to_guard 1.0]]
    load $top
    getcell $cell child 0 0 parent ${x}um ${y}um

    set half [expr {($l + 0.38) / 2.0}]
    foreach {side yrail} [list -1 $ysource 1 $ydrain] {
        set xc [expr {$x + $side * $half}]
        rect m1 [expr {$xc - 0.15 + min($side, 0) * 0.3}] [expr {$y - 0.105}] \
            [expr {$xc + 0.15 + max($side, 0) * 0.3}] [expr {$y + 0.105}]
        rect m2 [expr {$xc - 0.1}] [expr {min($y, $yrail) - 0.2}] [expr {$xc + 0.1}] [expr {max($y, $yrail) + 0.2}]
        pad via2 $xc $yrail 0.3 0.4
    }

    set ys [expr {$y + ($ygate > $y ? 1 : -1) * ($w / 2.0 + 0.22)}]
    pad via1 $x $ys 0.3 0.3
    rect m2 [expr {$x - 0.15}] [expr {min($ys, $ygate) - 0.15}] [expr {$x + 0.15}] [expr {max($ys, $ygate) + 0.15}]
    pad via2 $x $ygate 0.3 0.4

    set xw [expr {$x - $half - 1.35}]
    set yw [expr {$y + ($ybody > $y ? 1 : -1) * ($w / 2.0 + 1.37)}]
    pad via1 $xw $yw 0.3 0.3
    rect m2 [expr {$xw - 0.15}] [expr {min($yw, $ybody) - 0.2}] [expr {$xw + 0.15}] [expr {max($yw, $ybody) + 0.2}]
    pad via2 $xw $ybody 0.3 0.4
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Each device is one line, drawn as one cell per slot of its row. The core row
# spreads xmn1's single fingers among xmn2's and the mirror row places xmp1 to
# xmp3 as A B C C B A, both with dummies at the ends.
#        name          kind  w     l     nf  even  odd    gate  body  row     slots
set devices {
         dummy_core    n     10    4     1   vss   vss    vss   -     core    {0 9}
         xmn1          n     10    4     1   vss   n1     n1    -     core    {2 4 5 7}
         xmn2          n     10    4     4   ns    pb     n1    -     core    {1 3 6 8}
         dummy_mirror  p     10    4     1   vdda  vdda   vdda  vdda  mirror  {0 7}
         xmp1          p     10    4     1   vdda  n1     pb    vdda  mirror  {1 6}
         xmp2          p     10    4     1   vdda  pb     pb    vdda  mirror  {2 5}
         xmp3          p     10    4     1   vdda  ibias  pb    vdda  mirror  {3 4}
         xms2          n     4     1     1   st    vss    n1    -     start   {0}
         xms1          n     1     4     1   pb    vss    st    -     start   {1}
         xms3          p     0.3   80    1   st    vdda   vss   vdda  start   {2}
}

# -----------------------------------------------------------------------------
# Rows and their rails
# -----------------------------------------------------------------------------

# Every row has rails of its own, joined at the east end, so that straps of
# two rows never meet on one rail.
set rows [dict create core 0.0 mirror 23.0 start 39.6]
set rails [dict create \
    core   {ns -9.6  vss -8.0  n1 8.0  pb 9.6} \
    mirror {ibias 11.4  pb 13.0  n1 14.6  vdda 31.4} \
    start  {vss 33.0  vdda 34.6  st 44.6  n1 46.2  pb 47.8}]

set xwest 0.0
set x0 12.0
set xends {}

dict for {row y} $rows {
    set band [dict get $rails $row]
    set nmos {}
    set pmos {}
    foreach {name kind w l nf even odd gate body where slots} $devices {
        if {$where ne $row} continue
        foreach slot $slots {
            set cell [list $slot ${name}_$slot $w $l $nf $even $odd $gate $body]
            if {$kind eq "n"} {
                lappend nmos $cell
            } else {
                lappend pmos $cell
            }
        }
    }

    # NMOS west in one tie ring
    set cursor [expr {$x0 + 1.4}]
    set wmax 0.0
    foreach cell [lsort -integer -index 0 $nmos] {
        lassign $cell slot name w l nf even odd gate
        set half [expr {$nf / 2.0 * ($l + 0.38)}]
        set x [expr {$cursor + $half + 0.15}]
        mos bias $name sg13_hv_nmos $w $l $nf $x $y [dict get $band $even] \
            [dict get $band $odd] [dict get $band $gate] 1
        set cursor [expr {$x + $half + 0.75 + 1.2}]
        set wmax [expr {max($wmax, $w)}]
    }
    if {[llength $nmos] > 0} {
        set reach [expr {$wmax / 2.0 + 1.8}]
        set xring [expr {$cursor + 0.2}]
        ties $x0 [expr {$y - $reach}] $xring [expr {$y + $reach}]
        set yvss [dict get $band vss]
        set yc [expr {$yvss > $y ? $y + $reach - 0.3 : $y - $reach + 0.3}]
        pad via1 [expr {$x0 + 0.3}] $yc 0.3 0.3
        rect m2 [expr {$x0 + 0.15}] [expr {min($yc, $yvss) - 0.2}] [expr {$x0 + 0.45}] [expr {max($yc, $yvss) + 0.2}]
        pad via2 [expr {$x0 + 0.3}] $yvss 0.3 0.4
        set cursor [expr {$xring + 1.5}]
    }

    # PMOS east, each in a well of its own
    foreach cell [lsort -integer -index 0 $pmos] {
        lassign $cell slot name w l nf even odd gate body
        set half [expr {$nf / 2.0 * ($l + 0.38) + 1.35 + 0.15 + 0.62}]
        set x [expr {$cursor + $half}]
        if {$w < 1.0} {
            narrow bias $name $w $l $x $y [dict get $band $even] [dict get $band $odd] \
                [dict get $band $gate] [dict get $band $body]
        } else {
            pmos bias $name $w $l $nf $x $y [dict get $band $even] [dict get $band $odd] \
                [dict get $band $gate] [dict get $band $body]
        }
        set cursor [expr {$x + $half + 2.0}]
    }
    lappend xends $cursor
}

# -----------------------------------------------------------------------------
# Rails, joined on Metal4 at the east end
# -----------------------------------------------------------------------------

set xspine [expr {[tcl::mathfunc::max {*}$xends] + 1.0}]
set levels [dict create]
dict for {row band} $rails {
    dict for {net y} $band {
        if {![dict exists $levels $net] || $y ni [dict get $levels $net]} {
            dict lappend levels $net $y
        }
    }
}

set xeast $xspine
dict for {net ys} $levels {
    if {[llength $ys] > 1} {
        set xeast [expr {$xeast + 0.8}]
        set ys [lsort -real $ys]
        rect m4 [expr {$xeast - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$xeast + 0.4}] [expr {[lindex $ys end] + 0.4}]
        foreach y $ys {
            pad via3 $xeast $y 0.6 0.6
        }
        set xeast [expr {$xeast + 0.8}]
    }
}
set xeast [expr {$xeast + 2.0}]

dict for {net ys} $levels {
    foreach y $ys {
        rail $net $y $xwest $xeast
    }
}

# -----------------------------------------------------------------------------
# Resistor west of the rows, between two dummy strips
# -----------------------------------------------------------------------------

# Strips 2.48 apart, heads 31.78 from the centre. The dummies and the vss end
# of xr1 are strapped on Metal1 to the tie ring, and the ns end drops onto its
# rail, which sets the centre. The ring keeps 1 um from the resistor's pSD,
# clear of the 0.31 um EXTBlock space.
set xr 5.26
set yns [dict get $rails core ns]
set yr [expr {$yns + 32.4}]

load bias_xr1
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [dict create w 2 l 63 nx 3 guard 0 bar 0 vias 0]]
load bias
getcell bias_xr1 child 0 0 parent ${xr}um ${yr}um

ties [expr {$xr - 5.26}] [expr {$yr - 33.71}] [expr {$xr + 5.26}] [expr {$yr + 33.71}]
rect m1 [expr {$xr - 3.46}] [expr {$yr + 31.7}] [expr {$xr + 3.46}] [expr {$yr + 33.2}]
foreach strip {-1 1} {
    set xs [expr {$xr + $strip * 2.48}]
    rect m1 [expr {$xs - 0.98}] [expr {$yr - 33.2}] [expr {$xs + 0.98}] [expr {$yr - 31.7}]
}
rect m1 [expr {$xr - 0.98}] [expr {$yns - 0.25}] [expr {$xr + 0.98}] [expr {$yr - 31.7}]
pad via1 $xr $yns 0.3 0.3
pad m2 $xr $yns 0.4 0.5
pad via2 $xr $yns 0.3 0.4

set yvss [dict get $rails core vss]
set xtie [expr {$xr + 4.96}]
pad via1 $xtie $yvss 0.3 0.3
pad m2 $xtie $yvss 0.4 0.5
pad via2 $xtie $yvss 0.3 0.4

# -----------------------------------------------------------------------------
# Ports and named inner nets
# -----------------------------------------------------------------------------

foreach {name row} {vdda mirror vss core ibias mirror} {
    set y [dict get $rails $row $name]
    pin $name m3 [expr {$xeast - 1.0}] [expr {$y - 0.4}] $xeast [expr {$y + 0.4}]
}
foreach {name row} {n1 core pb core ns core st start} {
    set y [dict get $rails $row $name]
    box values [expr {$xeast - 1.0}]um [expr {$y - 0.4}]um ${xeast}um [expr {$y + 0.4}]um
    label $name c m3
}

# -----------------------------------------------------------------------------
# GDS with EXTBlock
# -----------------------------------------------------------------------------

# Magic leaves EXTBlock (111/0) out of the rppd, and without it the resistor is
# no device to the kit's decks. KLayout adds it over the resistor poly, grown
# by the 0.18 um enclosure and closed across the gaps between strips. On a
# failure the GDS is removed, so make stops.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
body = region(128)
poly = region(5).interacting(body.sized(1)) + body
grow = round(0.18 / layout.dbu)
close = round(0.2 / layout.dbu)
top.shapes(layout.layer(111, 0)).insert(poly.sized(grow).sized(close).sized(-close))
layout.write(sys.argv[1])
}

gds write build/layout/bias.gds
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python -c $extblock build/layout/bias.gds 2>@ stderr} message]} {
    puts stderr "EXTBlock: $message"
    file delete build/layout/bias.gds
}

quit -noprompt
