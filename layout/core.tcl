# core: the cells lna, capbank and bias from the kit's Magic device generators, placed by
# coordinates and wired by straight metal runs, then their floorplan. It writes lna.gds,
# capbank.gds, bias.gds and core.gds, and prints each run's length for the top netlist.

# ---- helpers (um; each coordinate may be an expression) ------------------------------------
set metals {mcon {} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
            via4 {metal4 metal5}}

# um to internal units (5 nm)
proc iu {a} {expr round(($a)*200)}

# paint LAYER over x1 y1 x2 y2
proc rect {layer x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# a via, or a stack of them, over x1 y1 x2 y2, each with its two metals grown 0.05 um round it
# (the vias' end-of-line enclosures)
proc via {vias x1 y1 x2 y2} {
    foreach v $vias {
        foreach l [dict get $::metals $v] {rect $l ($x1)-.05 ($y1)-.05 ($x2)+.05 ($y2)+.05}
        rect $v $x1 $y1 $x2 $y2
    }
}

# one square cut of the kit's size centred on (x, y), with its metals at the minimum
proc cut {v x y} {
    lassign [dict get {mcon {0.085 0} via1 {0.13 0.16} via2 {0.14 0.19} via3 {0.16 0.22}} $v] h m
    foreach l [dict get $::metals $v] {rect $l ($x)-$m ($y)-$m ($x)+$m ($y)+$m}
    rect $v ($x)-$h ($y)-$h ($x)+$h ($y)+$h
}

# single cuts at (x, y), from the lowest named up, with a metal3 pad of its minimum area
proc stack {x y vias} {
    foreach v $vias {cut $v $x $y}
    rect metal3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
}

# move instance NAME so that its bounding box is centred on (x, y), or with ll has its
# lower-left corner there; with copy, draw a copy there instead
proc place {name x y args} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {"ll" in $args} {
        set x [iu $x]; set y [iu $y]
    } else {
        set x [expr round(($x)*200 - ($x0 + $x1)/2.0) + $x0]
        set y [expr round(($y)*200 - ($y0 + $y1)/2.0) + $y0]
    }
    if {"copy" in $args} {copy to $x $y} else {move to $x $y}
    select clear
}

# a kit device (generator parameters in args) centred on (x, y)
proc dev {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    place $name $x $y
}

# a high-resistance poly resistor of length L turned to run along x, centred on (x, y)
proc hres {name l x y args} {
    dev $name res_high_po_0p35 0 0 l $l {*}$args
    select cell $name; rotate 90; select clear
    place $name $x $y
}

# port N of CELL: label NAME on LAYER over the box given, or the box just painted; its centre
# is kept for the floorplan
proc pin {cell n name layer args} {
    if {[llength $args]} {box {*}[lmap a $args {iu $a}]}
    label $name c $layer
    port make $n
    lassign [box values] x1 y1 x2 y2
    set ::pins($cell,$name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# ---- lna ----------------------------------------------------------------------------------
# M1 is one 120-finger row along the bottom: sources down to the s plate (metal3, bottom edge),
# drains up to the n1 bus that M2 (48 fingers, above on the left, on M1's drain pitch) shares
# for its sources. M2's drains rise to the d bus and the d run (metal4, top edge). Cgc right of
# M2, Rq and Rgc above it; vss up the right edge, vdd along the top left, vcg (Rgc's top end)
# at the left edge, towards the bias cell.

# one row of fingers: sources (even strips) leave on metal2 from the lower half of the strip
# down to s1..s2, drains (odd) from the upper half up to d1..d2, never side by side
proc strips {cx cy nf s1 s2 d1 d2} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2) * 0.48}]
        if {$k % 2 == 0} {set v1 $s1; set v2 $s2; set h -1} else {set v1 $d1; set v2 $d2; set h 1}
        set y1 [expr {$cy + $h * 0.05}]; set y2 [expr {$cy + $h * 2.5}]
        rect metal1 $x-0.13 $y1 $x+0.13 $y2
        rect via1 $x-0.13 $cy+$h*0.1 $x+0.13 $cy+$h*2.45
        rect metal2 $x-0.14 min($v1,$y1,$y2) $x+0.14 max($v2,$y1,$y2)
        rect via2 $x-0.14 $v1+0.1 $x+0.14 $v2-0.1
    }
}

proc draw_lna {} {
    load lna
    snap internal
    # generator w is per finger
    set cx1 33.0; set cy1 9.16
    set cx2 14.28; set cy2 22.46
    dev XM1 nfet_01v8 $cx1 $cy1 w 5 l 0.15 nf 120
    dev XM2 nfet_01v8 $cx2 $cy2 w 5 l 0.15 nf 48     ;# sources on M1's drain strips
    dev XCgc cap_mim_m3_1 47.57 32.7 w 29 l 29
    dev XRgc res_high_po_0p35 4.5 39.4 l 9.5
    dev XRq res_high_po_1p41 10.0 37.18 l 5.5

    # M1: sources down, drains up
    strips $cx1 $cy1 120 0.5 4.0 14.1 16.7
    rect metal3 4.0 0.0 62.0 4.0                    ;# s plate
    rect metal3 2.5 14.0 62.0 16.8                  ;# n1 bus, 1.4 um off Cgc (capm.11)
    # M1 gate: a 2 um metal1 bar over each row of pads (the generator alternates them top and
    # bottom), doubled in metal4 through a via stack in every sixth gap between the strips:
    # ~0.3 ohm of feed against the fingers' own 4.5 ohm
    foreach {b0 k0} [list [expr {$cy1 - 4.66}] 1 [expr {$cy1 + 2.66}] 0] {
        rect metal1 0.0 $b0 62.03 $b0+2
        rect metal4 0.0 $b0 62.03 $b0+2
        for {set k [expr {$k0 + 6}]} {$k <= 120} {incr k 12} {
            set x [expr {$cx1 + ($k - 60) * 0.48}]
            rect metal2 $x-0.18 $b0+0.05 $x+0.18 $b0+1.95
            rect via1 $x-0.13 $b0+0.1 $x+0.13 $b0+1.9
            rect metal3 $x-0.18 $b0+0.2 $x+0.18 $b0+1.7
            rect via2 $x-0.14 $b0+0.25 $x+0.14 $b0+1.65
            rect via3 $x-0.16 $b0+0.3 $x+0.16 $b0+1.6
        }
    }
    # left strap joins the bars; g plate at the left edge
    rect metal2 0.0 $cy1-4.66 2.9 $cy1+4.66          ;# under 3 um (met2.3b)
    via via1 0.1 $cy1-4.56 2.8 $cy1-2.76
    via via1 0.1 $cy1+2.76 2.8 $cy1+4.56
    rect metal3 0.0 5.0 3.5 13.3
    via via2 0.1 5.1 2.8 13.2
    rect via3 0.1 5.1 2.8 6.4
    rect via3 0.1 11.92 2.8 13.15
    # M1 ring tap to the vss rail
    rect mcon 62.285 $cy1-2.3 62.455 $cy1+2.3
    rect metal1 62.225 $cy1-2.36 65.0 $cy1+2.36

    # M2: sources down to n1, drains up to the d bus
    strips $cx2 $cy2 48 14.1 16.7 27.7 30.3
    rect metal3 2.6 27.6 26.0 30.4                  ;# d bus
    via via3 16.1 27.7 23.9 30.3
    rect metal4 16.0 27.6 24.0 47.5                 ;# d run to the top edge
    # M2 gate (gc): bars as M1's, strap on the right towards Cgc
    rect metal1 2.8 $cy2+2.66 28.5 $cy2+4.66
    rect metal1 2.8 $cy2-4.66 28.5 $cy2-2.66
    rect metal2 26.15 $cy2-4.66 28.5 31.6
    via via1 26.25 $cy2-4.56 28.4 $cy2-2.76
    via via1 26.25 $cy2+2.76 28.4 $cy2+4.56
    via {via2 via3} 26.25 20.0 28.4 24.9
    rect metal4 26.15 19.5 34.0 25.5                ;# to Cgc's top plate
    # M2 ring tap, under the strap and Cgc to the vss rail
    rect mcon 26.285 $cy2-2.3 26.455 $cy2+2.3
    rect metal1 26.225 $cy2-2.36 26.515 $cy2+2.36
    rect metal1 26.285 $cy2-0.5 65.0 $cy2+0.5

    # Rgc (vcg to gc), Rq (d to vdd)
    rect metal2 4.2 30.8 28.5 31.6                  ;# gc to M2's strap
    rect metal1 4.37 30.8 4.63 33.0
    via via1 4.37 30.85 4.63 31.55
    rect metal1 0.0 44.3 4.63 45.0                  ;# Rgc to vcg at the left edge
    rect metal1 9.6 28.0 10.4 33.0                  ;# Rq to the d bus
    via {via1 via2} 9.6 28.1 10.4 29.6
    rect metal1 9.6 41.36 10.4 46.4                 ;# Rq to vdd
    via via1 9.6 45.6 10.4 46.4
    rect metal2 0.0 45.5 14.0 47.5                  ;# vdd rail
    # resistor rings tapped under one metal1 line to Cgc's bottom plate
    foreach x {5.155 8.645 11.185} {rect mcon $x 35.7 $x+0.17 36.3}
    rect metal1 5.095 35.6 31.85 36.4
    via {via1 via2} 31.0 35.65 31.8 36.35
    rect metal3 30.9 35.5 32.2 36.5

    # vss rail up the right edge; Cgc's bottom plate merges at x 63
    rect metal1 63.0 5.0 65.0 47.5
    rect metal3 63.0 18.0 65.0 47.5
    via {via1 via2} 63.1 40.0 64.9 47.4

    # ports in the subcircuit's order
    set n 0
    foreach {name layer x1 y1 x2 y2} {
        vdd metal2 0.0 45.5 14.0 47.5   vss metal1 63.0 40.0 65.0 47.5
        g metal3 0.0 5.0 3.5 13.3       s metal3 4.0 0.0 62.0 4.0
        d metal4 16.0 42.0 24.0 47.5    vcg metal1 0.0 44.3 0.5 45.0} {
        pin lna [incr n] $name $layer $x1 $y1 $x2 $y2
    }
    select clear
}

# ---- capbank ------------------------------------------------------------------------------
# XCdec (6 x 6 MIMs) fills the bottom; vdd (its top plates, metal5) and vss (its bottom plates,
# metal3) leave on the left edge beside d, where the primary's vdd end arrives, so the tank's
# return through the decap stays short. Above it, left to right: XCfix; the unit array (the 15
# units in the inner 4 x 4 sites, a dummy ring round them); the bottom-plate buses up to the
# switch row; the rails' decaps XCoff and XCsw, the inverters over them; the four resistors in a
# band, the rails' divider on top of it. d is one metal5 plate over XCfix and the inner units;
# b3..b0 and pd leave on metal2 at the right edge.
proc draw_capbank {} {
    set fix 17.6                        ;# XCfix w = l, re-sized after extraction
    load capbank
    snap internal
    # XCdec: the generator joins each column only; bottom plates joined in metal3 in the
    # column gaps, top plates by one metal5 sheet
    dev cdec cap_mim_m3_1 0 0 w 25 l 25 nx 6 ny 6
    place cdec 0 0 ll
    for {set c 0} {$c < 6} {incr c} {
        if {$c} {rect metal3 28.06*$c-1.2 0.6 28.06*$c 159.0}
        for {set r 0} {$r < 6} {incr r} {via via4 28.06*$c+2 26.6*$r+2 28.06*$c+23 26.6*$r+23.6}
    }
    rect metal5 0 1.0 167.16 158.6
    # XCfix, bottom plate strapped to XCdec's (vss)
    set AY 162.0
    dev cfix cap_mim_m3_1 0 0 w $fix l $fix
    place cfix 0 $AY ll
    rect metal3 0 159.0 $fix+1.86 $AY
    # units: site (i, j) at AX + 7.06 i, AY + 5.6 j (the generator's own array pitch).
    # Inner rows r0..r3, bottom up: each bit's centroid on the array's centre (bit 0's half a
    # site off); D, the spare site, is a dummy. Bottom plates leave on metal2 tracks under each
    # row (y offset per bit in toff; the inner dummy's track, to the ring, is vss).
    set AX [expr {$fix + 4.0}]; set PX 7.06; set PY 5.6
    set map {{2 3 3 2} {3 0 1 3} {3 1 D 3} {2 3 3 2}}
    set toff {0.6 1.7 2.8 3.9 - 2.8}
    set SX0 [expr {$AX + 43.0}]; set SY 200.0     ;# switch row: centre of switch 0
    set grp {{0 0} {1 2} {3 6} {7 14}}               ;# bit k's switches n0..n1
    set RX [expr {$AX + 93.0}]; set XE [expr {$RX + 54.0}]   ;# resistors' centre; right edge
    for {set k 0} {$k < 4} {incr k} {
        set bx($k) [expr {$SX0 + 2.1*[lindex $grp $k 0] + 0.5}]   ;# bus k (metal3, 0.8 um)
        set ry($k) [expr {210.0 + 1.48*$k}]                        ;# resistor k's centre line
        set ylo($k) 1e9
    }
    dev cu cap_mim_m3_1 0 0 w 4 l 4
    place cu $AX $AY ll
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {$AX + $PX*$i}]; set y [expr {$AY + $PY*$j}]
            if {$i || $j} {place cu $x $y ll copy}
            set ring [expr {$i == 0 || $i == 5 || $j == 0 || $j == 5}]
            set k [expr {$ring ? "D" : [lindex $map $j-1 $i-1]}]
            if {$k eq "D"} {
                rect metal4 $x+3.9 $y+1.6 $x+5.5 $y+2.8            ;# top plate to bottom (vss)
                if {($i == 0 || $i == 5) && $j < 5} {rect metal3 $x $y+4.4 $x+5.86 $y+$PY}
                if {$j == 5 && $i < 5} {rect metal3 $x+5.86 $y $x+$PX $y+4.4}
                if {$ring} continue
                set k 5; set xe [expr {$AX + $PX*5 + 4.95}]
                via via2 $xe-0.5 $y+2.55 $xe $y+3.05
            } else {
                set xe [expr {$bx($k) + 0.8}]
                via via4 $x+1.2 $y+1.2 $x+3.2 $y+3.2                ;# top plate to d
                set ylo($k) [expr {min($ylo($k), $y + [lindex $toff $k] - 0.25)}]
            }
            set t [expr {$y + [lindex $toff $k]}]
            via via2 $x+4.45 $t-0.25 $x+4.95 $t+0.25
            rect metal2 $x+4.45 $t-0.25 $xe $t+0.25
            if {$k < 4} {via via2 $bx($k) $t-0.25 $xe $t+0.25}
        }
    }
    rect metal3 $AX 159.0 $AX+$PX*5+5.86 $AY           ;# bottom dummy row onto XCdec (vss)
    # d: metal5 over XCfix and the inner units
    via via4 1.2 $AY+1.2 $fix-0.8 $AY+$fix-0.8
    rect metal5 0 $AY+0.4 $fix+0.4 $AY+$fix
    set y1 [expr {$AY + $PY + 0.4}]; set y2 [expr {$AY + $PY*4 + 4.0}]
    rect metal5 $fix $y1 $AX+$PX*4+4 min($y2,$AY+$fix)
    rect metal5 $AX+$PX+0.4 $y1 $AX+$PX*4+4 $y2
    # switches: bit k is 2^k copies of bit 0's, one row, rings shared; drains and sources on
    # metal2 bars across the row, gate pads to metal1 bars over and under it
    dev ms nfet_01v8 $SX0 $SY w 5 l 0.15 nf 2
    for {set n 0} {$n < 15} {incr n} {
        set cx [expr {$SX0 + 2.1*$n}]
        if {$n} {place ms $cx $SY copy}
        via via1 $cx-0.13 $SY+1.0 $cx+0.13 $SY+2.2
        foreach s {-0.48 0.48} {via via1 $cx+$s-0.13 $SY-2.2 $cx+$s+0.13 $SY-1.0}
        rect locali $cx-0.565 $SY+2.44 $cx-0.395 $SY+3.37          ;# source to the ring
        rect metal1 $cx+0.095 $SY+2.66 $cx+0.385 $SY+4.0
        rect metal1 $cx-0.385 $SY-4.0 $cx-0.095 $SY-2.66
    }
    # vss: sources' bar, a 4 um metal3 strap down onto XCdec's bottom plates
    rect metal2 $SX0-0.66 $SY-2.25 $SX0+30.06 $SY-0.95
    rect metal3 $SX0+26 159.0 $SX0+30 $SY-0.95
    via via2 $SX0+26.1 $SY-2.2 $SX0+29.9 $SY-1.0
    # resistors: turned to run along x, rings shared
    hres r0 100 $RX $ry(0)
    for {set k 1} {$k < 4} {incr k} {place r0 $RX $ry($k) copy}
    # per bit: switch gates and bus; three inverters (nfet under pfet, gates joined in metal1,
    # drains in metal2): A makes nk from bk, G the switches' gates gk from nk, P the units' far
    # ends pk from gk. Each source is tied to its ring and goes down to the vss rail or up to
    # its pfet's rail (metal2): vsw over G and A (xg, xa, bit by bit), voff over the four P (xp,
    # left of them), each rising to its metal4 rail. Two nwells, each tied by its pfets' rings:
    # vsw's and voff's. bk comes from the right edge to A on its track; gk leaves G on the same
    # track, further left, to P and the switches. A's nfet is 2 um, centred as the others, its
    # gate pads 0.79 um further out (h: half the nfet's w).
    set IYn 187.5; set IYp 192.5; set YSW 197.3; set YOFF 198.5
    # drawn once at the origin and copied into place; the originals are deleted after
    dev mn nfet_01v8 0 0 w 0.42 l 0.15 nf 1 viagl 100
    dev ma nfet_01v8 0 0 w 2 l 0.15 nf 1 viagl 100    ;# A's, as circuits/capbank.spice
    dev mp pfet_01v8 0 0 w 0.84 l 0.15 nf 1 viagl 100
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $grp $k] n0 n1
        set x0 [expr {$SX0 + 2.1*$n0}]; set x1 [expr {$SX0 + 2.1*$n1}]; set bl [expr {204.6 + $k}]
        rect metal1 $x0+0.095 $SY+3.6 max($x1+0.385,$x0+1.25) $SY+4.0
        rect metal1 $x0-0.385 $SY-4.0 max($x1-0.095,$x0+1.25) $SY-3.6
        rect metal1 $x0+0.85 $SY-4.0 $x0+1.25 $SY+4.0               ;# bars joined at n0
        rect metal1 $x0+0.095 $SY+4.0 $x0+0.385 $bl+0.4
        via via1 $x0+0.11 $bl+0.07 $x0+0.37 $bl+0.33
        # drains' bar into bus k, up from its lowest track to resistor k's left end
        rect metal2 $x0-0.18 $SY+0.95 $x1+1.35 $SY+2.25
        via via2 $bx($k) $SY+1.0 $bx($k)+0.8 $SY+2.2
        rect metal3 $bx($k) $ylo($k) $bx($k)+0.8 $ry($k)+0.25
        via via2 $bx($k) $ry($k)-0.25 $bx($k)+0.8 $ry($k)+0.25
        rect metal2 $RX-51.5 $ry($k)-0.25 $bx($k)+0.8 $ry($k)+0.25
        via via1 $RX-51.5 $ry($k)-0.13 $RX-50.5 $ry($k)+0.13
        # inverters
        set xg [expr {130.5 + 4.6*$k}]; set xa [expr {$xg + 2.3}]; set xp [expr {119.1 + 2.3*$k}]
        foreach ix [list $xg $xa $xp] mi {mn ma mn} h {0.21 1.0 0.21} {
            place $mi $ix $IYn copy; place mp $ix $IYp copy
            foreach yd [list $IYn $IYp] rail [list [expr {$IYn-2.2}] [expr {$IYp+2.2}]] {
                via via1 $ix+0.09 $yd-0.13 $ix+0.35 $yd+0.13
                rect locali $ix-0.79 $yd-0.1 $ix-0.2 $yd+0.1
                via via1 $ix-0.92 $yd-0.13 $ix-0.66 $yd+0.13
                rect metal2 $ix-0.97 min($yd,$rail) $ix-0.61 max($yd,$rail)
            }
            rect metal1 $ix-0.145 $IYn+$h+0.16 $ix+0.145 $IYp-0.625
            rect metal1 $ix-0.2 $IYn-$h-0.49 $ix+0.2 $IYn-$h-0.16   ;# spare pad to metal1 area
            rect metal2 $ix+0.04 $IYn-0.18 $ix+0.4 $IYp+0.18
            rect metal2 $ix+0.04 189.7 $ix+1.1 190.3
            via via2 $ix+0.55 189.75 $ix+1.05 190.25
        }
        # bk from the right edge to A's gate; P's gate on gk's part of the track
        rect metal2 $xa-0.2 $bl $XE $bl+0.4
        foreach ix [list $xa $xp] {
            rect metal1 $ix-0.145 $IYp+0.625 $ix+0.145 $bl+0.4
            via via1 $ix-0.13 $bl+0.07 $ix+0.13 $bl+0.33
        }
        # nk: A's drain up in metal3, over the vsw rail in metal2 to G's gate
        rect metal3 $xa+0.55 189.75 $xa+1.05 196.0
        cut via2 $xa+0.8 196.0
        rect metal2 $xg-0.18 195.82 $xa+0.99 196.18
        rect metal1 $xg-0.145 $IYp+0.625 $xg+0.145 196.0
        cut via1 $xg 196.0
        # gk: G's drain up in metal3 to the track, left to the switches' gates
        rect metal3 $xg+0.55 189.75 $xg+1.05 $bl+0.4
        via via2 $xg+0.55 $bl $xg+1.05 $bl+0.4
        rect metal2 $x0 $bl $xg+1.1 $bl+0.4
        # pk: P's drain up in metal3 to resistor k's right end
        rect metal3 $xp+0.55 189.75 $xp+1.05 $ry($k)+0.25
        via via2 $xp+0.55 $ry($k)-0.25 $xp+1.05 $ry($k)+0.25
        rect metal2 $xp+0.55 $ry($k)-0.25 $RX+51.5 $ry($k)+0.25
        via via1 $RX+50.5 $ry($k)-0.13 $RX+51.5 $ry($k)+0.13
    }
    foreach c {mn ma mp} {select cell $c; delete}
    rect nwell 118.045 $IYp-1.515 127.055 $IYp+1.515              ;# voff's: the four P
    rect nwell 129.445 $IYp-1.515 147.655 $IYp+1.515              ;# vsw's, 2.39 um on (nwell.2a)
    # rails: vss under the nfets, down onto XCdec's bottom plates; voff and vsw over the pfets,
    # each up in metal3 to its metal4 rail above; vdd from XCdec's top plate up in metal4 and
    # metal3 to XMPD
    rect metal2 117.6 $IYn-2.8 148.0 $IYn-2.2
    rect metal2 141.0 $IYn-3.2 143.0 $IYn-2.2
    via via2 141.2 $IYn-3.1 142.8 $IYn-2.3
    rect metal3 141.0 159.0 143.0 $IYn-2.25
    foreach {x1 x2 xr yr} [list 117.0 127.0 117.3 $YOFF 129.5 148.8 148.5 $YSW] {
        rect metal2 $x1 $IYp+2.2 $x2 $IYp+2.8
        rect metal3 $xr-0.3 $IYp+2.2 $xr+0.3 $yr+0.3
        cut via2 $xr $IYp+2.5; cut via3 $xr $yr
    }
    rect metal3 163.0 $IYp+2.9 165.0 223.75
    via via3 163.2 $IYp+3.0 164.8 $IYp+4.2
    rect metal4 163.0 150.0 165.0 $IYp+4.25
    rect metal4 119.0 $YSW-0.3 161.8 $YSW+0.3                     ;# vsw
    rect metal4 100.0 $YOFF-0.3 117.6 $YOFF+0.3                   ;# voff
    # rail decaps beside the array, bottom plates onto XCdec's; top plates up to the rails
    dev XCoff cap_mim_m3_1 107.0 168.0 w 15 l 15
    dev XCsw cap_mim_m3_1 128.5 171.5 w 22 l 22
    rect metal3 98.57 159.0 140.43 160.4
    rect metal4 100.0 174.0 101.0 $YOFF+0.3
    rect metal4 119.0 180.0 120.0 $YSW+0.3
    # the rails' divider: XMPD (on while pd is low), then XRa, XRb, XRc turned along x over the
    # bank's resistors, right ends aligned and rings shared. nt: XRa's left end; vsw: XRa's and
    # XRb's right ends; voff: XRb's and XRc's left ends; vss: XRc's right end, down the right
    # edge in metal4 onto XCdec's bottom plates
    set RE [expr {$RX + 51.0}]
    foreach {n l j} {XRc 47 4 XRb 37.3 5 XRa 8.2 6} {
        hres $n $l $RE-$l/2-1.0 210.0+1.48*$j grc 0             ;# its lower ring side is shared
        set left($n) [expr {$RE - $l - 2.0}]
    }
    set yc [expr {210.0 + 1.48*4}]; set yb [expr {$yc + 1.48}]; set ya [expr {$yb + 1.48}]
    stack $RE+0.6 $yc {via1 via2 via3}
    rect metal4 $RE+0.38 $yc-0.22 167.16 $yc+0.22                ;# XCdec's tap strip stays put
    rect metal4 166.64 159.0 167.16 $yc+0.22
    via via1 $RE-0.5 $yb-0.13 $RE+0.5 $yb+0.13
    via via1 $RE-0.5 $ya-0.13 $RE+0.5 $ya+0.13
    rect metal2 $RE-0.55 $yb-0.18 $RE+0.55 $ya+0.18
    rect metal2 161.2 $yb-0.2 $RE $yb+0.2                         ;# over XRb to the vsw riser
    stack 161.5 $yb {via2 via3}
    rect metal4 161.2 $YSW-0.3 161.8 $yb+0.22
    set xl $left(XRc)
    via via1 $xl-0.5 $yc-0.13 $xl+0.5 $yc+0.13
    via via1 $left(XRb)-0.5 $yb-0.13 $left(XRb)+0.5 $yb+0.13
    rect metal2 $xl-0.55 $yb-0.18 $left(XRb)+0.55 $yb+0.18
    rect metal2 $xl-0.55 $yc-0.18 $xl+0.55 $yb+0.18
    stack $xl $yc+0.88 {via2 via3}
    rect metal4 $xl-0.3 $YOFF-0.3 $xl+0.3 $yc+1.1
    # XMPD: source and ring to the vdd column; drain down to XRa's left end; pd to the right edge
    set xm 152.0; set ym 223.5
    dev XMPD pfet_01v8 $xm $ym w 4 l 0.15 nf 1 viagr 100
    rect locali $xm+0.2 $ym-0.1 $xm+0.79 $ym+0.1
    via via1 $xm+0.66 $ym-0.13 $xm+0.92 $ym+0.13
    rect metal2 $xm+0.61 $ym-0.18 165.0 $ym+0.18
    via via2 163.2 $ym-0.2 164.8 $ym+0.2
    cut via1 $xm-0.22 $ym-1.5
    rect metal2 $xm-0.38 $ya-0.18 $xm-0.06 $ym-1.34
    via via1 $left(XRa)-0.5 $ya-0.13 $left(XRa)+0.5 $ya+0.13
    rect metal2 $xm-0.38 $ya-0.18 $left(XRa)+0.55 $ya+0.18
    rect metal1 $xm-0.145 $ym-2.6 $xm+0.145 $ym-2.205             ;# spare pad to metal1 area
    rect metal1 $xm-0.145 $ym+2.205 $xm+0.145 $ym+3.7
    cut via1 $xm $ym+3.5
    rect metal2 $xm-0.16 $ym+3.34 $XE $ym+3.66
    # ports in the subcircuit's order: vdd, vss, d on the left edge; b3..b0 and pd at the right
    # ends of their runs
    set n 0
    foreach {p l y1 y2} [list vdd metal5 135 155  vss metal3 157.0 167.0 \
                             d metal5 $AY+1 $AY+$fix-0.5] {
        rect $l 0 $y1 2 $y2; pin capbank [incr n] $p $l
    }
    foreach k {3 2 1 0} {
        rect metal2 $XE-0.5 204.6+$k $XE 205.0+$k; pin capbank [incr n] b$k metal2
    }
    rect metal2 $XE-0.5 $ym+3.34 $XE $ym+3.66; pin capbank [incr n] pd metal2
}

# ---- bias ---------------------------------------------------------------------------------
# Devices at x 0..11.8, the MIM right of them; vss along the bottom, vdd along the top; vg on
# the left edge towards the lna's gate. Above the vdd rail the divider: XMSC, XCC right of it,
# XRC3, XRC2 and XRC1 over both; vcg (towards the lna) and vdb (towards the detector) leave on
# metal4 at the right edge. Runs are 0.3 um, rails 0.5 um: uA currents, widths for DRC, not for IR.
proc draw_bias {} {
    load bias
    # MB1: three of M1's own fingers, drawn as M1 is, so that 40:1 tracks over process
    dev XMB1 nfet_01v8 1.5 3.535 w 5 l 0.15 nf 3
    dev XRb res_high_po_0p35 1.5 12.885 l 5.2
    # switches and inverter in one column; equal-width rings share their top and bottom sides
    foreach {n y t w} {XMS1 1.535 nfet 1  XMS2 4.105 nfet 1  XMI1 6.385 nfet 0.42
                       XMI2 9.705 pfet 0.84  XMS3 12.285 pfet 1} {
        dev $n ${t}_01v8 4.5 $y w $w l 0.15 nf 1
    }
    dev XMN2 nfet_01v8 7.1 2.435 w 2.8 l 0.15 nf 1
    dev XMV nfet_01v8 9.925 2.035 w 2 l 1 nf 1
    # pfet mirror: equal devices side by side, one orientation, sharing a ring side
    dev XMP1 pfet_01v8 7.65 8.095 w 2 l 1 nf 1
    dev XMP2 pfet_01v8 10.08 8.095 w 2 l 1 nf 1
    dev XCnb cap_mim_m3_1 22.93 10.2 w 20 l 20

    # vss rail; the nfet rings' bottom sides lie on it
    rect metal1 0 0 11.3 0.5
    foreach x {0.335 2.665 4.5 7.6 9.0 10.9} {cut mcon $x 0.25}
    # MB1: drains (strips 2 and 4) to the gate pads, sources (1 and 3) down to the rail in metal2
    rect metal1 1.145 6.0 1.375 6.425
    rect metal1 1.145 0.87 1.375 1.04
    rect metal1 2.105 0.87 2.335 1.04
    rect metal1 0.875 0.645 2.125 0.875
    foreach {x x1 x2} {0.78 0.62 0.94  1.74 1.58 1.9} {
        cut via1 $x 1.36; rect metal2 $x1 0.09 $x2 1.52; cut via1 $x 0.25
    }
    # iref: MB1 up to Rb, a stub to the left edge, east to the MIM's top plate
    rect metal1 1.375 6.2 1.625 8.5
    rect metal1 0 7.09 1.66 7.41
    cut via1 1.5 7.25
    rect metal2 1.34 7.09 10.34 7.41
    rect metal3 9.9 6.9 10.84 7.6
    cut via2 10.15 7.25
    cut via3 10.6 7.25
    rect metal4 10.38 7.03 12.6 7.47
    # iref low run: MB1's drain to MS1's drain and MN2's gate
    cut via1 2.22 0.805
    rect metal2 2.06 0.645 5.32 0.965
    rect metal1 4.605 1.1 5.32 1.4
    rect metal1 5.0 0.645 5.32 1.4
    cut via1 5.16 0.805
    rect metal1 5.0 0.645 7.245 0.875
    # vg: Rb's far end to the left edge
    rect metal1 0 18.5 1.625 18.8
    rect metal1 1.375 16.9 1.625 18.8               ;# Rb 1.4 um shorter than its slot
    # switch column: sources west to the vss trunk (rings tied there); pd through the gate pads
    rect metal1 3.1 0 3.4 6.52
    foreach y {1.55 4.1 6.385} {
        rect metal1 3.1 $y-0.15 4.395 $y+0.135; cut mcon 3.71 $y
    }
    foreach {y1 y2} {2.195 3.445  4.765 6.015  6.755 9.08} {rect metal1 4.355 $y1 4.645 $y2}
    cut via1 4.5 7.86
    rect metal2 4.34 7.7 4.66 20.4
    # unused gate pads grown to the metal1 minimum area
    foreach {x1 y1 x2 y2} {4.295 0.645 4.705 0.875  4.355 10.33 4.645 10.64
                           4.355 12.99 4.645 13.3  6.955 3.995 7.245 4.3} {
        rect metal1 $x1 $y1 $x2 $y2
    }
    # vbn: MS2's drain east to the vbn column
    rect metal1 4.605 3.95 5.9 4.27
    cut via1 5.74 4.11
    rect metal2 5.58 3.95 11.82 4.27
    cut via1 11.66 4.11
    # pdb: MI1 and MI2 drains, MS3's gate
    rect metal1 4.605 6.25 5.8 6.52
    rect metal1 5.5 6.25 5.8 11.58
    rect metal1 4.605 9.6 5.8 9.9
    rect metal1 4.355 11.35 5.8 11.58
    # vdd: MI2 and MS3 sources (rings tied there) up to the rail
    foreach y {9.75 12.3} {
        rect metal1 3.1 $y-0.15 4.395 $y+0.15; cut mcon 3.71 $y
    }
    rect metal1 3.1 9.6 3.4 20.4
    rect metal1 3.1 20.0 9.03 20.4
    # np: MS3 and MP1 drains, MN2's drain, the mirror's gate bar; one nwell for all pfets
    rect metal1 4.605 12.15 6.3 12.45
    rect metal1 6.0 8.0 6.3 12.45
    rect metal1 6.0 8.0 7.12 8.3
    rect metal1 6.89 9.0 7.6 9.53
    rect metal1 7.17 6.66 10.56 6.89
    rect metal1 7.205 3.3 7.9 3.6
    rect metal1 7.6 3.3 7.9 6.89
    rect nwell 5.5 8.19 6.2 10.19
    # MN2's source to the rail in metal2; MV's source west to the rail
    cut via1 6.88 1.36
    rect metal2 6.72 0.09 7.04 1.52
    cut via1 6.88 0.25
    rect metal1 8.2 1.1 9.395 1.4
    rect metal1 8.2 0 8.5 1.4
    # mirror pair: sources in the middle on the vdd strap (shared ring tied there)
    rect metal1 8.18 7.095 9.55 9.095
    cut mcon 8.865 8.1
    rect metal1 8.7 9.0 9.03 20.4
    # vbn: MV's diode, MP2's drain, up to the top edge
    rect metal1 10.0 3.0 10.685 3.395
    rect metal1 10.455 1.9 11.8 2.2
    rect metal1 10.61 7.9 11.8 8.2
    rect metal1 11.5 1.9 11.8 20.4
    # MIM bottom plate (vss): a metal3 tab down to the rail
    rect metal3 10.75 0 12.1 0.7
    cut via2 11.1 0.3
    rect metal2 10.34 0.09 11.29 0.49
    cut via1 10.5 0.25

    # the divider: XMSC (on while pd is low) into XRC1, XRC2 and XRC3, turned along x, one over
    # the other, left ends aligned and rings shared, so that the ratios hold; the string folds
    # back and forth: nc at XRC1's right end, vcg at the left ends of XRC1 and XRC2, vdb at the
    # right end of XRC2 and the left end of XRC3, vss at XRC3's right end; XCC's bottom plate on
    # XCnb's
    dev XMSC pfet_01v8 7.5 24.5 w 4 l 0.15 nf 1 viagl 100
    hres XRC3 24.4 16.2 33.4
    hres XRC2 1.44 4.72 34.88 grc 0
    hres XRC1 1.66 4.83 36.36 grc 0
    dev XCC cap_mim_m3_1 28.0 26.8 w 10 l 10
    rect metal3 22.07 20.3 33.86 21.7
    # XMSC: source and ring down to the vdd rail; pd from its column to the lower gate pad
    rect locali 6.71 24.4 7.3 24.6
    rect metal1 6.595 20.0 6.825 21.8
    rect metal2 4.34 20.4 4.66 22.34
    rect metal2 4.34 22.02 7.66 22.34
    cut via1 7.5 22.18
    rect metal1 7.355 26.705 7.645 27.05              ;# upper gate pad to the metal1 area
    # nc: the drain up to XRC1's right end
    cut via1 7.72 26.0
    rect metal2 7.56 25.84 9.76 26.16
    rect metal2 9.44 25.84 9.76 36.54
    rect metal2 6.11 36.18 9.76 36.54
    via via1 6.16 36.23 7.16 36.49
    # vss: XRC3's right end onto XCC's bottom-plate strap
    stack 29.4 33.4 {via1 via2 via3}
    rect metal4 29.18 33.18 33.91 33.62
    rect metal4 33.43 31.5 33.91 33.62
    # vcg: the left ends of XRC1 and XRC2 joined, up to metal4, over XRC1 to the right edge
    via via1 2.5 34.75 3.5 35.01
    via via1 2.5 36.23 3.5 36.49
    rect metal2 2.45 34.7 3.55 36.54
    stack 3.0 35.62 {via2 via3}
    rect metal4 2.7 35.4 3.3 36.8
    rect metal4 2.7 36.2 34.5 36.8
    # vdb: XRC2's right end down to XRC3's left end, up to metal4, over XRC3 to the right edge,
    # with XCC's top plate
    via via1 5.94 34.75 6.94 35.01
    via via1 2.5 33.27 3.5 33.53
    rect metal2 2.45 33.22 6.99 33.58
    rect metal2 5.89 33.22 6.99 35.06
    stack 6.44 34.3 {via2 via3}
    rect metal4 6.2 34.0 34.5 34.6
    rect metal4 23.0 31.0 24.0 34.6

    # ports in the subcircuit's order
    set n 0
    foreach {name layer x1 y1 x2 y2} {
        vdd metal1 6.0 20.0 6.5 20.4   vss metal1 5.5 0 6.0 0.5    iref metal1 0 7.09 0.3 7.41
        pd metal2 4.34 20.1 4.66 20.4  vg metal1 0 18.5 0.3 18.8   vbn metal1 11.5 20.1 11.8 20.4
        vcg metal4 34.0 36.2 34.5 36.8  vdb metal4 34.0 34.0 34.5 34.6
    } {
        pin bias [incr n] $name $layer $x1 $y1 $x2 $y2
    }
}

# ---- floorplan ----------------------------------------------------------------------------
# The cells as they sit in the core (um): the transformer above the lna and the bank, the rfin
# pad to the left, the source coil's pad below. Each run's length is Manhattan between its ends.
proc floorplan {} {
    load core
    foreach {cell x y} {lna 0 0 bias -45 25 capbank 80 -130} {
        box [iu $x] [iu $y] [iu $x] [iu $y]
        getcell $cell child 0 0
        foreach key [array names ::pins $cell,*] {
            lassign $::pins($key) px py
            set p([lindex [split $key ,] 1]@$cell) [list [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
    # points no cell draws: the pads' near edges, the transformer's primary terminals
    array set p {rfin_pad {-50 9.15} src_pad {33 -40} xfmr_p1 {40 80} xfmr_p2 {60 80}}
    foreach {run a b} {r_g rfin_pad g@lna  r_vg vg@bias rfin_pad  r_s s@lna src_pad
                       r_d1 d@lna d@capbank  r_d2 d@capbank xfmr_p1  r_ret xfmr_p2 vdd@capbank
                       r_cg vcg@bias vcg@lna} {
        lassign $p($a) xa ya; lassign $p($b) xb yb
        puts [format "run %-5s %6.1f um" $run [expr {abs($xa - $xb) + abs($ya - $yb)}]]
    }
    save core
    gds write core.gds
}

drc off
snap internal
foreach cell {lna capbank bias} {
    draw_$cell
    save $cell
    gds write $cell.gds
}
floorplan
quit -noprompt
