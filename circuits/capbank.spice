* capbank: 4-bit binary MIM bank on the tank node d, with a fixed MIM share.
* Ports: vdd vss d b3 b2 b1 b0   (b = 1 adds capacitance: code 15 = most C = lowest f)
* Each unit: MIM top plate on d, bottom plate on node xk, nfet switch xk -> vss with gate bk.
* xk is held at the inverse of bk through 100 kohm poly, from an inverter inside the bank:
* on  (bk = 1): switch on, xk at 0 by both the switch and the resistor;
* off (bk = 0): switch off, xk at vdd, so its drain junction is reverse-biased by vdd (smallest
* off capacitance). No DC current flows in either state. Power-down holds b = 1111 (all drains
* at vss, no off-leakage).
* Sizes:
*   LSB MIM 4 x 4 um = 34.4 fF (2 fF/um2 on (w+0.15)(l+0.15)); bit k = 2^k parallel units (m),
*   so perimeter scales with area and the binary ratio holds with the edge term.
*   Switch per unit 10 um (2 x 5 um), L 0.15: Ron ~ 50 ohm gives an on-unit Q of ~18 at 2.44 GHz
*   (1/(w Ron Cu)); its off capacitance ~8 fF (drain junction at vdd + Cgd) leaves ~80% of the
*   unit switched. A wider switch raises Q but eats the switched share; this is the knee.
*   Pull resistor 100 kohm poly: >> 1/(w C_off) (~8 kohm), so the off unit keeps a Q ~10 and the
*   whole off bank loads the tank by > 10 kohm; settles xk in 100k x 45 fF = 4.5 ns.
*   Fixed MIM 18.3 x 18.3 um = 0.68 pF, sized on the extracted core (which adds ~0.2 pF on d):
*   best code 7 at tt, 3 at ss_cold and ss_hot, 12 at ff_hot (lna_ac); the window is 2 to 13.
*   Bit k's switch is 2^k copies of bit 0's (m), drawn so, so the ratio holds over the process.
*   Decap vdd-vss, 6 x 6 MIMs of 25 x 25 um (about 46 pF): the tank's RF current returns from
*   vss (bank, fixed MIM, loads) to vdd (the primary) through it, not through the supply pins;
*   at 1.4 ohm in series with the tank's ~1.7 pF it lowers that share by 3.6% (f up 1.8%).
*   LSB step ~28 fF of ~1.9 pF: the gain peak moves 21 MHz from code 7 to 8 (0.86% of f0, limit
*   1%); span 15 LSB ~0.41 pF, +-17% of the tank's ~1.2 pF MIM share at mid-code (needs +-15%,
*   C2); figures of the schematic before extraction.
.subckt capbank vdd vss d b3 b2 b1 b0
* fixed share of the tank, always on d (to vss, the tank's AC ground side)
XCfix d vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
* local decap: closes the tank's RF loop between vss and vdd inside the core
XCdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=36
* bit 0: 1 unit, 1 switch
XC0 d x0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XMS0 x0 b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR0 x0 nb0 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 1: 2 units, 2 switches
XC1 d x1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XMS1 x1 b1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=2
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR1 x1 nb1 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 2: 4 units, 4 switches
XC2 d x2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XMS2 x2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=4
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR2 x2 nb2 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 3: 8 units, 8 switches
XC3 d x3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XMS3 x3 b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=8
+ ad={2/2*0.29*5} as={(2/2+1)*0.29*5} pd={2/2*2*(5+0.29)} ps={(2/2+1)*2*(5+0.29)}
XR3 x3 nb3 vss sky130_fd_pr__res_high_po_0p35 l=100
XMN3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends capbank
