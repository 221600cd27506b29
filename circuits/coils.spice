* coils: lumped gate coil, source coil and 1:2 transformer; decks .include this file
* Losses at f0 = 2.44 GHz: a series R = w0 L / Q, the source coil's a parallel R = Q w0 L.

* gate_coil: DC block and Lg, tuned on the extracted core with the top's pad and Rg
.subckt gate_coil a b
Cdc a n1 6.8p
Lg n1 n2 5.6n
RLg n2 b 2.86
.ends gate_coil

* src_coil: the least degeneration that keeps Re(Zin) near 61 ohm; its loss in parallel, as
* a series R would debias M1
.subckt src_coil a b
Ls a b 1.6n
RLs a b 147
.ends src_coil

* xfmr: 1:2 stacked-spiral transformer (Zolfaghari, Chan, Razavi, section III)
* Three square spirals of 3 turns, 160 um outer, 8 um lines: metal area 12,672 um2 each.
* Secondary s1-ct on met5 and ct-s2 on met3, primary p1-p2 on met4 between them.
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
* winding capacitances (model/spiral.py)
Cwp p1 sub 35.6f
Cws s1 s2 96.0f
.ends xfmr
