* bias: current mirror for M1's gate and the vbn sinks, with power-down
.subckt bias vdd vss iref pd vg vbn vcg vdb
* MB1: three of M1's fingers, 40:1
XMB1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.18 as=2.18 pd=1.16 ps=11.74
* mirror node decap: shorts the diode's and mirror's noise at RF before Rb
XCnb iref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Rb 6.2 kohm: large against the gate node for noise, small for the gate's RC within WAIT
XRb iref vg vss sky130_fd_pr__res_high_po_0p35 l=5.2
* MN2: 10 uA into the pfet diode; W set by run (narrow-width Vth makes it more than 1/10)
XMN2 np iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1
+ ad=0.81 as=0.81 pd=6.18 ps=6.18
* pfet 1:1 mirror, long for matching and low Vds sensitivity
XMP1 np np vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vbn np vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbn diode: the same 2/1 as the detector's and the hold's sink units
XMV vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down switches: DC only
* MS1 shunts iref (vg follows through Rb)
XMS1 iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS2 pulls vbn to vss
XMS2 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS3 turns the pfet mirror off, so no current flows into MS2
XMS3 np pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd inverter
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* one divider, off in power-down (both taps at vss): vcg = 0.89 vdd for M2's gate, 0.2 V below
* vdd so that its gate to body stays under 1.98 V with d's swing, and vdb = 0.80 vdd for the
* detector follower's gate (det inside the comparator's window from -35 to -10 dBm at every
* corner); 60 uA, so that M2's gate and det's bias settle within WAIT
XMSC nc pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC1 nc vcg vss sky130_fd_pr__res_high_po_0p35 l=1.66
XRC2 vcg vdb vss sky130_fd_pr__res_high_po_0p35 l=1.44
XRC3 vdb vss vss sky130_fd_pr__res_high_po_0p35 l=24.4
* decap: the follower's gate bias returns d's swing to vdb through 20 kohm
XCC vdb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
