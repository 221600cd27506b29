* lna: inductively degenerated cascode
.subckt lna vdd vss g s d vcg
* M1: wide for Cgs (input match, Q_in ~1.4, short gate coil), L minimum for gm/C;
* junctions: nf/2 drain and nf/2+1 source strips of 0.29 x 5 um
XM1 n1 g s vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120
+ ad=87.0 as=88.5 pd=34.8 ps=45.4
* M2, cascode: 0.4 x M1 keeps Cdb + Cgd on the tank low and leaves M1 ~1.1 V of Vds
XM2 d gc n1 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.3 pd=13.9 ps=24.5
* cascode gate: 10 kohm to vcg (0.89 vdd, from bias), RF ground by Cgc (17 ns, far below the band)
XRgc vcg gc vss sky130_fd_pr__res_high_po_0p35 l=9.5
XCgc gc vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Rq, tank load: sets the swing at d and the gain (no DC current, d sits at vdd)
XRq d vdd vss sky130_fd_pr__res_high_po_1p41 l=5.5
.ends lna
