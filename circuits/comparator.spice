* comparator: continuous-time preamplifier, StrongARM latch, buffered into a NOR SR latch.
* out = 1 when inp > inn at clk's rise, held until the next rise. clk high = evaluate, low = reset.
* inp = det (peak detector behind its RC filter), inn = held (1 pF floating hold). Neither may
* give or take switching charge: a StrongARM on det/held pulled ~0.1 pC at each decision and
* gave it back at reset; det's follower refills a dip at once but drains an excess only through
* its 20 uA sink, so the pair was rectified into a ~21 mV upward shift of det and of a tracking
* held. Here det and held see only the static gates of a differential pair (MP1, MP2); the
* StrongARM's kickback lands on the preamp's resistive outputs (40 kOhm, refilled in a few ns)
* and reaches det/held only through the pair's gate-drain overlap (~5 fF against 1 pF).
* Preamp input pair nfet_01v8_lvt: input common mode 0.87 V (ss_cold) to 1.45 V (ff_hot); a
* regular nfet has Vth ~0.67 V at ss -40 C, a pfet pair has no headroom at 1.45 V on 1.98 V.
* Offset: kit A_VT(nfet_01v8_lvt) = 5.456 mV um per device, sigma(dVth) = 5.456*sqrt(2/(W*L)).
.subckt comparator vdd vss inp inn clk out
* ---- bias: reference current from vdd, no bias pin in the port list ----------------------------
* Rref 250 um of high_po 0.35 (1 kOhm/um): ~250 kOhm, Iref = (vdd - Vgs) / Rref = 4.5 uA at tt;
* the same poly type as the loads, so the loads' drop I*RL follows (vdd - Vgs) and not the poly
* corner. 0.35 um wide: the narrowest, smallest area for 250 kOhm.
XRREF vdd nref vss sky130_fd_pr__res_high_po_0p35 l=250
* reference diode: 4/1, the tail's unit at 1/5 of its width; L = 1 matches the tail's length
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- preamp ------------------------------------------------------------------------------------
* tail: 5 x the reference, ~22 uA at tt (11 uA a side); 20/1 (4 fingers of 5 um) runs in weak
* to moderate inversion, so it stays saturated at ~0.15 V when the pair's sources sit at 0.35 V
* (input common mode 0.87 V, ss_cold)
XMT ts nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=26.3 ps=26.3
* input pair: W*L = 48 um2 gives sigma(dVth) 1.11 mV (3 sigma 3.3 mV, the rest of the 3.5-4.5 mV
* for the loads and the StrongARM divided by the preamp's gain); W/L = 12 at 11 uA keeps the pair
* near weak inversion (gm/Id ~ 25/V) for gain, and its Cgs partly bootstrapped by the common
* source: ~0.1 pF seen from each input. Separate instances, so each draws its own mismatch.
XMP1 pn inp ts vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=31.5 ps=31.5
XMP2 pp inn ts vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=31.5 ps=31.5
* loads: 82 um of high_po 0.69, ~40 kOhm: 0.44 V drop at 11 uA, a gain of ~10 (gm 0.26 mS), so the
* StrongARM's offset counts one tenth; 0.69 um wide for 57 um2 of matching area each. The outputs
* sit at vdd - 0.3..0.5 V, where the StrongARM's nfet pair has full overdrive. pp rises with inp.
XRL1 vdd pn vss sky130_fd_pr__res_high_po_0p69 l=82
XRL2 vdd pp vss sky130_fd_pr__res_high_po_0p69 l=82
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
