# Design failures

Each failure met while building bistack-lna: its symptom, cause, fix, and the run that showed it.
Runs are `signoff sim signoff/bistack_lna.toml BENCH --corner CORNER` unless a line says otherwise.

## Track-and-hold and peak detector (first cut)

1. **Pedestal spread and slow tracking with a bare transmission gate.** Symptom: with lvt
   nfet/pfet switches of W 1-2 um, L 0.35 um and no dummies, the hold's step at trk's fall ran from
   5.86 to 7.35 mV over det = 0.8-1.4 V, and a 10 mV step took 21 ns to settle while tracking
   (th_step, tt). Cause: both devices' channel charge moves one way as det rises, and a 1 kOhm
   first filter resistor put the Elmore delay near 8 ns. Fix: half-size dummies driven in
   antiphase, and the first filter resistor cut to 0.5 kOhm: spread under 0.1 mV, 12.5 ns (th_step,
   tt).
2. **A single small margin capacitor drifts with the MIM corner.** Symptom: with one 1.2 x 1.2 um
   MIM as the margin capacitor, the margin was 6.59 mV at ss_hot against 6.39 mV at tt although vdd
   is 10% lower there (th_step, tt and ss_hot). Cause: the MIM's edge term (0.15 +- 0.095 um) moves
   a 1.35 um capacitor by +-14% while the 1 pF hold moves under 1%. Fix: the margin is the
   difference of two MIMs of equal perimeter driven in antiphase (3.0 x 3.0 um rising, 1.62 x 4.38
   um falling): 5.44 mV at ss_hot against 6.11 mV at tt, scaling with vdd (th_step).
3. **Hold settling too slow at ss_hot.** Symptom: with 2/0.35 and 3/0.35 switches, 19.5 ns to settle
   at ss_hot (th_step, ss_hot), over the 15 ns of finding O3. Cause: on-resistance times the 1 pF
   hold at 1.62 V and high thresholds. Fix: 4/0.35 and 6/0.35 switches: 14.3 ns (th_step, ss_hot).
4. **A bench voided by a failed measure.** Symptom: the first pd_step at tt printed nothing.
   Cause: `meas ... when ... cross=last` fails when the waveform never undershoots, and a failed
   measure voids the run. Fix: the last out-of-band time is taken from vector expressions
   (pd_step, tt).
