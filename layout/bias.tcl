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
    dev XRb 1.5 13.585 res_high_po_0p35 l 6.6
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
        incr n
    }
  }
}
