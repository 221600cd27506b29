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
    set fix 21                        ;# XCfix w = l (um): re-sized after extraction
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
        cb_r $l 0 $y1 2 $y2; label $p c $l; port make $n; incr n
    }
    foreach k {3 2 1 0} {
        cb_r metal2 $XE-0.5 204.6+$k $XE 205.0+$k; label b$k c metal2; port make $n; incr n
    }
}
