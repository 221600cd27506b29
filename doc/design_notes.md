# Sizes and budgets

Where the netlists' sizes come from: one section per block, each figure with its source (the
kit's files, a hand estimate, or the bench that printed it). f0 = 2.44 GHz, w0 = 15.33e9 rad/s.
"tt", "ss_hot" and the like are the corners.

## lna (circuits/lna.spice)

M1 is 120 fingers of 5 um at L 0.15 um (W 600 um), at 4.5 mA (7.5 uA/um). The wide device
lowers the effective fT (Cgg ~0.42 pF, gm ~70 mS at tt) so that the gain (fT/f0) Rp n / Rs lands
near 27 dB; it keeps Q_in = 1 / (2 w0 Rs (Cgs + Cpad)) ~1.4, which sets the gate swing for P1dB;
and it shortens the gate coil (5.6 nH, whose loss is under 0.3 dB of NF). L is the minimum for
gm/C.

M2, the cascode, is 48 fingers of 5 um (W 240 um), 0.4 x M1: it keeps Cdb + Cgd on the tank low
while its Vgs (~0.65 V) leaves M1 ~1.1 V of Vds, and it isolates the tank from M1's Cgd.

| element | size | figure |
|---|---|---|
| Rgc | 10 kohm of poly, from vcg | with Cgc, 10 kohm x 1.7 pF = 17 ns, far below the band; no DC current. vcg = 0.89 vdd (bias), 0.2 V under vdd, so M2's gate to body stays under 1.98 V with d's swing coupled through Cgd (61 fF into Cgc's 38 ohm: ~7 mV at -25 dBm), and M2's drain-source is d's crest less n1 = vcg - Vgs2; vcg is at vss while powered down, so M2 is off. At 0.80 vdd M1 carried 8 % less current and the gain read 0.2 dB lower (lna_ac, schematic, tt) |
| Cgc | MIM 29 x 29 um = 1.7 pF | 38 ohm at 2.44 GHz, well under the gate's own impedance |
| Rq | 1.41 um poly, 1.6 kohm, d to vdd | d swings ~0.21 V at -25 dBm at tt (budget 0.15-0.3 V over corners), gain near 27 dB; its noise ~2% of the source's at the output (.noise: ~0.1 dB); +14% at the res-high (slow) corners partly offsets the slow gm |

Junction geometry: nf even, nf/2 shared drain strips and nf/2 + 1 source strips of 0.29 x 5 um;
the perimeters count the strip ends (2 x 0.29 um) and the two outer source edges. For M1,
ad = 60 x 0.29 x 5 = 87.0 and as = 61 x 0.29 x 5 = 88.45 um2 (88.5 in the netlist).

Gate resistance. The kit's nfet has rgatemod = 0 and a C-only extraction keeps each gate one
node, so the top (circuits/bistack_lna.spice) carries Rg. The kit's generator contacts each 0.15
um finger at one end, alternating, so each finger is a distributed line fed from one end:

    Rg = R_sheet W_finger / L / 3 / fingers + R_contact / fingers
       = 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120 = 5.73 ohm

R_sheet 48.2 ohm/sq and R_contact 152 ohm are from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
("resist (allpolynonres)/active 48200", "contact pc,xpc 152000", in milliohms). tests/test_rg.py
reads the fingers and their contacts from the built layout and recomputes it.

Gate feed in the layout (layout/core.tcl): each row of gate pads is tied by a 2 um metal1 bar,
doubled in metal4 through 10 via stacks (every 5.76 um, in the gaps between the crossing
strips): ~0.3 ohm of feed from the left end, against 0.6 ohm for metal1 alone and the fingers'
own 4.5 ohm. A stack at every gap would add ~40 fF to g for 0.15 ohm.

## capbank (circuits/capbank.spice)

Each unit is a MIM from d to xk and an nfet switch from xk to vss with gate gk; xk is held at
pk through 100 kohm of poly. Per bit three inverters: bk -> nk and nk -> gk on the rail vsw
(0.9 vdd), gk -> pk on the rail voff (0.5 vdd). On (bk = 1), gk = vsw and pk = 0; off (bk = 0),
gk = 0 and xk sits at voff. No DC current flows in either state. b = 1 adds capacitance: code
15 is the most C and the lowest f. The rails come from a divider that pd turns off: powered down
(b = 1111) every rail, gate and drain is at vss.

Why the rails (device voltages, every corner at the -25 dBm tone). The off unit's drain takes
about 0.8 of d's swing A through the unit MIM (Cu against the off switch's ~10 fF): held at vdd,
as before, its drain-to-gate read vdd + 0.8 A, 2.02 V at ff_hot already at -35 dBm. Held at
voff = 0.5 vdd it reads voff + 0.8 A, under 1.98 V up to A = 1.2 V at ff_hot, and its drain stays
above -0.3 V (no junction forward bias) up to A = 1.2 V at ss. An on switch's drain swings by
w Cu Ron A, about 0.02 A, below vss, so a gate at vdd would read vdd + 0.02 A: 1.984 V at ff_hot,
-25 dBm; at vsw it reads 0.9 vdd + 0.02 A. An off gate takes about 30 mV of RF at -25 dBm
through the switch's Cgd, so no device on gk has vdd on its other terminal: nk is on vsw (bk's
inverter's pfet on vsw), pk's inverter takes gk, and each pfet's n-well sits on its own rail.
Only bk's own inverter has vdd on a gate (bk = 1), and its output nk carries 0.1 mV of RF at
-25 dBm.

| element | size | figure |
|---|---|---|
| unit (LSB) MIM | 4 x 4 um | 34.4 fF (2 fF/um2 on (w + 0.15)(l + 0.15)); bit k is 2^k parallel units (m), so the perimeter scales with the area and the binary ratio holds with the edge term |
| switch, per unit | 10 um (2 x 5 um), L 0.15 | Ron ~50 ohm: on-unit Q ~18 at 2.44 GHz (1 / (w Ron Cu)); off capacitance ~8 fF (drain junction at vdd + Cgd) leaves ~80% of the unit switched. A wider switch raises Q but eats the switched share: this is the knee. Bit k's switch is 2^k copies of bit 0's (m), drawn so, so the ratio holds over the process |
| pull resistor | 100 kohm of poly | >> 1 / (w C_off) (~8 kohm): an off unit keeps a Q ~10 and the whole off bank loads the tank by > 10 kohm; settles xk in 100 k x 45 fF = 4.5 ns |
| inverters | nfet 0.42, pfet 0.84 um; bk's nfet 2 um | bit 3's gate (eight 10 um switches, ~150 fF) in under 1 ns; no static current; bk's wider nfet holds nk to under a quarter of the RF it took at 0.42 um |
| rail divider | pfet 4/0.15 (pd), 9 + 36 + 45 kohm (high_po 0.35, l 8.2, 37.3, 47) | 20 uA at 1.8 V; vsw = 0.9 vdd, voff = 0.5 vdd; resistors of one width, so the ratios hold over the poly corner |
| XCsw, XCoff | MIM 22 x 22 (1 pF), 15 x 15 (0.47 pF) | vsw gives bit 3's gate charge (~0.25 pC): a 0.25 V dip gone in 8 kohm x 1 pF = 8 ns x 5, before the decision 30 ns after b changes; an on switch's Ron moves by a few % meanwhile, and the bank's share of the tank's loss is ~1/50 |
| XCfix | 17.6 x 17.6 um = 0.63 pF | sized on the extracted core (which adds ~0.2 pF on d): best code 7 at tt, 3 at ss_cold and ss_hot, 12 at ff_hot (cal, after the rails and the detector's tap; 18.3 um gave 5, 1, 1 and 10); the window is 2 to 13 |
| XCdec | 6 x 6 MIMs of 25 x 25 um, about 46 pF | the tank's RF current returns from vss (bank, fixed MIM, loads) to vdd (the primary) through it, not through the supply pins; at 1.4 ohm in series with the tank's ~1.7 pF it lowers that share by 3.6% (f up 1.8%) |

Step and span, figures of the schematic before extraction: the LSB is ~28 fF of ~1.9 pF, so the
gain peak moves 21 MHz from code 7 to 8 (0.86% of f0, limit 1%); the span of 15 LSB is
~0.41 pF, +-17% of the tank's ~1.2 pF MIM share at mid-code (+-15% is needed).

## bias (circuits/bias.spice)

| element | size | figure |
|---|---|---|
| MB1 | 3 fingers x 5 um, L 0.15 | M1's own finger: 600 / 15 = 40:1; 102 uA x 40 x (M1's higher Vds, ~1.1 V against ~0.55 V here) gives 4.5 mA in M1 at tt |
| XCnb | MIM 20 x 20 um = 0.85 pF | shorts the diode's and the mirror's noise at RF before Rb; 1/gm ~1 kohm: 1 ns settling |
| Rb | 6.2 kohm, high_po 0.35, l 5.2 | large against the gate node's ~200 ohm for < 0.2 dB of noise; l from 325 ohm/sq body + ~680 ohm heads at w = 0.35 |
| MN2 | W 2.8 um against MB1's 15 um | 10 uA into the pfet diode; narrow-width Vth makes it more than 1/10, so W was set by run |
| MP1, MP2 | pfet 1:1, W 2 L 1 | long for matching and low Vds sensitivity at 10 uA |
| MV | W 2 L 1 at 10 uA | the vbn diode: a sink of the same W/L (the detector's, the hold's) mirrors 10 uA |
| MS1-MS3 | W 1 L 0.15 | only DC to hold |
| MI1, MI2 | minimum | static current zero |

| vcg, vdb divider | pfet 4/0.15 (pd), 2.9 + 2.7 + 24 kohm (high_po 0.35, l 1.66, 1.44 and 24.4) | vcg = 0.89 vdd for M2's gate, vdb = 0.80 vdd for the detector's gate bias; 60 uA, so that vdb (Thevenin 4.8 kohm, with Cgc behind Rgc on the tap above it and the detector's 0.6 pF behind 20 kohm) settles det's bias within WAIT; off, both taps at vss, while powered down |
| XCC | MIM 10 x 10 um, 0.2 pF | the detector's gate bias returns 0.8 A / 20 kohm of RF (40 uA at -10 dBm) to vdb: 330 ohm |

Current: 102 uA (iref) + ~10 uA (nfet to pfet) + ~10 uA (vbn) + 60 uA (vcg, vdb) = ~0.18 mA of the
0.2 mA budget; the bank's rails add 20 uA.

vdb's ratio is set by det's window (peakdet, below): 0.80 vdd is the one ratio that keeps det
inside the preamplifier's window at -35 dBm at ss_cold and under the follower's drain at -10 dBm
at every corner. M2's gate sits higher, at 0.89 vdd, which keeps M1's drain headroom and lowers
M2's drain-source at large swing.

## peakdet (circuits/peakdet.spice)

in sits at vdd DC and swings 0.07 V (-35 dBm) to 1.25 V (-10 dBm) at 2.44 GHz. The follower's
gate takes 0.8 of it through Cc and sits at vdb (0.80 vdd) DC; its body sits on its source in
an isolated p-well, so gate to body is its own Vgs and no terminal pair sees vdd plus the swing.
Two sink units draw 20 uA from vdd, inside the 0.05 mA detector budget. Power-down pulls vbn and
vdb to vss: the sink and the follower are off, and the clamp pulls pk down to a threshold.

| element | size | figure |
|---|---|---|
| follower MF | 20 / 0.15 (4 fingers of 5 um) | keeps the crest current (about 5 x the 20 uA mean) in weak inversion, where det moves most per dB of swing; minimum L for speed at 2.44 GHz; body on pk (a p-well in a deep n-well on vdd when drawn), which lifts det by 0.1 V over a body on vss at the same gate bias |
| Cc, Csh | MIM 15.5 x 15.5 (0.5 pF), 6.2 x 6.2 (0.085 pF) | tap Cc / (Cc + Csh + ~40 fF of gate) = 0.8: the least that keeps det's slope at -35 dBm (AZ4), and the most that keeps det under the follower's drain at -10 dBm; a MIM ratio, so it holds over the cap corner. Cc's bottom plate on in. Cc in series with the rest loads the tank by ~0.1 pF |
| RG | 20 kohm (high_po 0.35, l 20.1) | gate bias from vdb: 20 kohm x 0.6 pF = 12 ns, so det's bias follows a change of the follower's duty at once (50 kohm left a 30 mV tail of 60 ns after det settled); 20 kohm / 0.8^2 across the tank's ~180 ohm costs 0.05 dB |
| clamp MCL | pfet 2/0.15, source pk, gate vdb, drain vss | powered down (vdb at vss) it pulls pk to about |Vtp|, so after the release det settles from below, where the follower charges it at once; running, vdb stands above pk and it is off |
| sink | two 2/1 units of the bias diode's geometry, 20 uA | slews pk + C1 + Cf + Chold (4.7 pF) down at 4.3 mV/ns from the power-down level, so det settles well within WAIT (320 ns); L = 1 for mirror accuracy and output resistance |
| CPK | 2 pF MIM, 31.5 x 31.5 um | sawtooth I / (C f) = 20 u / (2 p x 2.44 G) = 4.1 mV p-p, and the crest's Cgs feedthrough under 3 mV: both kept out of the filter's reach |
| pole 1 | 0.5 kohm (high_po 1.41, l 0.96) with 0.7 pF (18.6 x 18.6 um) | tau 0.35 ns, x5.4 at 2.44 GHz; small so that it adds little to the hold's settling (R1 (C1 + Cf + Chold)) |
| pole 2 | 1 kohm (high_po 0.69, l 1.0) with Cf = 1 pF (22.2 x 22.2 um, equal to trackhold's Chold) | tau 1 ns, x15 at 2.44 GHz: the 4 mV sawtooth leaves 0.02-0.06 mV p-p at out (pd_step) |
| Cw_out | 3 fF | estimated wire load, equal to held's |

With the hold on, the Elmore delay R1 (C1 + Cf + Ch) + R2 (Cf + Ch) = 3.4 ns sets a code win's
settling. The comparator sees at det Cf (1 pF) behind 1.5 kohm.

det's window (E1). Over the search's tone range, -35 to -10 dBm, det must stay where the
comparator's preamplifier and the hold's switch work and under the follower's drain. The
preamplifier's pair (lvt, 20/2) with its tail needs det above about 0.6 V at ss_cold; the
follower needs some 0.1 V of drain-source at the crest. det spans about 0.8 of d's swing's
change, 0.67-0.85 V, against a window of about 0.9 V at 1.62 V: the tap of 0.8 and vdb = 0.80 vdd
are the one pair that fits at every corner. det and the follower from `make b1-run` (extracted
core, best code, 2026-12-26), the trip from cmp_trip in run E (doc/design_review.rst):

| corner | det at -35 dBm | det at -10 dBm | follower's least drain-source | comparator's trip at 0.6 V, vdd - 0.2 V (cmp_trip) |
|---|---|---|---|---|
| tt | 0.844 V | 1.616 V | 0.176 V | +0.065 / +0.058 mV |
| ss_cold | 0.624 V | 1.470 V | 0.142 V | -0.068 / +0.098 mV |
| ss_hot | 0.692 V | 1.451 V | 0.162 V | +0.072 / -0.022 mV |
| ff_hot | 1.071 V | 1.743 V | 0.228 V | +0.043 / +0.097 mV |

The hold tracks within 0.01 mV at both ends and its margin step holds there (th_step
margin_mv_lo, margin_mv_hi). Above -10 dBm the follower runs out of drain (det's slope falls);
below -35 dBm det's slope falls with the square of the swing.

## trackhold (circuits/trackhold.spice)

The margin is vm (Cm1 - Cm2) / Ctot with vm = I Rm = 1.2 V at tt, whatever vdd: the drivers swing
between vdd and vml = vdd - vm, where I is a copy of the bias block's 10 uA (vbn) and Rm a poly
resistor. It is least where the poly is low (ff_hot), the corner of least det slope.

| element | size | figure |
|---|---|---|
| switch nfet | lvt, W 5, L 0.35 (lvt's minimum) | conducts at low det (0.87 V at ss_cold, pd_step); Ron (Chold + the comparator's 0.14 pF) under 2 ns at ss_cold beside the filter's 3.4 ns. W = 2 took 19.5 ns at ss_hot; W = 4 took 15.4 ns at ss_cold once the comparator's input was on out |
| switch pfet | lvt, W 8 (1.6 x the nfet) | conducts at high det (1.45 V at ff_hot); against the pfet's lower mobility |
| dummies | half the switch's W | in and out both see about 1 pF, so the channel charge splits near half; the pedestal stays a few tenths of a mV |
| trkb inverter | nfet 0.84, pfet 2 um wide | drives about 25 fF: tens of ps edges |
| Chold | 1 pF MIM, 22.2 x 22.2 um | kT/C 64 uV; R2 (Cf + Chold) = 2 ns |
| margin rail | six 2/1 sink units (60 uA), Rm 20 kohm (high_po 0.35, 21.3 um) | vm = 1.2 V at tt; leaves the sink 0.25 V at ss (vdd 1.62 V, poly high). Rm x Cml = 10 ns: of the charge a falling driver dumps into vml (~25 fC), 0.02 to 0.08 mV is left on held at the decision, 40 ns after trk falls (th_step). No current when powered down |
| driver nfets | lvt | their sources sit at vml, up to 1 V above the substrate, with 1.2 V of drive |
| Cw_out | 3 fF | estimated wire load, equal to det's |

Margin budget:

| term | value |
|---|---|
| Cm1 (4.0 x 4.0) - Cm2 (2.246 x 5.754), equal perimeters (w + l = 8 um) | 2 fF/um2 x (16 - 12.92) = 6.15 fF, whatever dw |
| Ctot (hold, switch, dummies, the comparator's 0.14 pF) | ~1.26 pF |
| margin at ff_hot | about 5.9 mV |
| margin at the least crossing (ss, poly low) | 5.25 mV |
| needed by offset, pedestal and kickback | 5.2 mV |

## comparator (circuits/comparator.spice)

Why det and held see only static gates: a StrongARM on det and held pulled ~0.1 pC at each
decision and gave it back at reset; det's follower refills a dip at once but drains an excess only
through its 20 uA sink, so the pair was rectified into a ~21 mV upward shift of det and of a
tracking held. Now the StrongARM's kickback lands on the preamp's resistive outputs (80 kohm,
refilled in a few ns) and reaches det and held only through the pair's gate capacitance: a ~3 mV
common-mode excursion that returns, with a net pump on det of -0.05 mV over 10 strobes (cmp_kick,
tt).

Input pair type: the input common mode runs from 0.87 V (ss_cold) to 1.45 V (ff_hot); a regular
nfet has Vth ~0.67 V at ss -40 C, and a pfet pair has no headroom at 1.45 V on 1.98 V.

Offset: the kit's A_VT(nfet_01v8_lvt) = 5.456 mV um per device, sigma(dVth) = 5.456 sqrt(2 / (W L)).

| element | size | figure |
|---|---|---|
| reference switch | 2 / 0.15 | its ~1 kohm on-resistance is nothing against 250 kohm |
| Rref | 250 um of high_po 0.35 (1 kohm/um) | ~250 kohm, Iref = (vdd - Vgs) / Rref = 4.5 uA at tt; 0.35 um wide: the narrowest, smallest area for 250 kohm |
| reference diode | 4/1 | 1/2.5 of the tail's width; L = 1 as the tail's |
| tail | 10/1 (2 fingers of 5 um), 2.5 x the reference | ~11.6 uA at tt (5.8 uA a side); weak to moderate inversion, saturated at ~0.15 V when the pair's sources sit at 0.3 V (input common mode 0.87 V, ss_cold). In weak inversion the gain is the loads' drop over n UT whatever the current, and the pair's Cgs is set by W L, not by the current |
| input pair | lvt 20 / 2 (nf 4) | W L = 40 um2: sigma(dVth) 1.22 mV (3 sigma 3.66 mV, the rest of the 4.5 mV for the loads and the StrongARM divided by the preamp's gain). Input capacitance ~3.5 fF/um2 from one input with the other held (gate-bulk, half of Cgs, Cgd with its Miller gain): 0.14 pF (cin_ff in cmp_trip), under the 0.2 pF that the hold's margin step tolerates. L = 2 for matching and low Cgd; W/L = 10 at 5.8 uA keeps the pair near weak inversion (gm/Id ~20/V) |
| loads | 80 um of high_po 0.35, ~80 kohm | 0.46 V drop at 5.8 uA, a differential gain of ~8.6 (gm 0.115 mS a side), so the StrongARM's offset counts about one ninth; outputs at vdd - 0.35..0.55 V, where the StrongARM's nfet pair has full overdrive; 80 kohm x ~30 fF (StrongARM gate, Cgd, wire) = 2.4 ns |
| StrongARM pair | regular nfet 4 / 0.5 | on the preamp's outputs (vdd - 0.4 V); small, for little kickback; its offset (~3 mV sigma) divided by the preamp's gain |
| cross-coupled pairs | 2 / 0.5 | offset divided by the pair's and the preamp's gain |
| reset switches | minimum | the 60 ns reset phase charges some 20 fF |

Other input pairs tried: 24/2 gave 1.11 mV but 0.17 pF; a shorter, wider device only adds Miller
(48/1: 0.20 pF). Measured over 8 seeds at tt, 1.0 V: sigma 1.43 mV, 3 sigma 4.3 mV (the loads,
at 0.69 x 165 um: 1.39 mV, so the pair dominates); 3.5 mV would need W L ~60 um2 and ~0.21 pF.

## coils (circuits/coils.spice)

Each loss is a series R = w0 L / Q, except the source coil's.

| coil | value | figure |
|---|---|---|
| Cdc | 6.8 pF, board C0G DC block in series with Lg | its -9.6 ohm reactance is taken up by Lg; it also sits on M1's gate node for the bias RC: Rb 6.2 kohm x (6.8 pF + ~0.6 pF) = 46 ns <= 64 ns |
| Lg | 5.6 nH, Q 30 | resonates with the pad and its ESD diodes, Cgs(M1), the drawn gate's wiring and Lsrc at f0; tuned on the extracted core with the top's pad and Rg (Im(Zin) within +-3 ohm of 0 at tt between 5.4 and 5.8 nH, lna_ac). R = 15.33e9 x 5.6e-9 / 30 = 2.86 ohm |
| Lsrc | 1.6 nH, Q 6 | Re(Zin) through the pad and DC block stays near 61 ohm from 1.6 to 2.0 nH (lna_ac, tt), so the least degeneration that keeps it there: 0.9 dB more gain than 2.0 nH. Loss as a parallel R = Q w0 L = 6 x 15.33e9 x 1.6e-9 = 147 ohm: the same Q at f0, but no DC drop (M1 carries 4.5 mA; a series 5 ohm would debias it by ~20 mV) |

Transformer (Zolfaghari, Chan, Razavi, section III): three stacked square spirals, each 3 turns,
160 um outer, 8 um lines, 2 um space (inner 104 um, mean 132 um); metal area
A = 4 x 3 x 132 x 8 = 12,672 um2. Secondary winding 1 (s1-ct) on met5, winding 2 (ct-s2) on met3,
joined at the inner end (ct); the primary (p1-p2) on met4 between them, its turns offset from
theirs so that only fringe fields couple it capacitively (neglected here).

| quantity | value | source |
|---|---|---|
| L of each spiral | 2.21 nH | modified Wheeler, 2.34 mu0 n^2 d_avg / (1 + 2.75 rho) |
| kit capacitances | met5-met3 19.63, met3-substrate 12.37, met4-substrate 8.42 aF/um2 | sky130A.tech (defaultoverlap / defaultareacap) |
| secondary winding C | c_eq(("met5", "met3"), {"met5-met3": 19.63, "met3-sub": 12.37}) = 7.574 aF/um2 x 12,672 um2 = 96.0 fF across s1-s2 | model/spiral.py |
| primary winding C | c_eq(("met4",), {"met4-sub": 8.42}) = 2.807 aF/um2 x 12,672 um2 = 35.6 fF | model/spiral.py |
| coupling | k = 0.9 between each pair; open-circuit ratio (M_p1 + M_p2) / Lp = 2k = 1.8 | stacked spirals of equal footprint |
| secondary self-resonance | f_self_resonance(2 x 2.21 nH x (1 + 0.9) = 8.40 nH, 7.574, 12,672) = 5.60 GHz alone; with the 100 fF mixer loads (50 fF across s1-s2) 4.55 GHz by hand, 4.42 GHz with the open primary's coupling | model/spiral.py; benches/xfmr_srf.sp (bench xfmr_srf); at least 1.5 f0 = 3.66 GHz |
| winding loss | Q 6 at f0: R = 15.33e9 x 2.21e-9 / 6 = 5.65 ohm | |

## top (circuits/bistack_lna.spice)

| element | value | figure |
|---|---|---|
| Cpad | 32 fF, an estimate | 60 x 60 um of metal5 over field: 3600 um2 x 6.32 aF/um2 + 240 um x 38.85 aF/um (sky130A.tech, allm5) |
| ESD diodes | one to each rail, the kit's ESD devices (sky130_fd_pr__diode_pw2nd_05v5_esd, _pd2nw_05v5_esd), 10 x 2 um drawn (area 20, perim 24) | about 20 fF apiece at the pad's 0.9 V, 1.54 times the drawn junction inside the kit's model, and its 1.11 ohm in series; the plain pw2nd and pd2nw models hide a 1e-9 ohm resistance inside the junction that unbalanced the operating point and made the transients' gain move with the solver's step (doc/failures.md 23, 44); each diode's 24 um of sidewall is simulated as a diode of its own beside the kit's device (area only), since ngspice 45 steps the sidewall's charge by 0.275 fC at 0.1 V forward and a transient that crosses it stops (doc/failures.md 43; project rows esd_cross, esd_c_match, esd_i_match) |
| Rg | 5.73 ohm | the drawn M1's gates: see lna above |
| run | straight metal5 over field | 29 mOhm/sq, 6.32 aF/um2 and 38.85 aF/um of edge (sky130A.tech); the straight bar's self-inductance 0.2 nH/mm x (ln(2 len / w) + 0.5); half its capacitance at each end |

The runs' lengths are those that layout/core.tcl prints: r_g 51.8, r_vg 39.6, r_s 42.0, r_d1 64.7,
r_d2 79.9, r_ret 86.0, r_cg 27.9 um (r_cg, like r_vg, a DC run of 1 um).

## controller (rtl/cal_ctrl.sv)

Edges in clock cycles (20 ns) after e1, the first rising edge after pd's release; the logic bench
checks each of them in every wake.

| output | edge | reason |
|---|---|---|
| trk and az rise (b = 0 half a cycle later) | e1 + 2, WAIT's first edge | storing the comparator's offset needs held = det (trk high), not a settled det |
| az falls | e1 + 2 + N_WAIT = e1 + 18, WAIT's last edge | det has settled at code 0 (the detector's sink settles it within WAIT's 320 ns), and slot 0's strobe is two cycles later, so no strobe meets az |
| first strobe | e1 + 20 | slot 0's cycle 2 |
| done | e1 + 18 (warm path), e1 + 82 (search) | no edge moved for az: the wake is as before |

az runs in every WAIT, warm or not: the controller reads warm only at WAIT's last edge, so a warm
wake with nothing stored, or one whose warm falls during WAIT, searches behind a whole az window.
pd or rst_n drops az at once with the other outputs (the asynchronous OFF).
