# bistack-lna: the project's review table

Each finding of the plan's design review (design-review.md, which lists them as O1-O5, L1-L5,
B1-B2 and C1-C5), what the project did about it, the test or run that shows it, and its result now.

Where a result names **run A**, it is `signoff run signoff/bistack_lna.toml` (whole, four corners
plus 8 mismatch samples at tt, schematic netlists) on 2026-12-25, on the commit that added this
file, verdict SIGNOFF OPEN; its per-corner figures are from build/signoff/bistack_lna/spec (cal's
own diagnostics from each corner's command.log). Other runs are named by their make target or
`signoff sim` command; each was run once on the same day at the corner given. All figures are from
schematic netlists: no block is drawn or extracted yet.

| finding | what was done | test or run | result now |
|---|---|---|---|
| O1 comparator kickback on two unequal nodes | det reaches the comparator through an RC whose capacitor (1 pF) equals the hold's; the comparator has a continuous preamplifier whose static gates take no switching charge from det or held (the first cut without it lost 1.68 dB: docs/failures.md 12) | cmp_trip (trip point with the real source impedances), cmp_kick (the real detector and hold strobed ten times against an idle copy), rows cmp_trip and det_pump at every corner; cal prints code and best_code | run A: trip point -0.004 to +0.026 mV; det's pump -0.057 to -0.038 mV over ten strobes. code = best_code is not reached: the search stops up to one margin below the peak (tt: code 4, best 6, loss 0.22 dB; ss_cold 0/2, 0.28 dB; ss_hot 0/2, 0.27 dB; ff_hot 7/11, 0.40 dB; tt samples 0.07-0.42 dB), the cost of the designed margin, within the 1 dB limit |
| O2 search resolution at the weakest corner | the margin budget is written in circuits/trackhold.spice; det's ripple 0.02-0.06 mV (pd_step); det's slope printed by cal | cal prints det_slope_mv_db; `make o2-run` (cal with 8 mismatch seeds at ss_hot) | run A: det slope 12.1 (ff_hot) to 18.1 (tt) mV/dB. `make o2-run`: cal_loss 0.068 to 0.272 dB over 8 seeds at ss_hot, met |
| O3 transmission gate and pedestal sign | lvt switches (nfet 5/0.35, pfet 8/0.35) with half-size dummies; the margin is made by two equal-perimeter MIMs driven from trk's complement, not by channel charge | th_step at every corner (row hold_settle); cmp_kick (row hold_margin) | run A: settling 7.6 (ff_hot) to 14.3 ns (ss_cold), limit 15; the margin is positive at every corner and over det's whole range: as the comparator sees it 5.45 (ss_hot) to 6.85 mV (ff_hot); th_step alone 5.64-6.19 mV at ss_hot over det = 0.8-1.5 V |
| O4 wake can end inside the search | wake = the later of the envelope's last time outside +-1 dB of final and done's rise, less pd's fall (benches/calbench.py, wake_time) | `make o4-run`: the cal bench with the controller built with WAIT = 40 cycles | run A: wake 1.641-1.652 us at the four corners. `make o4-run` (tt): wake 2.132 us, the wake row missed, as it must be |
| O5 no controller reset | rst_n clears state, best, the stored code, its valid bit and the pd synchroniser; OFF gives stb = trk = done = 0 and b = 1111 | tests/test_cal_ctrl.py (Icarus, from power-up with warm = 1) | passes: no unknown output after reset; a warm wake with nothing stored runs the search (pytest, in run A's `make test`) |
| L1 comparator threshold above the detector's step | as O1 and O2; 3 sigma offset 4.3 mV over 8 seeds (a mismatch copy of the trip deck at tt) under the hold's 5.45 mV margin at ss_hot | as O1, O2; row hold_margin at least 5.2 mV at every corner | run A: hold_margin 5.45 mV at ss_hot, met |
| L2 first code meets a stale held level | trk is high from WAIT's start through slot 0's cycle 3; cal starts with held at vdd | cal prints held - det when trk falls at k = 0; tests/test_cal_ctrl.py checks the first track window is N_WAIT + 4 cycles | run A: -0.09 mV at tt (samples -0.07 to -0.09), -0.03 mV at ff_hot, -0.32 mV at ss_hot (8 seeds in `make o2-run`: -0.37 to -0.24), -0.26 mV at ss_cold: met (limit 1 mV). Met at the second attempt: the comparator's preamp wakes on the k = 0 strobe, and its turn-on charge, first left -1.26 mV at ss_cold, is now given back by an equal MIM on each input (docs/failures.md 18). The k = 1 decision still sees 4.2 mV of margin at ss_hot, not 5.45 (signoff/pending, k0_wake_margin) |
| L3 pd mid-search and short pd pulses | best and stored are separate registers; only a finished search writes the stored code; pd is asynchronous into the synchroniser and the state machine, released through two flops | tests/test_cal_ctrl.py (a 5 ns pd pulse at k = 7 writes nothing; the next search stores its code); `make l3-run` (cosim, 5 ns pd pulse at k = 7) | pytest passes. `make l3-run` (tt): 7 strobes before the pulse, 16 after, no done before it, done 1.656 us after it. The logic bench with 1 ns pulses at every k is not built yet (signoff/pending) |
| L4 no power-on reset | as O5 | as O5 | as O5 |
| L5 pedestal flips sign across corners | as O3 | as O3 | as O3 |
| B1 gain budget against compression | M1 600/0.15 at 4.5 mA and a 1 kOhm resistor across the primary hold d's swing inside 0.15-0.3 V | cal prints d's amplitude at -25 dBm; the power sweep against the model's P1dB waits for the model | run A: d's amplitude 192 (ff_hot) to 219 mV (ss_cold); gain 25.98-27.07 dB. Power sweep not built (signoff/pending, b1_power_sweep) |
| B2 Rg unseen by noise and S11 | the top (circuits/bistack_lna.spice) carries Rg = 48.2 * 5 / 0.15 / 12 / 120 = 1.12 ohm from M1's planned fingers | benches/lna_rg.sp: nf_db and s11_db with and without Rg | `signoff sim signoff/bistack_lna.toml lna_rg --corner tt`: NF 2.406 dB with Rg, 2.339 without; S11 -27.86 / -28.11 dB. At ss_hot: NF 3.175 / 3.100 dB; S11 -28.38 / -28.65 dB. The layout test of Rg waits for the layout (signoff/pending) |
| C1 bias RC can miss WAIT | Rb 7.5 kOhm, DC block 6.8 pF stated in circuits/coils.spice: 7.5 k x (6.8 + 0.52) pF = 55 ns, under WAIT/5 = 64 ns | cal prints vg's error at the end of WAIT | run A: -0.29 (ff_hot) to -0.76 % (ss_hot), under 1 % |
| C2 MIM spread wider than planned | the bank spans about +-17 % of the tank's MIM share (circuits/capbank.spice), LSB 0.86 % of f0 | cal prints the chosen and best codes at each corner | run A: best code 2 (ss_cold, ss_hot), 6 (tt), 11 (ff_hot); no corner's best code is 0 or 15 |
| C3 comparator current | budget 0.1 mA | supply; cmp_trip prints the comparator's current | run A: idd 4.661 mA at tt (limit 7); the comparator 17.4 (ss_cold) to 30.1 uA (ff_hot) in cmp_trip; idd_pd 0.79 uA at ff_hot (limit 5) |
| C4 secondary resonance near f0 | three 3-turn spirals, winding capacitance from model/spiral.py (numbers in circuits/coils.spice) | xfmr_srf (benches/xfmr_ac.sp: the transformer model alone with its loads) | run A: 4.42 GHz, at least 3.66 GHz (1.5 f0) |
| C5 trk and b on the same edge | b changes on the falling edge, half a cycle after trk falls | cal counts b changes with trk high or within a quarter cycle of trk's fall, in its digital waveform; tests/test_cal_ctrl.py checks the same | run A: 0 at every corner and sample; pytest passes |

A second review's case 1 (the hold's margin without a lower bound) is entered in
doc/design_review.rst: row hold_margin in run A, and `make case1-run` (cal at ss_hot with a 5 mV
adverse comparator offset inserted in a copy of the top): code 1 against a best of 2, loss 0.07 dB.
