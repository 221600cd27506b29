# bistack-lna: the project's review table

Each finding of the plan's design review (design-review.md, which lists them as O1-O5, L1-L5,
B1-B2 and C1-C5), what the project did about it, the test or run that shows it, and its result now.

Where a result names **run B**, it is `signoff run signoff/bistack_lna.toml` in the clean-clone run
of `.ci/run` on commit 428e134 (2026-12-25): four corners, 8 mismatch samples at each, lna, capbank
and bias extracted from layout/core.tcl, the detector, hold and comparator schematic; cal's own
diagnostics are from each run's command.log. **Run A** was the same command on the first cut's
schematic netlists (the landing before); the recorded runs `make o2-run`, `make o4-run`,
`make case1-run` and `make l3-run` were made then and were not repeated on the extracted core.
The drawn core's review (D1-D4) and its runs are in doc/design_review.rst.

| finding | what was done | test or run | result now |
|---|---|---|---|
| O1 comparator kickback on two unequal nodes | det reaches the comparator through an RC whose capacitor (1 pF) equals the hold's; the comparator has a continuous preamplifier whose static gates take no switching charge from det or held (the first cut without it lost 1.68 dB: docs/failures.md 12) | cmp_trip (trip point with the real source impedances), cmp_kick (the real detector and hold strobed ten times against an idle copy), rows cmp_trip and det_pump at every corner; cal prints code and best_code | run B: trip point -0.016 to +0.016 mV; det's pump -0.057 to -0.039 mV over ten strobes. The search stops up to one margin below the peak: tt code 4 / best 7, 0.35 dB; ss_cold 2/3, 0.09; ss_hot 2/3, 0.08; ff_hot 8/12, 0.24; samples 0-0.61 dB, within the 1 dB limit |
| O2 search resolution at the weakest corner | the margin budget is in doc/design_review.rst (D1); det's ripple 0.02-0.06 mV (pd_step); det's slope printed by cal | cal prints det_slope_mv_db; `make o2-run` (cal with 8 mismatch seeds at ss_hot) | run B: det slope 13.4 (ff_hot) to 18.7 (tt) mV/dB; cal_loss over 8 samples at every corner, worst 0.61 dB (ss_hot). `make o2-run` (run A era): 0.068-0.272 dB over 8 seeds at ss_hot |
| O3 transmission gate and pedestal sign | lvt switches (nfet 5/0.35, pfet 8/0.35) with half-size dummies; the margin is made by two equal-perimeter MIMs driven from trk's complement, not by channel charge | th_step at every corner (row hold_settle); cmp_kick (row hold_margin) | run B: settling 7.4 (ff_hot) to 14.2 ns (ss_cold), limit 15; the margin as the comparator sees it 5.90 (ff_hot) to 6.67 mV (ss_hot), no longer scaling with vdd (doc/design_review.rst, D1) |
| O4 wake can end inside the search | wake = the later of the envelope's last time outside +-1 dB of final and done's rise, less pd's fall (benches/calbench.py, wake_time) | `make o4-run`: the cal bench with the controller built with WAIT = 40 cycles | run B: wake 1.641-1.652 us at the four corners. `make o4-run` (run A era, tt): wake 2.132 us, the wake row missed, as it must be |
| O5 no controller reset | rst_n clears state, best, the stored code, its valid bit and the pd synchroniser; OFF gives stb = trk = done = 0 and b = 1111 | tests/test_cal_ctrl.py (Icarus, from power-up with warm = 1) | passes: no unknown output after reset; a warm wake with nothing stored runs the search (pytest, in run B's `make test`) |
| L1 comparator threshold above the detector's step | as O1 and O2; 3 sigma offset 4.3 mV over 8 seeds (a mismatch copy of the trip deck at tt) under the hold's margin, at least 5.2 mV at every corner and crossing | as O1, O2; row hold_margin at least 5.2 mV at every corner | run B: hold_margin 5.90-6.67 mV at the corners; 5.28-7.61 mV at the crossings (`make crossings-run`) |
| L2 first code meets a stale held level | trk is high from WAIT's start through slot 0's cycle 3; cal starts with held at vdd | cal prints held - det when trk falls at k = 0; tests/test_cal_ctrl.py checks the first track window is N_WAIT + 4 cycles | run B: held - det when trk falls at k = 0 is -0.052 to +0.046 mV over every corner and sample (limit 1 mV). The comparator's preamp now runs from pd's release, so the k = 1 decision sees 5.6-8.8 mV (cal's k1_margin_mv), no wake charge (docs/failures.md 19) |
| L3 pd mid-search and short pd pulses | best and stored are separate registers; only a finished search writes the stored code; pd is asynchronous into the synchroniser and the state machine, released through two flops | tests/test_cal_ctrl.py (a 5 ns pd pulse at k = 7 writes nothing; the next search stores its code); `make l3-run` (cosim, 5 ns pd pulse at k = 7) | pytest passes. `make l3-run` (tt): 7 strobes before the pulse, 16 after, no done before it, done 1.656 us after it. The logic bench with 1 ns pulses at every k is not built yet (signoff/pending) |
| L4 no power-on reset | as O5 | as O5 | as O5 |
| L5 pedestal flips sign across corners | as O3 | as O3 | as O3 |
| B1 gain budget against compression | M1 600/0.15 at 4.5 mA and a 1.6 kOhm resistor across the primary hold d's swing inside 0.15-0.3 V | cal prints d's amplitude at -25 dBm; the power sweep against the model's P1dB waits for the model | run B: d's amplitude 204 (ff_hot) to 245 mV (ss_cold); gain 26.29-27.73 dB. Power sweep not built (signoff/pending, b1_power_sweep) |
| B2 Rg unseen by noise and S11 | the top (circuits/bistack_lna.spice) carries Rg from M1's fingers, first the planned (1.12 ohm), now the drawn (48.2 * 5 / 0.15 / 3 / 120 + 152 / 120 = 5.73 ohm) | benches/lna_rg.sp: nf_db and s11_db with and without Rg | Rg is the drawn gate's, 5.73 ohm (finding D3; tests/test_rg.py recomputes it from the layout). lna_rg on the extracted core: NF 2.50 dB with Rg, 2.11 without at tt; 3.30 and 2.86 dB at ss_hot |
| C1 bias RC can miss WAIT | Rb 6.2 kOhm, DC block 6.8 pF stated in circuits/coils.spice: 6.2 k x (6.8 + 0.6) pF = 46 ns, 52 ns with the poly high, under WAIT/5 = 64 ns | cal prints vg's error at the end of WAIT | run B: -0.58 to +0.06 % over every corner and sample, under 1 %, with Rb 6.2 kOhm (7.5 kOhm gave -1.13 % in a sample at ss_hot: docs/failures.md 27) |
| C2 MIM spread wider than planned | the bank spans about +-17 % of the tank's MIM share (circuits/capbank.spice), LSB 0.86 % of f0 | cal prints the chosen and best codes at each corner | run B: best code 7 (tt), 3 (ss_cold, ss_hot), 12 (ff_hot); at the crossings 3 to 12; project row bank_centre (2 to 13) |
| C3 comparator current | budget 0.1 mA | supply; cmp_trip prints the comparator's current | run B: idd 4.67 mA at tt (limit 7); idd_pd 0.61 uA at ff_hot (limit 5); the comparator 12.7 (ss_cold) to 22.4 uA (ff_hot) in cmp_trip |
| C4 secondary resonance near f0 | three 3-turn spirals, winding capacitance from model/spiral.py (numbers in circuits/coils.spice) | xfmr_srf (benches/xfmr_ac.sp: the transformer model alone with its loads) | run B: 4.42 GHz, at least 3.66 GHz (1.5 f0) |
| C5 trk and b on the same edge | b changes on the falling edge, half a cycle after trk falls | cal counts b changes with trk high or within a quarter cycle of trk's fall, in its digital waveform; tests/test_cal_ctrl.py checks the same | run B: 0 in all 36 cal runs; pytest passes |

A second review's case 1 (the hold's margin without a lower bound) is entered in
doc/design_review.rst: row hold_margin in run A, and `make case1-run` (cal at ss_hot with a 5 mV
adverse comparator offset inserted in a copy of the top): code 1 against a best of 2, loss 0.07 dB.
