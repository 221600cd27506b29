* coils: lumped models of the off-chip gate coil, the source coil and the 1:2 transformer of
* bistack-lna. Not a cell: decks .include this file; the top netlist reattaches them to the core.
* All at f0 = 2.44 GHz (w0 = 15.33e9 rad/s); each loss is a series R = w0 L / Q.

* gate_coil a b: a = source side (50 ohm), b = rfin.
*   Cdc 6.8 pF, board C0G DC block in series with Lg (it also sits on M1's gate node for the bias
*   RC, C1: Rb 6.2 kohm x (6.8 pF + ~0.6 pF) = 46 ns <= 64 ns). Its -9.6 ohm reactance is taken up
*   by Lg. Lg resonates with the pad and its ESD diodes (the top), Cgs(M1) and the drawn gate's
*   wiring, and Lsrc at f0: tuned on the extracted core with the top's pad and Rg (Im(Zin) within
*   +-3 ohm of 0 at tt between 5.4 and 5.8 nH, lna_ac).
*   Lg 5.6 nH, Q 30: R = 15.33e9 x 5.6e-9 / 30 = 2.86 ohm
.subckt gate_coil a b
Cdc a n1 6.8p
Lg n1 n2 5.6n
RLg n2 b 2.86
.ends gate_coil

* src_coil a b: Lsrc, Q 6, a = M1's source, b = vss.
*   Loss as a parallel R = Q w0 L (same Q at f0 as a series R, but no DC drop: M1 carries
*   4.5 mA and a series 5 ohm would debias it by ~20 mV).
*   Lsrc 1.6 nH: Re(Zin) seen through the pad and DC block stays near 61 ohm from 1.6 to 2.0 nH
*   (lna_ac, tt), so the least degeneration that keeps it there: 0.9 dB more gain than 2.0 nH.
*   Rp = 6 x 15.33e9 x 1.6e-9 = 147 ohm
.subckt src_coil a b
Ls a b 1.6n
RLs a b 147
.ends src_coil

* xfmr p1 p2 s1 ct s2 sub: 1:2 stacked-spiral transformer (Zolfaghari, Chan, Razavi, section III).
*   Geometry, each of the three spirals: square, 3 turns, 160 um outer, 8 um lines, 2 um space
*   (inner 104 um, mean 132 um); metal area A = 4 x 3 x 132 x 8 = 12,672 um2.
*   L of each spiral from the modified Wheeler formula, 2.34 mu0 n^2 d_avg / (1 + 2.75 rho):
*   2.21 nH.
*   Stack: secondary winding 1 (s1-ct) on met5, secondary winding 2 (ct-s2) on met3, joined at
*   the inner end (ct); primary (p1-p2) on met4 between them, its turns offset from theirs so
*   only fringe fields couple it capacitively (neglected here).
*   Kit per-area capacitances, from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
*   (defaultoverlap / defaultareacap, aF/um2): met5-met3 19.63, met3-substrate 12.37,
*   met4-substrate 8.42.
*   Winding capacitance from model/spiral.py:
*     secondary: c_eq(("met5","met3"), {"met5-met3": 19.63, "met3-sub": 12.37}) = 7.574 aF/um2
*                x 12,672 um2 = 96.0 fF across s1-s2
*     primary:   c_eq(("met4",), {"met4-sub": 8.42}) = 2.807 aF/um2 x 12,672 um2 = 35.6 fF
*   Coupling k = 0.9 between each pair (stacked spirals of equal footprint); the open-circuit
*   ratio (M_p1 + M_p2)/Lp = 2k = 1.8.
*   Secondary self-resonance: f_self_resonance(2 x 2.21 nH x (1 + 0.9) = 8.40 nH, 7.574, 12,672)
*   = 5.60 GHz alone; with the 100 fF mixer loads (50 fF across s1-s2) 4.55 GHz by hand, 4.42 GHz
*   in benches/xfmr_ac.sp (the open primary's coupling included),
*   above 1.5 f0 = 3.66 GHz (C4). That deck, bench xfmr_srf, prints it.
*   Each winding Q 6 at f0: R = 15.33e9 x 2.21e-9 / 6 = 5.65 ohm.
.subckt xfmr p1 p2 s1 ct s2 sub
Lp p1 np 2.21n
RLp np p2 5.65
Ls1 s1 ns1 2.21n
RLs1 ns1 ct 5.65
Ls2 ct ns2 2.21n
RLs2 ns2 s2 5.65
Kps1 Lp Ls1 0.9
Kps2 Lp Ls2 0.9
Ks12 Ls1 Ls2 0.9
* winding capacitances (model/spiral.py, see above)
Cwp p1 sub 35.6f
Cws s1 s2 96.0f
.ends xfmr
