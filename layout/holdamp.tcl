# =============================================================================
# holdamp.tcl    layout of the folded-cascode hold amplifier
# =============================================================================

source layout/draw.tcl
load holdamp

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# w is the schematic's total width. A device is drawn as nf fingers of w/nf,
# shared out evenly over the cells it has in the floorplan. xmdum stands for the
# input pair's two end dummies: every terminal is on tail, the net of their
# well, so that LVS drops them as shorted.
#            name    kind  drain   gate    source  w     l     nf
set table {
             xmnb0   n     ibc     ibias   vss     10    3     2
             xmnc0   n     ibias   nc      ibc     20    1.5   2
             xmnb1   n     pbc     ibias   vss     10    3     2
             xmnc1   n     pb      nc      pbc     20    1.5   2
             xmpb0   p     pb      pb      vdda    10    2     2
             xmnb2   n     pcc     ibias   vss     10    3     2
             xmnc2   n     pc      nc      pcc     20    1.5   2
             xmpb1   p     pc      pc      vdda    2     2     1
             xmpb2   p     nc      pb      vdda    10    2     2
             xmnb3   n     nc      nc      vss     2     3     1
             xmsu    n     vdda    ibias   nc      1     1     1
             xmpb3   p     ncmref  pb      vdda    10    2     2
             xmnb4   n     ncc     ncmref  vss     10    3     2
             xmnc4   n     ncmref  nc      ncc     20    1.5   2
             xmp0    p     tail    pb      vdda    240   2     48
             xmp1p   p     foldp   inp     tail    240   0.4   24
             xmp1n   p     foldn   inn     tail    240   0.4   24
             xmdum   p     tail    tail    tail    20    0.4   2
             xmn1p   n     foldp   ibias   vss     70    3     14
             xmn1n   n     foldn   ibias   vss     70    3     14
             xmn2p   n     foldp   cmc     vss     80    3     16
             xmn2n   n     foldn   cmc     vss     80    3     16
             xmn3p   n     outp    nc      foldp   60    1.5   6
             xmn3n   n     outn    nc      foldn   60    1.5   6
             xmp2p   p     srcp    pb      vdda    30    2     6
             xmp2n   p     srcn    pb      vdda    30    2     6
             xmp3p   p     outp    pc      srcp    40    1     4
             xmp3n   p     outn    pc      srcn    40    1     4
}
foreach {name kind drain gate source w l nf} $table {
    set device($name) [dict create kind $kind drain $drain gate $gate source $source w $w l $l nf $nf]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Rows from north to south, each with its rails north and south of it (north
# first) and its wells or tie rings from west to east, given as body net and
# cells. A pattern interdigitates two devices, A being the first. A row's last
# south rail and the next row's first north rail are one rail if their nets
# agree. Every differential rail pair has a rail on both sides, and the side
# whose straps cross its twin's rail alternates from band to band.
#            row      north rails / south rails / regions
set rows {
             pmos     {pc srcp srcn pb nc ncmref}
                      {vdda outp outn}
                      {vdda {xmpb0 xmpb2 {xmp2p xmp2n ABBA} {xmp3p xmp3n ABBA} xmpb3 xmpb1}}
             input    {tail}
                      {pb foldp foldn vdda inp inn}
                      {vdda {xmp0} tail {xmdum {xmp1p xmp1n ABBAABBA} xmdum} vdda {xmp0}}
             cascode  {ibias pc pb outp outn ncmref vdda}
                      {nc foldp foldn pbc pcc ncc vss ibc}
                      {vss {xmnc0 xmnc1 xmsu {xmn3p xmn3n ABBA} xmnc2 xmnc4}}
             sink     {ibc ibias pcc foldp foldn pbc}
                      {vss}
                      {vss {xmnb0 xmnb1 {xmn1p xmn1n ABBA} xmnb2}}
             control  {vss}
                      {nc foldn foldp ncc ncmref cmc}
                      {vss {xmnb3 {xmn2p xmn2n ABBA} xmnb4}}
}

# Metal4 joins between the rails of one net, by x
set joins {
             foldp   -30.0    foldn    30.0
             outp    -32.0    outn     32.0
             vdda    -36.0    vss      36.0
             pb      -38.0    pc       38.0
             nc      -40.0    ncmref   40.0
             ibias   -42.0    ncc      42.0
             pbc     -44.0    pcc      44.0
}

set rail_pitch   1.6
set cell_gap     1.2
set ring_margin  1.0
set well_gap     3.2

# -----------------------------------------------------------------------------
# Procedures
# -----------------------------------------------------------------------------

# Cell names of a region from west to east
proc cells {items} {
    set names {}
    foreach item $items {
        if {[llength $item] == 1} {
            lappend names $item
            continue
        }
        lassign $item first second pattern
        foreach letter [split $pattern ""] {
            lappend names [expr {$letter eq "A" ? $first : $second}]
        }
    }
    return $names
}

proc fingers {name} {
    return [expr {[dict get $::device($name) nf] / $::count($name)}]
}

# Width from the west diffusion edge to the gate strap
proc footprint {name} {
    return [expr {[fingers $name] * ([dict get $::device($name) l] + 0.38) + 0.9}]
}

proc region_width {items} {
    set width [expr {2 * (0.6 + $::ring_margin) - $::cell_gap}]
    foreach name [cells $items] {
        set width [expr {$width + [footprint $name] + $::cell_gap}]
    }
    return $width
}

proc row_width {regions} {
    set width [expr {-$::well_gap}]
    foreach {body items} $regions {
        set width [expr {$width + [region_width $items] + $::well_gap}]
    }
    return $width
}

# Metal2 drop from a ring at (x, y) to the rail at yrail
proc tap {x y yrail} {
    pad via1 $x $y 0.3 0.3
    rect m2 [expr {$x - 0.15}] [expr {min($y, $yrail) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $yrail) + 0.2}]
    pad via2 $x $yrail 0.3 0.4
}

proc add_rail {row net} {
    global y rail rails
    dict set rail $row $net $y
    lappend rails $net $y
    set y [expr {$y - $::rail_pitch}]
}

proc rail_of {row net} {
    if {![dict exists $::rail $row $net]} {
        error "row $row has no rail for $net"
    }
    return [dict get $::rail $row $net]
}

foreach {row north south regions} $rows {
    foreach {body items} $regions {
        foreach name [cells $items] {
            incr count($name)
        }
    }
}

# -----------------------------------------------------------------------------
# Rails and rows, north to south
# -----------------------------------------------------------------------------

set y 0.0
set rails {}
set above ""
foreach {row north south regions} $rows {
    if {$above ne ""} {
        foreach net $south_of($above) {
            add_rail $above $net
        }
    }
    set shared [expr {$above ne "" && [lindex $south_of($above) end] eq [lindex $north 0]}]
    foreach net $north {
        if {$shared && $net eq [lindex $north 0]} {
            dict set rail $row $net [dict get $rail $above $net]
        } else {
            add_rail $row $net
        }
    }
    set south_of($row) $south

    set wmax 0.0
    foreach {body items} $regions {
        foreach name [cells $items] {
            dict with device($name) {
                set wmax [expr {max($wmax, double($w) / $nf)}]
            }
        }
    }
    set half($row) [expr {$wmax / 2.0 + 0.4 + $ring_margin + 0.6}]
    set reach [expr {$half($row) + 1.2}]
    set yrow($row) [expr {$y + $rail_pitch - $reach}]
    set y [expr {$yrow($row) - $reach}]
    set above $row
}
foreach net $south_of($above) {
    add_rail $above $net
}

set widest 0.0
foreach {row north south regions} $rows {
    set widest [expr {max($widest, [row_width $regions])}]
}
set xwest [expr {-$widest / 2.0 - 1.0}]
set xeast [expr {$widest / 2.0 + 1.0}]
foreach {net yr} $rails {
    rail $net $yr $xwest $xeast
}

# -----------------------------------------------------------------------------
# Devices in their wells and tie rings
# -----------------------------------------------------------------------------

foreach {row north south regions} $rows {
    set yc $yrow($row)
    set y1 [expr {$yc - $half($row)}]
    set y2 [expr {$yc + $half($row)}]
    set x1 [expr {-[row_width $regions] / 2.0}]
    foreach {body items} $regions {
        set x2 [expr {$x1 + [region_width $items]}]
        if {$body eq "vss"} {
            ties $x1 $y1 $x2 $y2
        } else {
            wells $x1 $y1 $x2 $y2
        }
        set ybody [rail_of $row $body]
        set yedge [expr {$ybody > $yc ? $y2 - 0.3 : $y1 + 0.3}]
        tap [expr {$x1 + 0.3}] $yedge $ybody
        tap [expr {$x2 - 0.3}] $yedge $ybody

        set cursor [expr {$x1 + 0.6 + $ring_margin}]
        foreach name [cells $items] {
            incr drawn($name)
            set cellnf [fingers $name]
            dict with device($name) {
                set x [expr {$cursor + 0.15 + $cellnf * ($l + 0.38) / 2.0}]
                mos holdamp ${name}_$drawn($name) sg13_hv_${kind}mos [expr {double($w) / $nf}] $l $cellnf \
                    $x $yc [rail_of $row $source] [rail_of $row $drain] [rail_of $row $gate] 1
            }
            set cursor [expr {$cursor + [footprint $name] + $cell_gap}]
        }
        set x1 [expr {$x2 + $well_gap}]
    }
}

# -----------------------------------------------------------------------------
# Joins between rows
# -----------------------------------------------------------------------------

foreach {net x} $joins {
    set ys {}
    foreach {name yr} $rails {
        if {$name eq $net} {
            lappend ys $yr
            pad via3 $x $yr 0.6 0.6
        }
    }
    rect m4 [expr {$x - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {$x + 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# -----------------------------------------------------------------------------
# Ports and named inner nets
# -----------------------------------------------------------------------------

# On the first rail of each net, n-side nets at the east end
proc label_box {net} {
    set yr [lindex $::rails [expr {[lsearch -exact $::rails $net] + 1}]]
    set xa [expr {[string match *n $net] ? $::xeast - 1.0 : $::xwest}]
    return [list $xa [expr {$yr - 0.4}] [expr {$xa + 1.0}] [expr {$yr + 0.4}]]
}

foreach name {vdda vss ibias inp inn outp outn cmc ncmref} {
    pin $name m3 {*}[label_box $name]
}
foreach name {tail foldp foldn srcp srcn nc pb pc ibc pbc pcc ncc} {
    lassign [label_box $name] xa ya xb yb
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c m3
}

gds write build/layout/holdamp.gds

quit -noprompt
