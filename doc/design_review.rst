Design review cases that held for the plan
==========================================

Cases from reviews of the plan (architecture.md) that were found to hold: what went wrong in the
plan, in this project's words, what the design does about it, and the run that shows it. The
findings of the first review (O1-O5, L1-L5, B1-B2, C1-C5) are in docs/review.md.

Second review, case 1: the hold's margin had no lower bound
-----------------------------------------------------------

The plan bounds the hold's designed margin only from above: margin, comparator offset, pedestal,
droop, ripple and kickback must together stay under det's change for 0.5 dB at the weakest
corner. Nothing makes the margin larger than the comparator's offset. On a die whose offset
favours det by more than the margin, a code slightly below the held level still wins; held then
re-tracks to that lower level, the next code wins the same way, and the search walks down to
code 15. At ss_hot, where the kit's high MIM puts the best code near 1, that loses well over
the 1 dB limit, while the mismatch runs at tt, where code 15 costs little, pass.

What the design does: the track-and-hold's margin (circuits/trackhold.spice, a pair of
equal-perimeter MIMs driven in antiphase from trk's complement) is sized to exceed the
comparator's 3 sigma offset budget of 4.5 mV plus the pedestal spread, droop, ripple and kickback
residue (about 0.7 mV) at every corner. As the comparator sees it, with the detector, the hold
and the comparator as transistors (cmp_kick), it was 5.45 mV at ss_hot, 5.47 mV at ss_cold,
6.04 mV at tt and 6.85 mV at ff_hot in run A, scaling with vdd; since finding D1 it does not (run B:
6.67, 6.53, 6.20 and 5.90 mV; 5.28 mV at the least crossing). The comparator's preamplifier gave a 3 sigma offset of 4.3 mV over 8 seeds at tt, inside
the budget. The price is on the other side: the search stops up to one margin (about 0.3 dB of
det) below the peak.

How it is checked: the project's row hold_margin (signoff/bistack_lna.toml) holds the margin as
the comparator sees it (cmp_kick, at det's level for 0.2 V on d) to at least 5.2 mV at every
corner (th_step shows the hold alone over det = 0.8-1.5 V), and `make case1-run` runs the whole
circuit at ss_hot with a 5 mV offset inserted in the adverse sense in a copy of the top; the
search's loss must stay within 1 dB there. Both were run on 2026-12-25 on the first cut's
schematic (docs/review.md, run A and the recorded runs): hold_margin met at every corner; with the
offset at ss_hot the search chose code 1 against a best of 2, a loss of 0.07 dB. ``make case1-run``
was not repeated on the extracted core; hold_margin is met at every corner in run B.

Review of the drawn core's plan: D1-D4
--------------------------------------

The review of the plan for the drawn core (its findings D1-D4), and what the design does about
each. **Run B** is ``signoff run signoff/bistack_lna.toml`` and ``signoff run signoff/core.toml``
in the clean-clone run of ``.ci/run`` on commit 428e134 (2026-12-25, 31 minutes): lna, capbank and bias extracted (C only),
the coils, the pad, Rg and the runs between the cells from the top netlist; the detector, hold
and comparator on their schematics. Other runs are named by their make target or ``signoff sim``
command, each run once on the same day.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 16 22

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - D1
     - ff_hot, 3 sigma comparator offset against the win: the hold's margin scaled with vdd
       (6.85 mV at ff_hot, the corner of least det slope), so the search could stop 0.94 dB below
       the peak; mismatch ran only at tt
     - major: within 0.06 dB of the 1 dB limit, and unseen by CI
     - the margin's drivers swing between vdd and vml = vdd - I Rm, I a copy of the bias's 10 uA
       (vbn), so vdd drops out (circuits/trackhold.spice); the locked cal_loss row runs 8 mismatch
       samples at every corner; the margin sized for 5.2 mV at the least crossing (budget below)
     - cal_loss (8 samples at each corner, run B); ``make d1-run``; hold_margin (cmp_kick) at
       the corners and in ``make crossings-run``
     - cal_loss met at every corner over 8 samples (run B): 0.04-0.36 dB at tt, 0-0.10 ss_cold,
       0.08-0.61 ss_hot, 0.13-0.58 ff_hot. ``make d1-run``: 0.33, 0.13 and 0.02 dB (steps -15, 0,
       +15 fF), within 1 dB. Margin 5.90-6.67 mV at the corners, 5.28-7.61 mV at the crossings.
       Upper side against the plan's 0.8 dB: open, see the loop's margin below
   * - D2
     - bond wires on vdd and vss: the tank's RF current (~5.5 mA) returned from vss to vdd only
       through the benches' ideal supplies; 2 nH would move the tank by 28%, far outside the bank
     - critical in silicon, invisible in every bench
     - a vdd-vss decap of 36 MIMs of 25 x 25 um (about 46 pF) in the capbank cell, beside the
       bank and the primary's return; the top gives each run between cells (d, the primary's
       return, rfin, vg, s) its series L and R beside its C, with the floorplan's lengths; the
       fixed MIM centred with them in place
     - ``make d2-run`` (cal at tt with 2 nH and 0.2 ohm of bond wire on each of vdd and vss);
       row bank_centre
     - ``make d2-run``: best code 7 with the bond wires as without; gain 25.92 dB, NF 2.57 dB,
       S11 -10.25 dB, wake 1.650 us, loss 0.37 dB (code 4), every row met. The vss bond wire
       also sits in the source coil's return, so S11 falls from -20.7 dB; held ends 14 mV below
       det (supply bounce on the sensing), which the search survived. bank_centre 3-12 (run B)
   * - D3
     - M1's 0.15 um fingers can only be contacted at one end by the kit's generator: Rg is
       5.73 ohm, not the planned 1.12 ohm; a test of the script's arguments would pass 1.12
     - minor: about 0.4 dB of NF, inside the 5.5 dB limit
     - Rg = 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120 = 5.73 ohm in the top, from the drawn gate
     - tests/test_rg.py reads M1's fingers and their contacts from build/layout/lna.gds and
       recomputes Rg; lna_rg gives NF with and without it
     - test passes (120 fingers, one contact each, 60 at each end); NF 2.50 dB with Rg and
       2.11 dB without at tt, 3.30 and 2.86 dB at ss_hot (lna_rg, extracted core)
   * - D4
     - the binding rows were simulated without the pad the match was designed with (S11 -27.9 dB
       in lna_rg, -17.4 dB in cal at tt: two input networks)
     - major: gain, NF and S11 judged on the wrong input network
     - the top holds the rfin pad (32 fF, stated estimate) and an ESD diode to each rail (the
       kit's pw2nd and pd2nw diodes, 10 x 2 um each, behind 2 ohm); lna_ac and lna_rg take the
       whole top; Lg re-tuned on the extracted core to 5.6 nH, Lsrc 1.6 nH
     - cal's gain, nf_db and s11_db at every corner (run B); lna_ac
     - run B with the pad in the top: gain 26.29-27.73 dB, NF 2.18-3.23 dB, S11 -19.7 to
       -22.2 dB at the four corners; lna_ac S11 -29.0 dB at tt

The margin's budget (D1 and the second review's case 1)
.......................................................

Lower side, at every corner and crossing: the margin must exceed what can walk the search down.

====================================  ==========  =================================================
item                                  mV          source
====================================  ==========  =================================================
3 sigma comparator offset             4.50        budget; 4.3 mV over 8 seeds at tt
pedestal spread over det's range      0.36        th_step, 0.8-1.5 V
droop over 1.3 us                     0.01        th_step droop_mv, 0.006-0.009
residual ripple on det                0.08        pd_step ripple_mv, worst ff_hot
kickback residue                      0.30        cmp_kick det_pump_mv 0.04-0.06, 0.3 kept
sum, the hold_margin row's limit      5.2         margin as the comparator sees it (cmp_kick)
====================================  ==========  =================================================

Upper side: margin plus 3 sigma offset against the win, over det's slope, is the most the search
can stop below the peak; the plan budgets 0.8 dB at the corner of least slope.

Measured in run B: the margin as the comparator sees it (cmp_kick, hold_margin) is 6.20 mV at tt,
6.53 at ss_cold, 6.67 at ss_hot and 5.90 at ff_hot; det's slope over the 16 codes (cal) is 18.7,
18.1, 15.2 and 13.4 mV/dB. The upper side at ff_hot is (5.90 + 4.5) / 13.4 = 0.78 dB, and at
ss_hot (6.67 + 4.5) / 15.2 = 0.73 dB, inside the 0.8 dB budget.

The loop's margin, an open observation. In the whole circuit the held level at the k = 1 decision
stands 7.82 (tt), 6.34 (ss_cold), 7.40 (ss_hot) and 8.09 mV (ff_hot) above det's tracked level
(cal's k1_margin_mv, run B; 5.6-8.8 mV over the samples), up to 2.19 mV over cmp_kick's steady
figure; at trk's fall det also takes a +3.7 mV kick that decays within ~10 ns
(cal waveform, ff_hot). Read with that margin, the upper side at ff_hot is (8.09 + 4.5) / 13.4 =
0.94 dB: inside the 1 dB limit, over the 0.8 dB budget. The measured losses with 4.5 mV against
the win (``make d1-run``) stayed at or under 0.33 dB. The cause of the extra 2 mV is not found
yet; the review's fallback, offset cancellation by two decisions per code, is not built.

Run records
...........

The three recorded runs below were made on 2026-12-25 on this design with Rb at 7.5 kOhm; Rb is
6.2 kOhm since (docs/failures.md 27), which moves the gate's bias settling and NF by 0.02 dB, not
the tank, the hold or the search.

``make crossings-run`` (runs/crossings.toml, SIGNOFF PASS, 13 of 13 rows): the block benches
at ss -40 C 1.62 V with poly and MIMs nominal (x_ss_cold_nom), ff 85 C 1.62 V (x_ff_hot_lv),
ss 85 C 1.62 V with poly and MIMs low (x_ss_hot_rclow) and ff 85 C 1.98 V with them high
(x_ff_hot_rchigh), the core extracted.

================  =========  =========  =========  =========
figure            ss_cold    ff 1.62 V  ss R/C     ff R/C
                  nominal               low        high
================  =========  =========  =========  =========
gain, best code   27.46 dB   25.78 dB   26.40 dB   27.28 dB
NF, code 8        2.20 dB    2.86 dB    3.27 dB    2.57 dB
S11, code 8       -24.8 dB   -17.7 dB   -21.5 dB   -19.4 dB
best code         7          12         12         3
hold margin       5.85 mV    5.55 mV    5.28 mV    7.61 mV
hold settling     11.7 ns    8.4 ns     9.2 ns     11.9 ns
det settling      225 ns     174 ns     197 ns     223 ns
idd_pd            0.0003 uA  0.32 uA    0.013 uA   0.61 uA
bank half-span    19.5%      18.5%      18.2%      21.0%
M1 (replica)      4.76 mA    5.99 mA    4.70 mA    5.99 mA
================  =========  =========  =========  =========

The first crossings run (before the margin was raised) missed hold_margin at ss with poly and
MIMs low, 4.91 mV against 5.2 mV; the case is kept as the crossings' hold_margin row, and the
mend is in docs/failures.md (21).

``make d1-run`` (cal at ff_hot, 4.5 mV of comparator offset against the win, the fixed MIM
stepped by -15, 0 and +15 fF, half the LSB's switched capacitance; the cal transient's tail then
0.2 us longer): code 8 / best 12, loss 0.33 dB; code 9 / 12, 0.13 dB; code 10 / 11, 0.02 dB.

``make d2-run`` (cal at tt, 2 nH and 0.2 ohm of bond wire on each of vdd and vss):
code 4, best 7, loss 0.37 dB, gain 25.92 dB, NF 2.57 dB, S11 -10.25 dB, wake 1.650 us.
