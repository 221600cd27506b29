* capbank: 4-bit binary MIM bank on the tank node d, with a fixed MIM share
* The rails vsw (0.9 vdd) and voff (0.5 vdd) come on with pd low. Bit k's gate gk sits at vsw
* when on, so gate to drain stays under vdd with the drain's RF; an off unit's drain is held at
* voff through 100 kohm, so it swings about voff and no DC current flows. Only b's own inverter
* sees vdd on a gate, and its output carries no RF; each pfet's n-well sits on its own rail, so an
* off gate's RF never adds to vdd. Powered down every rail and gate is at vss.
.subckt capbank vdd vss d b3 b2 b1 b0 pd
* fixed share of the tank, re-sized on the extracted core
XCfix d vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
* local decap: closes the tank's RF loop between vss and vdd inside the core
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=36
* rails: 20 uA at 1.8 V; each tap settles within 25 ns of pd's release
XMPD nt pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRa nt vsw vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRb vsw voff vss sky130_fd_pr__res_high_po_0p35 l=37.3
XRc voff vss vss sky130_fd_pr__res_high_po_0p35 l=47
* rail decaps: vsw gives bit 3's gate charge (about 0.25 pC) with a 0.25 V dip, gone in 40 ns
XCsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoff voff vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* bit k: 2^k units and 2^k copies of bit 0's switch, so the ratio holds with the edge term
* and over the process; switch 10 um at the knee of on-Q against off capacitance
* bit 0
XC0 d x0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XMS0 x0 g0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR0 x0 p0 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN0 p0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP0 p0 g0 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP0 n0 b0 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN0 g0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP0 g0 n0 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 1
XC1 d x1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XMS1 x1 g1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=2
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR1 x1 p1 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN1 p1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 p1 g1 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP1 n1 b1 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN1 g1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP1 g1 n1 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 2
XC2 d x2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XMS2 x2 g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=4
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR2 x2 p2 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN2 p2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 p2 g2 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2 n2 b2 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN2 g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP2 g2 n2 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 3
XC3 d x3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XMS3 x3 g3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=8
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR3 x3 p3 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN3 p3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 p3 g3 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP3 n3 b3 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN3 g3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP3 g3 n3 vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends capbank
