* capbank: 4-bit binary MIM bank on the tank node d, with a fixed MIM share
* Each unit's bottom plate xk is held at the inverse of bk through 100 kohm from an inverter,
* so an off switch's drain sits at vdd (least off capacitance) and no DC current flows.
.subckt capbank vdd vss d b3 b2 b1 b0
* fixed share of the tank, re-sized on the extracted core
XCfix d vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
* local decap: closes the tank's RF loop between vss and vdd inside the core
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=36
* bit k: 2^k units and 2^k copies of bit 0's switch, so the ratio holds with the edge term
* and over the process; switch 10 um at the knee of on-Q against off capacitance
* bit 0
XC0 d x0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XMS0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR0 x0 nb0 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 1
XC1 d x1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XMS1 x1 b1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=2
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR1 x1 nb1 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 2
XC2 d x2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XMS2 x2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=4
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR2 x2 nb2 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 3
XC3 d x3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XMS3 x3 b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=8
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR3 x3 nb3 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends capbank
