* comparator: continuous-time preamplifier, StrongARM latch, buffered into a NOR SR latch
* det's follower rectifies switching charge (it refills a dip at once but drains an excess only
* through its 20 uA sink), so det and held see only the static gates of a differential pair;
* the StrongARM's kickback lands on the preamp's resistive outputs.
.subckt comparator vdd vss inp inn clk pd out
* ---- bias: reference current from vdd, off while pd is high ---------------------------------
* The preamp and its reference run from pd's release, so their turn-on charge has settled on det
* and held during the controller's WAIT, before the first decision; powered down they draw nothing.
* reference switch 2/0.15 in series with Rref (its ~1 kOhm on-resistance is nothing against
* 250 kOhm), and a pull-down that holds the mirror's gate at vss while powered down (tail off)
XMEN nsup pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Rref 250 um of high_po 0.35 (1 kOhm/um): ~250 kOhm, Iref = (vdd - Vgs) / Rref = 4.5 uA at tt;
* the same poly type and width as the loads, so the loads' drop I*RL follows (vdd - Vgs) and
* not the poly corner.
XRREF nsup nref vss sky130_fd_pr__res_high_po_0p35 l=250
* reference diode, L as the tail's
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- preamp ------------------------------------------------------------------------------------
* tail: 2.5 x the reference, saturated down to the lowest input common mode
XMT ts nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* input pair: lvt for the input common mode 0.87 to 1.45 V; W*L for offset against input
* capacitance, L for matching and low Cgd. Separate instances, so each draws its own mismatch.
XMP1 pn inp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
XMP2 pp inn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
* loads ~80 kOhm: gain ~8.6 against the StrongARM's offset; a kick on pp/pn gone in a few ns.
* pp rises with inp.
XRL1 vdd pn vss sky130_fd_pr__res_high_po_0p35 l=80
XRL2 vdd pp vss sky130_fd_pr__res_high_po_0p35 l=80
* ---- StrongARM ---------------------------------------------------------------------------------
* tail switch: wide and short, the pair's current comes on at once at clk's rise
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* input pair: small, for little kickback; its offset divided by the preamp's gain
XM1 ap pp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 an pn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled pairs: offset divided by both gains
XM3 op on ap vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 on op an vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches on all four internal nodes, so no decision is remembered
XM7 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 ap clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 an clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffers: one inverter on each output, a load independent of the latch's state (a NAND latch
* on op/on gave ~6 mV of hysteresis)
XM11 sp op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sp op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 sn on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sn on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR SR latch: sp sets q, sn resets it, both low hold; series pfets twice the nfet width
XM15 x1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 q qb x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 q sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 x2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 qb q x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverter from qb (out = q), and an equal dummy on q
XM24 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
