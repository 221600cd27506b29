* comparator: StrongARM latch, buffered into a NOR SR latch.
* out = 1 when inp > inn at clk's rise, held until the next rise. clk high = evaluate, low = reset.
* Input pair nfet_01v8_lvt: the inputs' common mode spans 0.7 V (ss_cold) to 1.45 V (ff_hot); a
* regular nfet has Vth 0.67 V at ss -40 C and a pfet pair starves at 0.53 V of headroom (ff_hot).
* Offset: kit A_VT(nfet_01v8_lvt) = 5.456 mV um per device, so sigma(dVth) = 5.456*sqrt(2/(W*L)).
.subckt comparator vdd vss inp inn clk out
* input pair: W*L = 40 um2 gives sigma 1.22 mV (3 sigma 3.7 mV, the rest of 4.5 mV for the latch);
* W/L = 10 for current at 0.7 V common mode, ss_cold (a 4/1 lvt device carries 8.7 uA at Vgs
* 0.65 V there, a regular one 1.0 uA). Separate instances, so each draws its own mismatch.
XM1 ap gp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=26.3 ps=26.3
XM2 an gn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=26.3 ps=26.3
* Kickback isolation (O1). At clk's rise the pair's channel takes ~0.1 pC from its gates, a
* 0.1 V common-mode dip on 1 pF. inp is refilled through det's 2 kOhm in ~2 ns, held is not, so
* a bare pair sees that refill as a differential input during its ~1 ns decision. Each gate
* draws the dip from its own 1 pF through 5 kOhm (5 ns): the outside nodes move little during
* the decision, and both sides are the same circuit.
XR1 inp gp vss sky130_fd_pr__res_high_po_0p35 l=4.5
XR2 inn gn vss sky130_fd_pr__res_high_po_0p35 l=4.5
* 22.4 x 22.4 um = 1.0 pF each, >> the pair's ~0.2 pF Cgs; top plate on the gate, bottom on vss
XC1 gp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2 gn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* tail switch: wide and short so the pair keeps its overdrive at the low common mode
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
* tail precharge to vdd in reset: the pair is then off and the tail returns to the same level
* every cycle within a few ns, so no charge is left on the floating held node by the next
* decision (a floating tail creeps up by subthreshold current and leaves ~10 mV on held)
XM23 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled nfets: W*L = 8 um2, sigma(dVth) 1.7 mV before the pair's gain divides it; at
* 4/0.5 the latch's share of the offset was ~1.5 mV of a measured 1.9 mV sigma (8 seeds)
XM3 op on ap vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
XM4 on op an vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
* cross-coupled pfets: they turn on last, so their mismatch (2.9 mV at 8 um2) is divided by the
* largest gain
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
* reset switches on all four internal nodes, so no decision is remembered; minimum size: they
* have the 60 ns reset phase to charge some 50 fF
XM7 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 ap clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 an clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffers: each StrongARM output drives one inverter, whose load does not depend on the latch
* state (a NAND latch on op/on loads them by its state and gave ~6 mV of hysteresis)
XM11 sp op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sp op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 sn on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sn on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* SR latch of two NORs: sp high (inp > inn) sets q, sn high resets it, both low (reset) hold.
* Series pfets at twice the nfet width; minimum otherwise, nothing here sets the offset.
XM15 x1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 q qb x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 q sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 x2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 qb q x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverter from qb (out = q, a full 0/vdd level), and an equal dummy inverter on q
XM24 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
