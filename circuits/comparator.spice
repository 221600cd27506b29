* comparator: continuous-time preamplifier, StrongARM latch, buffered into a NOR SR latch.
* out = 1 when inp > inn at clk's rise, held until the next rise. clk high = evaluate, low = reset.
* inp = det (peak detector behind its RC filter), inn = held (1 pF floating hold). Neither may
* give or take switching charge: a StrongARM on det/held pulled ~0.1 pC at each decision and
* gave it back at reset; det's follower refills a dip at once but drains an excess only through
* its 20 uA sink, so the pair was rectified into a ~21 mV upward shift of det and of a tracking
* held. Here det and held see only the static gates of a differential pair (MP1, MP2); the
* StrongARM's kickback lands on the preamp's resistive outputs (80 kOhm, refilled in a few ns)
* and reaches det/held only through the pair's gate capacitance: a ~3 mV common-mode excursion
* that returns, with a net pump on det of -0.05 mV over 10 strobes (cmp_kick, tt).
* Preamp input pair nfet_01v8_lvt: input common mode 0.87 V (ss_cold) to 1.45 V (ff_hot); a
* regular nfet has Vth ~0.67 V at ss -40 C, a pfet pair has no headroom at 1.45 V on 1.98 V.
* Offset: kit A_VT(nfet_01v8_lvt) = 5.456 mV um per device, sigma(dVth) = 5.456*sqrt(2/(W*L)).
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
* not the poly corner. 0.35 um wide: the narrowest, smallest area for 250 kOhm.
XRREF nsup nref vss sky130_fd_pr__res_high_po_0p35 l=250
* reference diode: 4/1, at 1/2.5 of the tail's width; L = 1 matches the tail's length
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- preamp ------------------------------------------------------------------------------------
* tail: 2.5 x the reference, ~11.6 uA at tt (5.8 uA a side); 10/1 (2 fingers of 5 um) runs in weak
* to moderate inversion, so it stays saturated at ~0.15 V when the pair's sources sit at 0.3 V
* (input common mode 0.87 V, ss_cold). Low current: in weak inversion the gain is the loads' drop
* over n*UT, whatever the current, and the pair's Cgs is set by W*L, not by the current.
XMT ts nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* input pair: W*L = 40 um2 gives sigma(dVth) 1.22 mV (3 sigma 3.66 mV, the rest of the 4.5 mV for
* the loads and the StrongARM divided by the preamp's gain). The input capacitance is set by W*L
* (~3.5 fF/um2 seen from one input with the other held, gate-bulk plus half of Cgs plus Cgd with
* its Miller gain): 0.14 pF (cin_ff in cmp_trip), under the 0.2 pF that the hold's margin
* step tolerates; 24/2 gave
* 1.11 mV but 0.17 pF, and a shorter, wider device only adds Miller (48/1: 0.20 pF). Measured
* over 8 seeds at tt, 1.0 V: sigma 1.43 mV, 3 sigma 4.3 mV (loads at 0.69 x 165 um: 1.39 mV, so
* the pair dominates; 3.5 mV would need W*L ~ 60 um2 and ~0.21 pF). L = 2 for
* matching and low Cgd; W/L = 10 at 5.8 uA keeps the pair near weak inversion (gm/Id ~ 20/V).
* Separate instances, so each draws its own mismatch.
XMP1 pn inp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
XMP2 pp inn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
* loads: 80 um of high_po 0.35, ~80 kOhm: 0.46 V drop at 5.8 uA, a gain of ~8.6 differential
* (gm 0.115 mS a side), so the StrongARM's offset counts about one ninth. The outputs sit at
* vdd - 0.35..0.55 V, where the StrongARM's nfet pair has full overdrive; 80 kOhm times ~30 fF
* (StrongARM gate, Cgd, wire) is 2.4 ns, so a kick on pp/pn is gone long before the next
* decision. pp rises with inp.
XRL1 vdd pn vss sky130_fd_pr__res_high_po_0p35 l=80
XRL2 vdd pp vss sky130_fd_pr__res_high_po_0p35 l=80
* ---- StrongARM ---------------------------------------------------------------------------------
* tail switch: wide and short, the pair's current comes on at once at clk's rise
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* input pair on the preamp's outputs (vdd - 0.4 V): regular nfet 4/0.5, small so that the charge
* it kicks back onto pp/pn is small; its offset (~3 mV sigma) is divided by the preamp's gain.
XM1 ap pp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 an pn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled nfets and pfets: 2/0.5, their offset is divided by the pair's and the preamp's gain
XM3 op on ap vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 on op an vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches on all four internal nodes, so no decision is remembered; minimum size: they
* have the 60 ns reset phase to charge some 20 fF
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
