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
    dev XRq res_high_po_1p41 10.0 36.0 1.27 4.215 l 3.14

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
    pb metal1 9.6 39.0 10.4 46.4;        # Rq's upper end up to vdd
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
    }
    select clear
}
