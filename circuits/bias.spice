* bias: current-mirror bias of bistack-lna, with power-down.
* Ports: vdd vss iref pd vg vbn
*   iref  bench reference current INTO this pin (from a source fed by vdd): 102 uA
*   pd    0/vdd logic, high = off: shunts iref, pulls vg and vbn to vss
*   vg    far end of the gate-bias resistor Rb; ties to rfin (M1's gate node through Rg).
*         Rb is drawn here, with the core.
*   vbn   gate of a diode nfet W=2 L=1 carrying 10 uA: a sink of the same W/L mirrors 10 uA
* Current: 102 uA (iref) + ~10 uA (nfet to pfet) + ~10 uA (vbn) = ~0.12 mA of the 0.2 mA budget.
* C1: Rb = 6.2 kohm; on M1's gate node hang the board DC block 6.8 pF (in series with the gate
* coil, see coils.spice gate_coil), M1's Cgg and its drawn wiring ~0.55 pF, the pad and ESD
* ~0.07 pF: 6.2 kohm x 7.4 pF = 46 ns at tt, 52 ns with the poly high (ss), <= WAIT/5 = 64 ns.
* 7.5 kohm gave 65 ns at ss_hot on the extracted core and a 0.98% error at the end of WAIT.
.subckt bias vdd vss iref pd vg vbn
* MB1, reference diode for M1: 3 fingers x 5 um, L 0.15: M1's finger, 600/15 = 40:1;
* 102 uA x 40 x (M1's higher Vds, ~1.1 V against ~0.55 V here) gives 4.5 mA in M1 at tt
XMB1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.18 as=2.18 pd=1.16 ps=11.74
* decoupling of the mirror node: 20 x 20 um MIM = 0.85 pF shorts the diode's and mirror's noise
* at RF before Rb (1/gm ~ 1 kohm: 1 ns settling)
XCnb iref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Rb, 6.2 kohm poly: large against the gate node's ~200 ohm for < 0.2 dB of noise, and small
* enough for C1 (46 ns); l from 325 ohm/sq body + ~680 ohm heads at w = 0.35
XRb iref vg vss sky130_fd_pr__res_high_po_0p35 l=5.2
* MN2, W 2.8 um against MB1's 15 um: 10 uA into the pfet diode (narrow-width Vth makes it more than 1/10; set by run)
XMN2 np iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1
+ ad=0.81 as=0.81 pd=6.18 ps=6.18
* MP1/MP2, pfet 1:1 mirror W=2 L=1: long for matching and low Vds sensitivity at 10 uA
XMP1 np np vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vbn np vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* MV, the vbn diode W=2 L=1 at 10 uA: the contract with the detector's sink
XMV vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down switches, minimum-ish: only DC to hold, W=1 L=0.15
* MS1 shunts iref (and pulls the mirror node, so vg through Rb, to vss)
XMS1 iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS2 pulls vbn to vss
XMS2 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS3 pulls the pfet mirror gate to vdd, so MP2 is off and no current flows into vbn's switch
XMS3 np pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pd inverter, minimum devices (static current zero)
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias
