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

The margin is vm (Cm1 - Cm2) / Ctot with vm = vdd Rt / (Rt + Rb): the plates swing between vdd
and vml = vdd - vm, where Rt and Rb are two poly resistors of one width, so vm is a ratio with no
temperature term and about 1 % of mismatch, and follows vdd (+-10 %). With
the comparator's offset stored (below), the margin is sized to the search's budget (the last
section), no longer to the offset: vm fell from 1.2 V to about 0.39 V, with Cm1 - Cm2 kept at
6.15 fF, so the MIMs' own mismatch (2.8 % of C over the square root of the area) scales down with
the margin (about 0.08 mV sigma). Until this divider, vm was I Rm from two sink units mirroring
the bias cell's vbn: their mismatch spread the margin by 0.27 mV sigma at ss_hot and the bias
current's temperature term moved vm from 296 to 451 mV across the corners (doc/failures.md 66).
Figures from th_step and cmp_kick with the divider (signoff sim, 2026-12-26, `make az2-run`'s
runs), vbn from the bias cell on the cal bench's 100 uA:

| element | size | figure |
|---|---|---|
| switch nfet | lvt, W 5, L 0.35 (lvt's minimum) | conducts at low det (0.87 V at ss_cold, pd_step); Ron (Chold + the comparator's 0.14 pF) under 2 ns at ss_cold beside the filter's 3.4 ns. W = 2 took 19.5 ns at ss_hot; W = 4 took 15.4 ns at ss_cold once the comparator's input was on out |
| switch pfet | lvt, W 8 (1.6 x the nfet) | conducts at high det (1.45 V at ff_hot); against the pfet's lower mobility |
| dummies | half the switch's W | in and out both see about 1 pF, so the channel charge splits near half; the pedestal stays a few tenths of a mV: -0.11, -0.24 and +0.50 mV at det 0.6 V, 1.0 V and vdd - 0.2 V (th_step, tt) |
| trkb inverter | nfet 0.84, pfet 2 um wide | drives about 25 fF: tens of ps edges |
| Chold | 1 pF MIM, 22.2 x 22.2 um | kT/C 64 uV at 85 C; R2 (Cf + Chold) = 2 ns; settling of a 10 mV step to 1 mV 9.9 ns (th_step, tt) |
| margin rail | divider Rt 14 um over Rb 50.6 um (high_po 0.35, about 14 and 51 kohm; 28 uA at tt) to a 10/0.5 nfet on vbn | vm = vdd Rt / (Rt + Rb): 397.6 mV at tt, 357.7 mV at ss_cold, 357.8 mV at ss_hot, 435.7 mV at ff_hot (th_step vm_mv), sigma 3.2 mV over 30 samples at ss_hot. The nfet is in triode when on (W/L 20 on vbn, five times the former 4/1 sink that sank the same 28 uA in saturation), so its vds, a fraction of a saturation voltage, moves vm by 0.22 of itself; off in power-down (vbn at vss), vml then at vdd: no current, 0.95 uA of ff_hot's powered-down current in all (supply). Rt Rb / (Rt + Rb) x Cml = 5 ns: what a pass gate dumps into vml has settled on held by the decision, 40 ns after trk falls |
| plate drive | two cross-coupled NAND gates (s, t) from trkb and its delayed copy trkd; four pfet pass gates 1/0.15 | non-overlapping: on trk's fall s rises (x1 leaves vdd, x2 leaves vml), then t falls (x1 onto vml, x2 onto vdd); every plate moves after the gate is off, and no pass pair ever joins vdd to vml. pfets whose gates swing 0 to vdd have vdd - vm of drive onto vml, where an inverter between vdd and vml (the first cut's lvt drivers) had only vm, too little at vm = 0.39 V |
| Cw_out | 3 fF | estimated wire load, equal to det's |

Margin:

| term | value |
|---|---|
| Cm1 (4.0 x 4.0) - Cm2 (2.246 x 5.754), equal perimeters (w + l = 8 um) | 2 fF/um2 x (16 - 12.92) = 6.15 fF, whatever dw |
| Ctot (hold, switch, dummies, margin pair, the comparator's 0.14 pF) | ~1.4 pF, from vm x 6.15 fF / margin |
| steady margin, cmp_kick (row hold_margin, window 1.2-2.2 mV) | 1.74 mV tt, 1.72 mV ss_cold, 1.59 mV ss_hot, 1.94 mV ff_hot |
| margin at det's levels, th_step tt | 1.87, 1.75, 1.79, 2.07 and 2.49 mV at det 0.6, 1.0, 1.2, 1.4 V and vdd - 0.2 V (the pedestal's share grows at the top) |
| margin's spread, th_step over 30 samples at ss_hot (`make az2-run`) | sigma 0.042 mV at det 0.6 V, 0.092 mV at vdd - 0.2 V (the pedestal's spread at the top) |
| droop over 1.3 us, th_step tt | 0.015 mV |

Held floating follows det. While held holds, the comparator's input pair joins it to det: the
pair's common source follows their mean, and held's share of the input capacitance (0.14 pF of
about 1.4 pF, driven by half of det's move) moves held by about 6.5 % of each move of det (cal
at tt, least squares over the slots that kept their code: held_follow_pct 6.5). A decision then
reads (1 - f) (det_k - det_held) against the margin, so the search's threshold in det is margin /
(1 - f), 7 % over cmp_kick's figure, and cal's k1_margin_mv reads the margin plus f times det's
move from code 0 to code 1. That is the loop's ratio of 0.98-1.38 to cmp_kick (design_review.rst
AZ2): at tt, k1_margin_mv 2.06 mV = 1.68 + 0.065 x 5.46 mV; cal now prints k1_margin_own_mv,
the loop's margin with held's follow taken out, beside cmp_kick's.

## comparator (circuits/comparator.spice)

Why det and held see only static gates: a StrongARM on det and held pulled ~0.1 pC at each
decision and gave it back at reset; det's follower refills a dip at once but drains an excess only
through its 20 uA sink, so the pair was rectified into a ~21 mV upward shift of det and of a
tracking held. The StrongARM's kickback now lands on resistive outputs and reaches det and held
only through the input pair's gates (cmp_kick: det's pump under 0.001 mV over ten strobes at
every corner, kick_diff 0 mV).

Auto-zero (architecture.md 6a, design_review.rst AZ1). Two resistively loaded stages, each
output stored on a series MIM pair into the next stage's gates while az is high (clk low, trk
high, held = det): what is left at the StrongARM is its own offset and the switches' charge
mismatch, both over the gain from the input to the StrongARM's gates, A_eff = A1 A2 Caz / (Caz
+ the next gate), 83 at tt and 59 at ss_hot (cmp_trip a_eff at 1.0 V). The StrongARM's pair (4 /
0.5, ~3.4 mV sigma) then counts 3 x 3.4 / 59 = 0.17 mV at 3 sigma at ss_hot. The floating gates
return to vl, one level for both stages, and the switches open in order: Caz1's first, then
Caz2's about 10 ns later, so stage 2 stores stage 1's switch charge and kT/C with its own offset.

Input pair type: the input common mode runs from 0.6 V to vdd - 0.2 V over the tone range (det's
window, peakdet above); a regular nfet has Vth ~0.67 V at ss -40 C, and a pfet pair has no
headroom at 1.45 V on 1.98 V.

| element | size | figure |
|---|---|---|
| reference switch | 2 / 0.15 | its ~1 kohm on-resistance is nothing against 250 kohm |
| Rref | 250 um of high_po 0.35 (1 kohm/um) | ~250 kohm, Iref = (vdd - Vgs) / Rref = 4.5 uA at tt; the loads' drop follows (vdd - Vgs), not the poly corner |
| reference diode, tails | 4/1; tails 10/1 (2.5 x) | ~11.6 uA a stage at tt; whole comparator 30 uA at tt, 23.5 uA at ss_hot, 1.6 nA powered down at tt (cmp_trip) |
| stage 1 pair | lvt 20 / 2 (nf 4) | its offset (1.2 mV sigma) is stored now, so W L is kept for the input capacitance, 0.14 pF (cin_ff 143 fF, benches/cmp_drift.sp), and the noise; lvt for the 0.6 V common mode |
| stage 1 loads | 80 kohm (high_po 0.35, 80 um) | gain ~8; outputs at vdd - 0.46 V |
| vl | 200 kohm from vdd into a 2/1 copy of the reference | vdd - 0.5 Iref 200 kohm, stage 1's own output level: the gates return where both pairs and the StrongARM keep headroom, and the off pfet switches see 0.4-0.6 V of reverse drive |
| Caz1, Caz2 | 300 fF MIM (12.25 x 12.25 um) each side | against ~25 fF of the next gate: 0.92 of each stage's gain passes; kT/C of 300 fF at 85 C is 0.13 mV at stage 2's gate, 0.016 mV at the input. Top plate on the floating gate, bottom plate (its substrate parasitic once drawn) on the driven output |
| az switches | pfet 0.42 / 0.15 to vl | minimum charge; off, their gates at vdd hold 1.1-1.5 V above the channel. Off-leakage droop of the stored level: 1.5 uV over 1.28 us at the input (cmp_drift drift_uv at tt, 1.48 uV) |
| stage 2 pair | nfet 4 / 0.5 | its offset (~5 mV sigma) is stored; it stays linear with 3 sigma times ~12 against a 0.9 V differential swing |
| stage 2 loads | 120 kohm (high_po 0.35, 120 um) | gain ~12, A_eff 59 at ss_hot against the 20 the budget needs; 80 kohm gave A_eff 57 at tt |
| stage 2 output caps | 150 fF MIM (8.66 x 8.66 um) each side | take the StrongARM's kickback (~17 fC at each clk edge) through Caz2; without them the gates rose to vdd at reset and the off switches leaked the stored level away. 120 kohm x ~175 fF = 21 ns, settled in the 60 ns reset; they also set the noise bandwidth, 10 MHz at ss_hot (cmp_noise) |
| az drive | NAND(az, pdb) into Caz1's switches; 100 kohm and a 98 fF MIM, two inverters, into Caz2's | ~10 ns between the openings; pd holds both open: powered down nothing is stored and nothing flows |
| StrongARM | pair 4 / 0.5, cross-coupled 2 / 0.5, tail 4 / 0.15, reset switches 1 / 0.15 | as before az; its offset over A_eff |
| output | one inverter on each StrongARM output, NOR SR latch, an inverter to out and an equal dummy | a load independent of the latch's state (a NAND latch on op/on gave ~6 mV of hysteresis) |

Noise (cmp_noise on commit 4f09f68, 100 kHz to 10 GHz, the StrongARM in reset, referred to the
input by the gain at 1 MHz): 95.5 uV rms at ss_hot (noise bandwidth 10.1 MHz, gain 35.4 dB) and
99.4 uV rms at ff_hot (16.3 MHz, 38.6 dB); the poly loads give 5-7 % of it. Below 100 kHz the
auto-zero, 1.3 us before the last decision, takes it out.

## The search's budget (architecture.md 6a)

Every term input-referred and at 3 sigma, in mV, at each corner; the margin covers their sum, and
the loss is under (margin / (1 - f) + the sum) / det's slope. Sources: cmp_trip over 8 samples a
corner (CI's row cmp_trip_mismatch) and ``make az1-run`` (30 samples at ss_hot) for the residual
offset; ``make az2-run`` (th_step over 30 samples at ss_hot) for the margin's spread; cmp_noise
for the noise; th_step for pedestal and droop; pd_step for det's ripple and cmp_kick for the
kickback; pd_step (``make az4-run``) for det's slope.

| term (mV, 3 sigma, input-referred) | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| residual offset after az (plan: <= 0.5) | 0.29 | 0.33 | 0.41 | 0.31 | cmp_trip's worst common mode: 8 samples (tt, ff_hot: range -0.14 to +0.14 and -0.14 to +0.23 mV; ss_cold -0.16 to +0.26 mV on the az-cmp branch's staircase, the same comparator); ss_hot: |mean| + 3 sigma over 30 samples (`make az1-run`) |
| the margin's own spread (plan: <= 0.3) | 0.28 est. | 0.28 est. | 0.28 | 0.28 est. | `make az2-run`: th_step over 30 samples at ss_hot, 3 sigma 0.125 mV at det 0.6 V and 0.277 mV at vdd - 0.2 V, the larger taken; vm is a ratio of resistors and the MIMs do not move with the corner, so the other corners are taken equal (not run). Before the divider: 0.82 mV at ss_hot (failures 66) |
| decision noise | 0.33 | 0.27 | 0.37 | 0.38 | 3 x the root sum of the comparator's input noise (cmp_noise: 82, 65, 96 and 99 uV rms), held's kT/C (64 uV at 85 C, scaled by sqrt(T)) and det's filtered noise (45 uV at 85 C, design-review.md AZ3's hand figure, scaled) |
| pedestal's change over one search, and droop over 1.3 us | 0.05 | 0.04 | 0.06 | 0.07 | th_step: the pedestal's slope between det 1.0 V and vdd - 0.2 V over det's ~30 mV span in one search, plus droop_mv |
| det's ripple and kickback | 0.06 | 0.03 | 0.03 | 0.10 | pd_step ripple_mv plus cmp_kick's kick_inp_mv (which returns before the decision) |
| **sum E** | 1.01 | 0.95 | 1.15 | 1.14 | |
| margin M (cmp_kick, row hold_margin 1.2-2.2 mV) | 1.74 | 1.72 | 1.59 | 1.94 | M > E at every corner: no error walks the search down |
| held's follow f (cal) | 6.7 % | 5.5 % | 5.5 % | 8.3 % | cal held_follow_pct, nominal (signoff sim, with the divider) |
| det's slope over the codes at -25 dBm (mV/dB) | 14.97 | 14.59 | 11.70 | 11.59 | cal det_slope_mv_db, nominal (the same runs) |
| loss bound (M / (1 - f) + E) / slope | 0.19 dB | 0.19 dB | 0.24 dB | 0.28 dB | under the 0.3 dB row cal_loss_aim at every corner |
| measured loss, nominal and 8 samples (run I) | 0.02-0.13 dB | 0.04 dB | 0.02-0.16 dB | 0.07-0.08 dB | every one under its bound |
| det still rising at the strobe (not in E) | code 5 of run I's nominal tt cal led held by 0.62 mV 1 ns before its strobe, rising 0.24 mV in the last 10 ns, and lost | | | | a lag of det's filter and the preamplifier within the 80 ns slot: it only ever makes a code lose, so it adds to the margin, not to E |
| det's slope at the -35 dBm swings, 0.047 / 0.079 V (mV/dB) | 1.63 / 3.81 | 1.99 / 4.35 | 1.06 / 3.42 | 1.39 / 3.39 | pd_step (`make az4-run`) |

At -35 dBm det moves about 2.6 mV/dB over the codes at tt (range-run), so a code must lead the
held one by (M / (1 - f) + E) / 2.6 = 1.1 dB to win (1.2 dB before the divider): code 7 (1.6 dB
over code 0) does, and the search stops 0.58 dB under the best (`make range-run`, run on the
design before the divider and not repeated since); at ff_hot 0.30 dB. The range's low end
is carried within the 1 dB limit, not within the 0.3 dB aim at tt.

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
