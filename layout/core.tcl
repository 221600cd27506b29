# core: the drawn core of bistack-lna, the cells lna, capbank and bias, from the kit's Magic
# device generators (sky130 Tcl procs), placed by coordinates and wired by straight metal runs;
# then their floorplan, which prints the length of each run between the cells and to the pads.
# `make layout` runs it in build/layout/ (magic -dnull -noconsole with the kit's magicrc) and
# gets lna.gds, capbank.gds, bias.gds and core.gds. The runs' lengths go into the top netlist
# (circuits/bistack_lna.spice, the run instances).

# centre (um) of a port just labelled, kept for the floorplan
proc pin {cell name} {
    lassign [box values] x1 y1 x2 y2
    set ::pins($cell,$name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# ---- lna ----------------------------------------------------------------------------------
# lna: the inductively degenerated cascode (circuits/lna.spice), drawn from the kit's generators.
# Floor plan (um, cell frame): M1 is one 120-finger row along the bottom (x 3.6..62.4), its
# sources drop on metal2 straps to the s plate (metal3, bottom edge); its drains rise to the n1
# bus (metal3), which M2 (48 fingers, above M1 on the left, strips on M1's drain pitch) shares
# for its sources. M2's drains rise to the d bus (metal3) and the d run (metal4, top edge).
# Cgc sits right of M2, Rq and Rgc above M2; vss runs up the right edge, vdd along the top left.
# Gates: the generator alternates one poly contact per finger (top, bottom); each side's pads
# are tied by a metal1 bar 2 um wide (doubled on metal4 for M1), joined by a strap at one end.

proc draw_lna {} {
    load lna
    snap internal
    # paint LAYER over x1 y1 x2 y2 (um)
    proc pb {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    # a via with its two metals grown 0.05 um around it (via.5a, via2.4a, met3.4 end rules)
    proc pv {via x1 y1 x2 y2} {
        set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
        foreach l $m {pb $l [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]}
        pb $via $x1 $y1 $x2 $y2
    }
    # a device cell with its generator bounding box centred on (cx, cy); hx hy its half size
    proc dev {name type cx cy hx hy args} {
        set x [expr {$cx - $hx}]; set y [expr {$cy - $hy}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    }
    # one row of fingers: sources (even strips, the outer ones included) leave on metal2 from
    # the lower half of their strip down to a bus at s1..s2, drains (odd strips) from the upper
    # half up to d1..d2; halves keep source and drain metal2 from running side by side
    proc strips {cx cy nf s1 s2 d1 d2} {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + ($k - $nf / 2) * 0.48}]
            if {$k % 2 == 0} {set v1 $s1; set v2 $s2; set h -1} else {set v1 $d1; set v2 $d2; set h 1}
            set y1 [expr {$cy + $h * 0.05}]; set y2 [expr {$cy + $h * 2.5}]
            pb metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            pb via1 [expr {$x - 0.13}] [expr {$cy + $h * 0.1}] [expr {$x + 0.13}] [expr {$cy + $h * 2.45}]
            pb metal2 [expr {$x - 0.14}] [expr {min($v1, $y1, $y2)}] \
                [expr {$x + 0.14}] [expr {max($v2, $y1, $y2)}]
            pb via2 [expr {$x - 0.14}] [expr {$v1 + 0.1}] [expr {$x + 0.14}] [expr {$v2 - 0.1}]
        }
    }

    # --- devices (sizes as in circuits/lna.spice; generator w is per finger)
    set cx1 33.0; set cy1 9.16;  # M1, 58.1 um of strips
    set cx2 14.28; set cy2 22.46; # M2, its source strips on M1's drain strips (0.96 um pitch)
    dev XM1 nfet_01v8 $cx1 $cy1 29.37 3.285 w 5 l 0.15 nf 120
    dev XM2 nfet_01v8 $cx2 $cy2 12.09 3.285 w 5 l 0.15 nf 48
    dev XCgc cap_mim_m3_1 47.57 32.7 15.43 14.7 w 29 l 29
    dev XRgc res_high_po_0p35 4.5 39.4 0.74 7.395 l 9.5
    dev XRq res_high_po_1p41 10.0 37.18 1.27 5.395 l 5.5

    # --- M1: sources down to the s plate (y 0..4), drains up to the n1 bus (y 14.0..16.8)
    strips $cx1 $cy1 120 0.5 4.0 14.1 16.7
    pb metal3 4.0 0.0 62.0 4.0;          # s plate: 58 um wide, 4 um to the row
    pb metal3 2.5 14.0 62.0 16.8;        # n1 bus: 2.8 um, M1 drains to M2 sources; 1.4 um off Cgc (capm.11)
    # M1 gate: bars over the top (odd fingers) and bottom (even fingers) pads, 2 um metal1,
    # each doubled by 2 um of metal4 through 10 via stacks (every 5.76 um, in the gaps between
    # the crossing strips): ~0.3 ohm of feed from the left end against 0.6 ohm for metal1 alone
    # and the fingers' own 4.5 ohm; a stack at every gap would add ~40 fF to g for 0.15 ohm
    foreach {b0 k0} [list [expr {$cy1 - 4.66}] 1 [expr {$cy1 + 2.66}] 0] {
        pb metal1 0.0 $b0 62.03 [expr {$b0 + 2}]
        pb metal4 0.0 $b0 62.03 [expr {$b0 + 2}]
        for {set k [expr {$k0 + 6}]} {$k <= 120} {incr k 12} {
            set x [expr {$cx1 + ($k - 60) * 0.48}]
            pb metal2 [expr {$x - 0.18}] [expr {$b0 + 0.05}] [expr {$x + 0.18}] [expr {$b0 + 1.95}]
            pb via1 [expr {$x - 0.13}] [expr {$b0 + 0.1}] [expr {$x + 0.13}] [expr {$b0 + 1.9}]
            pb metal3 [expr {$x - 0.18}] [expr {$b0 + 0.2}] [expr {$x + 0.18}] [expr {$b0 + 1.7}]
            pb via2 [expr {$x - 0.14}] [expr {$b0 + 0.25}] [expr {$x + 0.14}] [expr {$b0 + 1.65}]
            pb via3 [expr {$x - 0.16}] [expr {$b0 + 0.3}] [expr {$x + 0.16}] [expr {$b0 + 1.6}]
        }
    }
    # left strap (metal2, 2.9 um: under 3 um for met2.3b) joins the bars; g plate (metal3) at
    # the left edge, via3 to the metal4 bars
    pb metal2 0.0 [expr {$cy1 - 4.66}] 2.9 [expr {$cy1 + 4.66}]
    pv via1 0.1 [expr {$cy1 - 4.56}] 2.8 [expr {$cy1 - 2.76}]
    pv via1 0.1 [expr {$cy1 + 2.76}] 2.8 [expr {$cy1 + 4.56}]
    pb metal3 0.0 5.0 3.5 13.3
    pv via2 0.1 5.1 2.8 13.2
    pb via3 0.1 5.1 2.8 6.4
    pb via3 0.1 11.92 2.8 13.15
    # M1 guard ring, right side: tapped to the vss rail
    pb mcon 62.285 [expr {$cy1 - 2.3}] 62.455 [expr {$cy1 + 2.3}]
    pb metal1 62.225 [expr {$cy1 - 2.36}] 65.0 [expr {$cy1 + 2.36}]

    # --- M2: sources down to n1, drains up to the d bus (y 27.6..30.4)
    strips $cx2 $cy2 48 14.1 16.7 27.7 30.3
    pb metal3 2.6 27.6 26.0 30.4;        # d bus over M2's drains
    pv via3 16.1 27.7 23.9 30.3
    pb metal4 16.0 27.6 24.0 47.5;       # d run: 8 um of metal4 to the top edge
    # M2 gate (gc): bars as for M1, strap on the right, towards Cgc
    pb metal1 2.8 [expr {$cy2 + 2.66}] 28.5 [expr {$cy2 + 4.66}]
    pb metal1 2.8 [expr {$cy2 - 4.66}] 28.5 [expr {$cy2 - 2.66}]
    pb metal2 26.15 [expr {$cy2 - 4.66}] 28.5 31.6
    pv via1 26.25 [expr {$cy2 - 4.56}] 28.4 [expr {$cy2 - 2.76}]
    pv via1 26.25 [expr {$cy2 + 2.76}] 28.4 [expr {$cy2 + 4.56}]
    # gc to Cgc's top plate (metal4): via2 + via3 on the strap, a 6 um metal4 link
    pv via2 26.25 20.0 28.4 24.9
    pv via3 26.25 20.0 28.4 24.9
    pb metal4 26.15 19.5 34.0 25.5
    # M2 guard ring, right side: tapped, metal1 under the strap and Cgc to the vss rail
    pb mcon 26.285 [expr {$cy2 - 2.3}] 26.455 [expr {$cy2 + 2.3}]
    pb metal1 26.225 [expr {$cy2 - 2.36}] 26.515 [expr {$cy2 + 2.36}]
    pb metal1 26.285 [expr {$cy2 - 0.5}] 65.0 [expr {$cy2 + 0.5}]

    # --- Rgc (vdd to gc) and Rq (d to vdd)
    pb metal2 4.2 30.8 28.5 31.6;        # gc from Rgc's lower end to M2's strap
    pb metal1 4.37 30.8 4.63 33.0
    pv via1 4.37 30.85 4.63 31.55
    pv via1 4.37 45.55 4.63 46.15;       # Rgc's upper end to vdd
    pb metal1 9.6 28.0 10.4 33.0;        # Rq's lower end down to the d bus
    pv via1 9.6 28.1 10.4 29.6
    pv via2 9.6 28.1 10.4 29.6
    pb metal1 9.6 41.36 10.4 46.4;       # Rq's upper end up to vdd
    pv via1 9.6 45.6 10.4 46.4
    pb metal2 0.0 45.5 14.0 47.5;        # vdd rail along the top left
    # the resistors' guard rings: tapped where a metal1 line crosses them, to Cgc's bottom plate
    foreach x {5.155 8.645 11.185} {pb mcon $x 35.7 [expr {$x + 0.17}] 36.3}
    pb metal1 5.095 35.6 31.85 36.4
    pv via1 31.0 35.65 31.8 36.35
    pv via2 31.0 35.65 31.8 36.35
    pb metal3 30.9 35.5 32.2 36.5

    # --- vss rail up the right edge (metal1 + metal3, Cgc's bottom plate merges at x 63)
    pb metal1 63.0 5.0 65.0 47.5
    pb metal3 63.0 18.0 65.0 47.5
    pv via1 63.1 40.0 64.9 47.4
    pv via2 63.1 40.0 64.9 47.4

    # --- ports (order of the subcircuit: vdd vss g s d)
    set n 0
    foreach {name layer x1 y1 x2 y2} {
        vdd metal2 0.0 45.5 14.0 47.5   vss metal1 63.0 40.0 65.0 47.5
        g metal3 0.0 5.0 3.5 13.3       s metal3 4.0 0.0 62.0 4.0
        d metal4 16.0 42.0 24.0 47.5} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr n]
        pin lna $name
    }
    select clear
}

# ---- capbank ------------------------------------------------------------------------------
# capbank: the 4-bit binary MIM bank on the tank node d (circuits/capbank.spice), drawn from
# the kit's generators. Floor plan (um, cell frame; the lna and the transformer to the left):
#   XCdec (6 x 6 MIMs of 25 um) fills the bottom, 0..167 x 0..159.6; vdd (its top plates, metal5)
#   and vss (its bottom plates, metal3) leave on the left edge next to d, where the primary's
#   vdd end arrives, so the tank's return loop bank vss -> decap -> vdd stays short.
#   Above it, left to right: XCfix; the unit array (6 x 6 sites: the 15 units in the inner 4 x 4,
#   a dummy ring round them); the bottom-plate buses x0..x3 (metal3) up to the switch row (15
#   copies of bit 0's switch); the inverters. The four 100 kohm resistors lie in a band on top.
#   d is one metal5 plate over XCfix and the inner units; b3..b0 leave on metal2, right edge.
proc draw_capbank {} {
    set fix 18.3                        ;# XCfix w = l (um): re-sized after extraction
    load capbank
    snap internal
    # paint LAYER over x1 y1 x2 y2, each an expression in um
    proc cb_r {layer args} {box {*}[lmap a $args {expr round(($a)*200)}]; paint $layer}
    # a via with both its metals grown 0.05 um round it (the vias' end-of-line enclosures)
    proc cb_v {via x1 y1 x2 y2} {
        set m [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                         via4 {metal4 metal5}} $via]
        foreach l $m {cb_r $l ($x1)-.05 ($y1)-.05 ($x2)+.05 ($y2)+.05}
        cb_r $via $x1 $y1 $x2 $y2
    }
    # generate a kit device, or copy one already drawn, with its bounding box's lower-left at x y
    proc cb_put {name x y {dev ""} args} {
        if {$dev ne ""} {box 0 0 0 0; magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args}
        select cell $name
        if {$dev ne ""} {move to [expr round(($x)*200)] [expr round(($y)*200)]
        } else {copy to [expr round(($x)*200)] [expr round(($y)*200)]}
        select clear
    }
    # ---- XCdec. The generator joins each column only: the bottom plates (vss) are joined by
    # metal3 in the column gaps, the top plates (vdd) by one metal5 sheet, via4 on every plate.
    cb_put cdec 0 0 cap_mim_m3_1 w 25 l 25 nx 6 ny 6
    for {set c 0} {$c < 6} {incr c} {
        if {$c} {cb_r metal3 28.06*$c-1.2 0.6 28.06*$c 159.0}
        for {set r 0} {$r < 6} {incr r} {cb_v via4 28.06*$c+2 26.6*$r+2 28.06*$c+23 26.6*$r+23.6}
    }
    cb_r metal5 0 1.0 167.16 158.6
    # ---- XCfix, its bottom plate strapped to XCdec's (vss)
    set AY 162.0
    cb_put cfix 0 $AY cap_mim_m3_1 w $fix l $fix
    cb_r metal3 0 159.0 $fix+1.86 $AY
    # ---- units: site (i, j) at AX + 7.06 i, AY + 5.6 j (the generator's own array pitch).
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
    cb_put cu $AX $AY cap_mim_m3_1 w 4 l 4
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {$AX + $PX*$i}]; set y [expr {$AY + $PY*$j}]
            if {$i || $j} {cb_put cu $x $y}
            set ring [expr {$i == 0 || $i == 5 || $j == 0 || $j == 5}]
            set k [expr {$ring ? "D" : [lindex $map $j-1 $i-1]}]
            if {$k eq "D"} {
                cb_r metal4 $x+3.9 $y+1.6 $x+5.5 $y+2.8           ;# top plate to bottom (vss)
                if {($i == 0 || $i == 5) && $j < 5} {cb_r metal3 $x $y+4.4 $x+5.86 $y+$PY}
                if {$j == 5 && $i < 5} {cb_r metal3 $x+5.86 $y $x+$PX $y+4.4}
                if {$ring} continue
                set k 5; set xe [expr {$AX + $PX*5 + 4.95}]
                cb_v via2 $xe-0.5 $y+2.55 $xe $y+3.05
            } else {
                set xe [expr {$bx($k) + 0.8}]
                cb_v via4 $x+1.2 $y+1.2 $x+3.2 $y+3.2               ;# top plate to d
                set ylo($k) [expr {min($ylo($k), $y + [lindex $toff $k] - 0.25)}]
            }
            set t [expr {$y + [lindex $toff $k]}]
            cb_v via2 $x+4.45 $t-0.25 $x+4.95 $t+0.25
            cb_r metal2 $x+4.45 $t-0.25 $xe $t+0.25
            if {$k < 4} {cb_v via2 $bx($k) $t-0.25 $xe $t+0.25}
        }
    }
    cb_r metal3 $AX 159.0 $AX+$PX*5+5.86 $AY          ;# bottom dummy row onto XCdec (vss)
    # ---- d: metal5 over XCfix's top plate and the inner units' (via4 on each)
    cb_v via4 1.2 $AY+1.2 $fix-0.8 $AY+$fix-0.8
    cb_r metal5 0 $AY+0.4 $fix+0.4 $AY+$fix
    set y1 [expr {$AY + $PY + 0.4}]; set y2 [expr {$AY + $PY*4 + 4.0}]
    cb_r metal5 $fix $y1 $AX+$PX*4+4 min($y2,$AY+$fix)
    cb_r metal5 $AX+$PX+0.4 $y1 $AX+$PX*4+4 $y2
    # ---- switches: bit k is 2^k copies of bit 0's (10 um in 2 fingers), one row, rings shared.
    # Drains and sources on metal2 bars across the row; gate pads to metal1 bars over and under it.
    cb_put ms $SX0-1.315 $SY-3.55 nfet_01v8 w 5 l 0.15 nf 2
    for {set n 0} {$n < 15} {incr n} {
        set cx [expr {$SX0 + 2.1*$n}]
        if {$n} {cb_put ms $cx-1.315 $SY-3.55}
        cb_v via1 $cx-0.13 $SY+1.0 $cx+0.13 $SY+2.2
        foreach s {-0.48 0.48} {cb_v via1 $cx+$s-0.13 $SY-2.2 $cx+$s+0.13 $SY-1.0}
        cb_r locali $cx-0.565 $SY+2.44 $cx-0.395 $SY+3.37        ;# source to the ring (body)
        cb_r metal1 $cx+0.095 $SY+2.66 $cx+0.385 $SY+4.0
        cb_r metal1 $cx-0.385 $SY-4.0 $cx-0.095 $SY-2.66
    }
    # vss: a 4 um metal3 strap from the sources' bar straight down onto XCdec's bottom plates
    cb_r metal2 $SX0-0.66 $SY-2.25 $SX0+30.06 $SY-0.95
    cb_r metal3 $SX0+26 159.0 $SX0+30 $SY-0.95
    cb_v via2 $SX0+26.1 $SY-2.2 $SX0+29.9 $SY-1.0
    # ---- resistors: 100 um poly turned to run along x, rings shared (pitch 1.48 um)
    cb_put r0 0 0 res_high_po_0p35 l 100
    select cell r0; rotate 90; move to [expr round(($RX-52.91)*200)] [expr round(($ry(0)-1.005)*200)]
    for {set k 1} {$k < 4} {incr k} {cb_put r0 $RX-52.91 $ry($k)-1.005}
    # ---- per bit: switch gates, bus, inverter (mn under mp, sources tied to their rings)
    set IYn 187.5; set IYp 192.5
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $grp $k] n0 n1
        set x0 [expr {$SX0 + 2.1*$n0}]; set x1 [expr {$SX0 + 2.1*$n1}]; set bl [expr {204.6 + $k}]
        cb_r metal1 $x0+0.095 $SY+3.6 max($x1+0.385,$x0+1.25) $SY+4.0
        cb_r metal1 $x0-0.385 $SY-4.0 max($x1-0.095,$x0+1.25) $SY-3.6
        cb_r metal1 $x0+0.85 $SY-4.0 $x0+1.25 $SY+4.0              ;# bars joined at n0
        cb_r metal1 $x0+0.095 $SY+4.0 $x0+0.385 $bl+0.4
        cb_v via1 $x0+0.11 $bl+0.07 $x0+0.37 $bl+0.33
        cb_r metal2 $x0 $bl $XE $bl+0.4                            ;# bk, to the right edge
        # drains' bar into bus k, which rises from its lowest track to resistor k's left end
        cb_r metal2 $x0-0.18 $SY+0.95 $x1+1.35 $SY+2.25
        cb_v via2 $bx($k) $SY+1.0 $bx($k)+0.8 $SY+2.2
        cb_r metal3 $bx($k) $ylo($k) $bx($k)+0.8 $ry($k)+0.25
        cb_v via2 $bx($k) $ry($k)-0.25 $bx($k)+0.8 $ry($k)+0.25
        cb_r metal2 $RX-51.5 $ry($k)-0.25 $bx($k)+0.8 $ry($k)+0.25
        cb_v via1 $RX-51.5 $ry($k)-0.13 $RX-50.5 $ry($k)+0.13
        # inverter: sources by their ring's metal1 to the rails, drains (nbk) on metal2, then
        # metal3 up to resistor k's right end; gates joined, bk from above
        set ix [expr {146.0 + 5*$k}]
        if {$k} {cb_put mn $ix-1.055 $IYn-1.26; cb_put mp $ix-1.055 $IYp-1.515} else {
            cb_put mn $ix-1.055 $IYn-1.26 nfet_01v8 w 0.42 l 0.15 nf 1 viagl 100
            cb_put mp $ix-1.055 $IYp-1.515 pfet_01v8 w 0.84 l 0.15 nf 1 viagl 100
        }
        foreach yd [list $IYn $IYp] rail [list [expr {$IYn-2.2}] [expr {$IYp+2.2}]] {
            cb_r locali $ix-0.79 $yd-0.1 $ix-0.2 $yd+0.1
            cb_v via1 $ix-0.92 $yd-0.13 $ix-0.66 $yd+0.13
            cb_r metal2 $ix-0.97 min($yd,$rail) $ix-0.61 max($yd,$rail)
            cb_v via1 $ix+0.09 $yd-0.13 $ix+0.35 $yd+0.13
        }
        cb_r metal1 $ix-0.145 $IYn+0.37 $ix+0.145 $IYp-0.625
        cb_r metal1 $ix-0.2 $IYn-0.7 $ix+0.2 $IYn-0.37             ;# spare pad to metal1 area
        cb_r metal1 $ix-0.145 $IYp+0.625 $ix+0.145 $bl+0.4
        cb_v via1 $ix-0.13 $bl+0.07 $ix+0.13 $bl+0.33
        cb_r metal2 $ix+0.04 $IYn-0.18 $ix+0.4 $IYp+0.18
        cb_r metal2 $ix+0.04 189.7 $ix+1.1 190.3
        cb_v via2 $ix+0.55 189.75 $ix+1.05 190.25
        cb_r metal3 $ix+0.55 189.75 $ix+1.05 $ry($k)+0.25
        cb_v via2 $ix+0.55 $ry($k)-0.25 $ix+1.05 $ry($k)+0.25
        cb_r metal2 $ix+0.55 $ry($k)-0.25 $RX+51.5 $ry($k)+0.25
        cb_v via1 $RX+50.5 $ry($k)-0.13 $RX+51.5 $ry($k)+0.13
    }
    # rails: vss (metal2, under the mn) down a metal3 strap onto XCdec's bottom plates; vdd
    # (over the mp) up to metal4, down onto XCdec's top plate
    cb_r metal2 141.0 $IYn-2.8 162.0 $IYn-2.2
    cb_r metal2 141.0 $IYn-3.2 143.0 $IYn-2.2
    cb_v via2 141.2 $IYn-3.1 142.8 $IYn-2.3
    cb_r metal3 141.0 159.0 143.0 $IYn-2.25
    cb_r metal2 145.0 $IYp+2.2 165.0 $IYp+2.8
    cb_v via2 163.2 $IYp+2.25 164.8 $IYp+2.75
    cb_r metal3 163.0 $IYp+2.2 165.0 $IYp+4.25
    cb_v via3 163.2 $IYp+3.0 164.8 $IYp+4.2
    cb_r metal4 163.0 150.0 165.0 $IYp+4.25
    # ---- ports: vdd, vss, d on the left edge; b3..b0 at the right ends of their metal2 runs
    set n 1
    foreach {p l y1 y2} [list vdd metal5 135 155 vss metal3 157.0 167.0 d metal5 $AY+1 $AY+$fix-0.5] {
        cb_r $l 0 $y1 2 $y2; label $p c $l; port make $n; pin capbank $p; incr n
    }
    foreach k {3 2 1 0} {
        cb_r metal2 $XE-0.5 204.6+$k $XE 205.0+$k; label b$k c metal2; port make $n; pin capbank b$k; incr n
    }
}

# ---- bias ---------------------------------------------------------------------------------
# bias: the mirror that biases the LNA's M1 at 40:1, with power-down (circuits/bias.spice).
# Kit generators placed by centre (um), wired by straight metal runs. Frame 33.86 x 20.4 um:
# devices at x 0..11.8, the 20x20 MIM at x 12..33.86; vss rail along the bottom, vdd along the
# top. Ports: iref, vg on the left edge (vg towards the lna's gate); vdd, pd, vbn on the top; vss
# on the bottom. Runs are 0.3 um (0.5 um rails): uA currents, so widths are for DRC, not for IR.

namespace eval ::bias {
    # a rectangle of one layer; contacts centred on (x, y) with their metal surrounds
    proc r {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
    proc sq {layer x y h} {
        box [expr {$x-$h}]um [expr {$y-$h}]um [expr {$x+$h}]um [expr {$y+$h}]um; paint $layer
    }
    proc via1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
    proc via2 {x y} { sq metal2 $x $y 0.19; sq metal3 $x $y 0.19; sq via2 $x $y 0.14 }
    proc via3 {x y} { sq metal3 $x $y 0.22; sq metal4 $x $y 0.22; sq via3 $x $y 0.16 }
    proc mcon {x y} { sq mcon $x $y 0.085 }
    # move a device just generated at the origin so that its centre sits at (x, y)
    proc place {name x y} {
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move e [expr {round($x*200 - ($x0+$x1)/2.0)}]i
        move n [expr {round($y*200 - ($y0+$y1)/2.0)}]i
        select clear
    }
    proc dev {name x y type args} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
        place $name $x $y
    }
}

proc draw_bias {} {
  namespace eval ::bias {
    load bias
    # MB1, the reference diode: three of M1's own 5 x 0.15 um fingers, drawn as the lna draws
    # M1 (generator defaults, default orientation), so that 600/15 = 40:1 tracks over process
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMB1 w 5 l 0.15 nf 3
    place XMB1 1.5 3.535
    dev XRb 1.5 12.885 res_high_po_0p35 l 5.2
    # switches and inverter in one column; equal-width guard rings share their top/bottom sides
    foreach {n y t w} {XMS1 1.535 nfet 1  XMS2 4.105 nfet 1  XMI1 6.385 nfet 0.42
                       XMI2 9.705 pfet 0.84  XMS3 12.285 pfet 1} {
        dev $n 4.5 $y ${t}_01v8 w $w l 0.15 nf 1
    }
    dev XMN2 7.1 2.435 nfet_01v8 w 2.8 l 0.15 nf 1
    dev XMV 9.925 2.035 nfet_01v8 w 2 l 1 nf 1
    # pfet mirror: two equal devices side by side, one orientation, sharing a ring side
    dev XMP1 7.65 8.095 pfet_01v8 w 2 l 1 nf 1
    dev XMP2 10.08 8.095 pfet_01v8 w 2 l 1 nf 1
    dev XCnb 22.93 10.2 cap_mim_m3_1 w 20 l 20

    # vss: rail along the bottom; the nfet rings' bottom sides lie on it
    r metal1 0 0 11.3 0.5
    foreach x {0.335 2.665 4.5 7.6 9.0 10.9} { mcon $x 0.25 }
    # MB1: strips 2 and 4 (drain) joined to the gate pads; sources 1 and 3 down to the rail in m2
    r metal1 1.145 6.0 1.375 6.425
    r metal1 1.145 0.87 1.375 1.04
    r metal1 2.105 0.87 2.335 1.04
    r metal1 0.875 0.645 2.125 0.875
    foreach {x x1 x2} {0.78 0.62 0.94  1.74 1.58 1.9} {
        via1 $x 1.36; r metal2 $x1 0.09 $x2 1.52; via1 $x 0.25
    }
    # iref: MB1 up to Rb, a stub to the left edge, m2 east to the MIM's top plate (m3 island, m4)
    r metal1 1.375 6.2 1.625 8.5
    r metal1 0 7.09 1.66 7.41
    via1 1.5 7.25
    r metal2 1.34 7.09 10.34 7.41
    r metal3 9.9 6.9 10.84 7.6
    via2 10.15 7.25
    via3 10.6 7.25
    r metal4 10.38 7.03 12.6 7.47
    # iref low run: MB1's drain to MS1's drain and MN2's gate
    via1 2.22 0.805
    r metal2 2.06 0.645 5.32 0.965
    r metal1 4.605 1.1 5.32 1.4
    r metal1 5.0 0.645 5.32 1.4
    via1 5.16 0.805
    r metal1 5.0 0.645 7.245 0.875
    # vg: Rb's far end to the left edge
    r metal1 0 18.5 1.625 18.8
    r metal1 1.375 16.9 1.625 18.8          ;# up from Rb's end (Rb 1.4 um shorter than its slot)
    # switch column: sources west to the vss trunk (rings tied there); pd through the gate pads
    r metal1 3.1 0 3.4 6.52
    foreach y {1.55 4.1 6.385} {
        r metal1 3.1 [expr {$y-0.15}] 4.395 [expr {$y+0.135}]; mcon 3.71 $y
    }
    foreach {y1 y2} {2.195 3.445  4.765 6.015  6.755 9.08} { r metal1 4.355 $y1 4.645 $y2 }
    via1 4.5 7.86
    r metal2 4.34 7.7 4.66 20.4
    # unused gate pads grown to the m1 minimum area
    foreach {x1 y1 x2 y2} {4.295 0.645 4.705 0.875  4.355 10.33 4.645 10.64
                           4.355 12.99 4.645 13.3  6.955 3.995 7.245 4.3} { r metal1 $x1 $y1 $x2 $y2 }
    # vbn: MS2's drain east in m2 to the vbn column
    r metal1 4.605 3.95 5.9 4.27
    via1 5.74 4.11
    r metal2 5.58 3.95 11.82 4.27
    via1 11.66 4.11
    # pdb: MI1 and MI2 drains, MS3's gate
    r metal1 4.605 6.25 5.8 6.52
    r metal1 5.5 6.25 5.8 11.58
    r metal1 4.605 9.6 5.8 9.9
    r metal1 4.355 11.35 5.8 11.58
    # vdd: MI2 and MS3 sources (rings tied there) up to the rail along the top
    foreach y {9.75 12.3} {
        r metal1 3.1 [expr {$y-0.15}] 4.395 [expr {$y+0.15}]; mcon 3.71 $y
    }
    r metal1 3.1 9.6 3.4 20.4
    r metal1 3.1 20.0 9.03 20.4
    # np: MS3 and MP1 drains, MN2's drain and the mirror's gate bar; one nwell for all pfets
    r metal1 4.605 12.15 6.3 12.45
    r metal1 6.0 8.0 6.3 12.45
    r metal1 6.0 8.0 7.12 8.3
    r metal1 6.89 9.0 7.6 9.53
    r metal1 7.17 6.66 10.56 6.89
    r metal1 7.205 3.3 7.9 3.6
    r metal1 7.6 3.3 7.9 6.89
    r nwell 5.5 8.19 6.2 10.19
    # MN2's source via m2 to the rail; MV's source west to the rail
    via1 6.88 1.36
    r metal2 6.72 0.09 7.04 1.52
    via1 6.88 0.25
    r metal1 8.2 1.1 9.395 1.4
    r metal1 8.2 0 8.5 1.4
    # mirror pair: both sources in the middle, on the vdd strap (shared ring tied there)
    r metal1 8.18 7.095 9.55 9.095
    mcon 8.865 8.1
    r metal1 8.7 9.0 9.03 20.4
    # vbn: MV's diode, MP2's drain, up to the top edge
    r metal1 10.0 3.0 10.685 3.395
    r metal1 10.455 1.9 11.8 2.2
    r metal1 10.61 7.9 11.8 8.2
    r metal1 11.5 1.9 11.8 20.4
    # MIM bottom plate (vss): an m3 tab down to the rail
    r metal3 10.75 0 12.1 0.7
    via2 11.1 0.3
    r metal2 10.34 0.09 11.29 0.49
    via1 10.5 0.25

    # ports on metal at the cell's edges, in the order of the subcircuit
    set n 1
    foreach {name layer x1 y1 x2 y2} {
        vdd metal1 6.0 20.0 6.5 20.4   vss metal1 5.5 0 6.0 0.5    iref metal1 0 7.09 0.3 7.41
        pd metal2 4.34 20.1 4.66 20.4  vg metal1 0 18.5 0.3 18.8   vbn metal1 11.5 20.1 11.8 20.4
    } {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $n
        ::pin bias $name
        incr n
    }
  }
}

# ---- floorplan: the three cells as they sit in the core (um, core frame), the transformer
# above the lna and the bank, the rfin pad to the left, the source coil's pad below.
# Points that no cell draws: the pads' near edges and the transformer's primary terminals.
proc floorplan {} {
    set at {lna {0 0} bias {-45 25} capbank {80 -130}}
    set pts {rfin_pad {-50 9.15} src_pad {33 -40} xfmr_p1 {40 80} xfmr_p2 {60 80}}
    load core
    foreach {cell xy} $at {
        box [expr {round([lindex $xy 0] * 200)}] [expr {round([lindex $xy 1] * 200)}] \
            [expr {round([lindex $xy 0] * 200)}] [expr {round([lindex $xy 1] * 200)}]
        getcell $cell child 0 0
    }
    proc at {cell port} {
        upvar at at
        lassign [dict get $at $cell] x0 y0
        lassign $::pins($cell,$port) x y
        list [expr {$x0 + $x}] [expr {$y0 + $y}]
    }
    # each run: its name in the top netlist, its two ends; length is Manhattan between them
    foreach {run a b} [list \
        r_g   [dict get $pts rfin_pad] [at lna g] \
        r_vg  [at bias vg] [dict get $pts rfin_pad] \
        r_s   [at lna s] [dict get $pts src_pad] \
        r_d1  [at lna d] [at capbank d] \
        r_d2  [at capbank d] [dict get $pts xfmr_p1] \
        r_ret [dict get $pts xfmr_p2] [at capbank vdd]] {
        set len [expr {abs([lindex $a 0] - [lindex $b 0]) + abs([lindex $a 1] - [lindex $b 1])}]
        puts [format "run %-5s %6.1f um" $run $len]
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
