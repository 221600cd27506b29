bistack-lna: the review table
=============================

Every finding of the project's reviews, in one table: the plan's first review (O1-O5 ordinary
operation, L1-L5 limits and mode changes, B1-B2 budgets, C1-C5 checked from the reviewers'
reckoning), a second review's case 1, the review of the drawn core's plan (D1-D4), and the
review of the plan beyond the specification (E1-E5, with T1, the transients' bench error that was
measured beside it, and T2, the cal transient that stopped at -15 and -10 dBm; E3 belongs to a
later step and says so), and the review of step 6a, the auto-zeroed search (AZ1-AZ5). For each: the failing case, its severity,
the fix or the reason for none, the test or run that covers it, and its result now.

Severity: **critical**, the IP fails its job (a row missed by a wide margin, or a search that
cannot work); **major**, a row missed or met by luck at some corner, or a check that could pass a
failing design; **minor**, a figure moves inside its limit.

Runs named below. **Run J** is ``.ci/run`` on a clean clone of commit 0bbe4c6 (2026-12-26; 86
minutes and 276.3 processor-minutes, beside ``make step-run``'s twelve cal transients for most of
it): the circuits and benches of run I, with the project rows cal_loss_aim and cmp_trip_mismatch
judged at every corner (doc/failures.md 67); SIGNOFF PASS on both configurations (29 of 29 spec
items, 7 of 7 faults; core 6 checks), cal_loss_aim 0.016-0.165 dB and cmp_trip_mismatch -0.23 to
+0.32 mV over 32 samples each. **Run I** is ``.ci/run`` on a clean clone of commit aa0cfda
(2026-12-26, 59.5 minutes and 228.6 processor-minutes on 8 cores): the auto-zeroed search with
the margin's rail from a divider (doc/failures.md 66), SIGNOFF PASS on both configurations (29 of
29 spec items, 7 of 7 faults; core 6 checks). **Run H** is ``.ci/run`` on a clean clone of commit
c5fb725 (53.4 minutes and 202.5 processor-minutes): the auto-zeroed search with the margin's
mirror-fed rail, after the controller's path (failures 63), the drifting comparator nodes of the
device_voltage bench (failures 65) and the output buffers' fingers (failures 64) were mended:
SIGNOFF PASS on both configurations. **Run G** is ``.ci/run`` on a clean clone of commit cd8572b (the auto-zeroed
search, 2026-12-26) in /work/ci-G: it failed, since ngspice lowercased the controller's path and
no cal or warm transient ran the controller (doc/failures.md 63; fixed after it, not yet re-run
through CI); its other rows (th_step, cmp_kick, cmp_trip with its samples, pd_step, supply, the
model, logic and flow) ran. **Run F** is
``signoff run signoff/bistack_lna.toml -j 4`` in the working tree on the same design (commit
4f09f68's circuits and benches), beside the recorded runs; it was stopped once its cal
transients had run at tt, ss_cold and ss_hot (nominal and 8 samples each) and ff_hot (nominal),
to free the machine for run G, so its figures are those of cal alone. **Run E** is ``.ci/run`` on a clean clone of commit f885a9f (2026-12-26,
15.1 minutes and 109 processor-minutes on 8 cores): this issue's design (M2's gate on vcg, the bank's rails, the detector's tap of
0.8 on vdb with its body on its source, the pad diodes' split sidewall), lna, capbank and bias
extracted as in run D; the first try of it, on commit 996c091, failed only its faults check
(doc/failures.md 57), with the same figures. **Run D** is ``.ci/run`` on a clean clone of commit ca3d0f9 (2026-12-25, 15.8
minutes and 111 processor-minutes on 8 cores): lna and capbank through the joined netlist, the
pad with the kit's ESD devices, the transients at reltol 1e-3 and 15 ps; where a result below
still names run C, its figure was not re-read from run D (run D's figure for every row is in
doc/datasheet.md's table). **Run C** is ``.ci/run`` on a clean clone (``signoff run`` on
signoff/bistack_lna.toml and signoff/core.toml; lna, capbank and bias extracted with C only, the
coils, pad, Rg and runs from the top netlist, the detector, hold and comparator on their
schematics) on commit 0e804d2 (2026-12-25, 51 minutes on 8 cores); cal's own diagnostics come from its command.log. **Run B** is the
same on commit 428e134 (2026-12-25), before the model, the logic bench and the flow; **run A** the
same on the first cut's schematic netlists, before the core was drawn. Recorded runs
are named by their make target and were each run once on the date given; their records are at
the end.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 17 20

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result now
   * - O1
     - comparator kickback lands on det (driven, large C) and held (floating, 1 pF) unequally:
       held dips, every later code wins, the search runs to code 15 (1.2 dB lost at tt, 3.7 dB
       at ss_hot)
     - critical
     - det reaches the comparator through an RC whose capacitor equals the hold's; a continuous
       preamplifier with static gates takes no switching charge from det or held
     - rows cmp_trip (trip point with the real source impedances) and det_pump (det's shift over
       ten strobes) at every corner; cal prints code and best_code
     - run C: trip point -0.016 to +0.016 mV; det's pump -0.057 to -0.039 mV over ten strobes. The search stops up to one margin below the peak: code 4 / best 7 at tt (0.35 dB), 2/3 ss_cold (0.09), 2/3 ss_hot (0.08), 7/12 ff_hot (0.41)
   * - O2
     - the search's resolution does not add up at the weakest corner: step, offset, pedestal,
       droop, ripple and kickback against det's change for 0.5 dB at ss_hot
     - major
     - the margin budget below; det's ripple filtered under 0.1 mV; d's swing raised (B1)
     - row cal_loss, 8 mismatch samples at every corner; cal prints det_slope_mv_db;
       ``make o2-run``
     - run D: det's slope 14.3 (ff_hot) to 18.5 mV/dB (tt) over every run; cal_loss over 8 samples at every corner, worst 0.42 dB (ff_hot; run C 0.61 dB at ss_hot). ``make o2-run`` (run A): 0.068-0.272 dB
   * - O3
     - the transmission gate barely conducts at ss_cold where det sits, and its channel-charge
       pedestal changes sign with the corner (the walk-down case)
     - critical
     - lvt switches (nfet 5/0.35, pfet 8/0.35) with half-size dummies; the margin made by two
       equal-perimeter MIMs driven from trk's complement, not by channel charge
     - rows hold_settle (th_step) and hold_margin (cmp_kick) at every corner
     - run C: settling 7.4 (ff_hot) to 14.2 ns (ss_cold), limit 15; margin as the comparator sees it 5.90 (ff_hot) to 6.67 mV (ss_hot)
   * - O4
     - the wake figure can end inside the search: at ff_hot the envelope enters the 1 dB band
       before done rises, so an overrunning search would pass
     - major
     - wake = the later of the envelope's last time outside +-1 dB of final and done's rise, less
       pd's fall (benches/calbench.py, wake_time)
     - row wake; ``make o4-run`` (the controller built with WAIT = 40 cycles must miss the row)
     - run C: wake 1.641-1.653 us at the four corners. ``make o4-run`` (run A, tt): 2.132 us, the row missed as it must be
   * - O5
     - the controller had no reset: stored code and valid bit unknown at power-up, a warm wake
       onto a junk code
     - major
     - rst_n clears the state, best, the stored code, its valid bit and the pd synchroniser; OFF
       gives stb = trk = done = 0 and b = 1111
     - row logic_reset (benches/logic_reset_tb.sv: every input unknown, then rst_n); logic_tb's
       first wake from power-up with warm = 1 and nothing stored
     - run C: unknown_outputs 0 at 26 sample times after reset; logic_bench failures 0 over 16,764 checks
   * - L1
     - the comparator's threshold exceeds the detector's step (offset, kickback, ripple)
     - major
     - as O1 and O2; the hold's margin above the 3 sigma offset at every corner and crossing
     - rows hold_margin and cal_loss
     - run D: hold_margin 5.90-6.67 mV at the corners; 5.28-7.61 mV at the crossings (``make crossings-run``); cal_loss worst 0.42 dB
   * - L2
     - the first code meets a stale held level left by power-down: best = 0 (1.3 dB lost at tt,
       3 dB at ff_hot)
     - major
     - trk high from WAIT's start through slot 0's cycle 3; det settled within WAIT
     - cal (started with held at vdd) prints held - det when trk falls at k = 0; row
       det_settle; logic_tb checks the first track window is N_WAIT + 4 cycles
     - run C: held - det as trk falls at k = 0 within -0.12 to +0.02 mV over every corner and sample (limit 1 mV); det settles in 175-253 ns (WAIT 320 ns)
   * - L3
     - pd in the middle of a search stores a partial best; a pd pulse under 20 ns is missed
     - major
     - best and the stored code are separate registers, only a finished search writes the
       stored code; pd asserts OFF asynchronously and is released through two flops
     - row logic_bench (pd pulses of 1 ns to 70 ns at every k, in WAIT and in DONE, and a warm
       wake after each cut); ``make l3-run`` (cosim, 5 ns at k = 7); fault ctrl_store_on_cut
     - run C: logic_bench failures 0; the fault ctrl_store_on_cut (the stored code written at every slot's end) gives 140 failures and is caught. ``make l3-run`` (run A): 7 strobes before the pulse, 16 after, done 1.656 us after it
   * - L4
     - no power-on reset (as O5)
     - major
     - as O5
     - as O5
     - as O5
   * - L5
     - the hold's pedestal flips sign across corners (as O3)
     - critical
     - as O3
     - as O3
     - as O3
   * - B1
     - the gain budget contradicted the plan's numbers (33 dB, not 18) and put the -25 dBm tone
       near compression (0.46 V on d)
     - major
     - gain derived as (fT/f0) Rp n / Rs; M1 600/0.15 at 4.5 mA and Rq 1.6 kOhm across the
       primary hold d's swing within 0.15-0.3 V; the model's P1dB is the least of the gate,
       drain-current and drain-voltage limits
     - cal prints d's amplitude at -25 dBm; ``make b1-run`` (transistor power sweep at tt and
       ff_hot against the model's P1dB); stretch row p1db
     - run C: d's amplitude 196 (ff_hot) to 250 mV (ss_cold) at -25 dBm. ``make b1-run`` (on commit ca3d0f9's tree, after T1): input P1dB -9.91 dBm at tt and -9.32 dBm at ff_hot (transistors; -8.66 and -8.65 dBm before T1, read against a -35 dBm gain that the transient put 0.25-0.4 dB low), -6.86 and -7.48 dBm (model), over the -22 dBm stretch row. From the same sweep: at the -25 dBm tone the fixed MIM and the detector's follower see 2.00 V at tt, and at ff_hot the off bank switches see 2.02 V drain to gate at -35 dBm, over 1.98 V (signoff/pending, device_stress)
   * - B2
     - noise and S11 could not see M1's gate resistance (rgatemod = 0, C-only extraction)
     - major
     - the top carries Rg from the drawn fingers, with its formula beside it (see D3)
     - lna_rg (NF and S11 with and without Rg); tests/test_rg.py
     - Rg 5.73 ohm from the drawn gate (see D3). lna_rg on the extracted core (run B era): NF 2.50 dB with Rg, 2.11 without at tt; 3.30 and 2.86 dB at ss_hot
   * - C1
     - the bias RC (Rb with a 100 pF board DC block: 0.4 us) can miss WAIT (0.32 us)
     - major
     - Rb 6.2 kOhm and a 6.8 pF DC block stated in circuits/coils.spice: 46 ns, 52 ns with the
       poly high, under WAIT/5 = 64 ns
     - cal prints vg's error at the end of WAIT (limit 1 %)
     - run C: -0.46 to +0.15 % over every corner and sample, under 1 %
   * - C2
     - the MIM spreads +13.6/-13 % with its edge term, wider than the planned +-11.5 %: a corner
       whose resonance lies outside the bank
     - major
     - the bank spans about +-17 % of the tank's MIM share; the fixed MIM sized on the extracted
       core
     - project row bank_centre (best code 2 to 13 at every corner); ``make crossings-run``
     - run C: best code 7 (tt), 3 (ss_cold, ss_hot), 12 (ff_hot); 3 to 12 at the crossings; bank half-span 18.6-20.7 % (core_bank)
   * - C3
     - the comparator's current was budgeted at 0.02 mA, not about 0.1 mA
     - minor
     - budget 0.1 mA
     - rows idd and idd_pd (supply); cmp_trip prints the comparator's current
     - run C: idd 4.67 mA at tt (limit 7); idd_pd 0.61 uA at ff_hot (limit 5)
   * - C4
     - the transformer's secondary can self-resonate near f0 with its loads, making the ratio
       steep in frequency
     - major
     - three 3-turn spirals; winding capacitance from model/spiral.py; self-resonance at 1.5 f0
       or above
     - project row xfmr_srf (benches/xfmr_srf.sp); fault xfmr_cws_unit_slip
     - run C: 4.42 GHz, at least 3.66 GHz; the fault xfmr_cws_unit_slip (960 fF for 96 fF) reads 1.71 GHz and is caught
   * - C5
     - trk and b change on the same edge: the tank steps while the hold still tracks
     - major
     - b changes on the falling edge, half a cycle after trk falls
     - row logic_bench (every change of b during a search); cal counts order violations in its
       cosimulated waveform
     - run D: logic_bench failures 0 (every change of b checked); 0 order violations in all 36 cal runs
   * - case 1
     - the hold's margin had no lower bound: an offset favouring det walks the search down to
       code 15 at ss_hot, while mismatch runs at tt pass
     - major
     - the margin sized above the 3 sigma offset plus pedestal, droop, ripple and kickback at
       every corner (budget below)
     - project row hold_margin; ``make case1-run`` (cal at ss_hot with a 5 mV adverse offset)
     - run C: hold_margin 5.90-6.67 mV. ``make case1-run`` (run A, schematic): code 1 against a best of 2, 0.07 dB; not repeated on the extracted core
   * - D1
     - ff_hot with a 3 sigma offset against the win: the margin scaled with vdd (6.85 mV at the
       corner of least det slope), so the search could stop 0.94 dB below the peak; mismatch ran
       only at tt
     - major
     - the margin's drivers swing between vdd and vdd - I Rm, I a copy of the bias's 10 uA, so
       vdd drops out; cal_loss runs 8 samples at every corner; the margin sized for 5.2 mV at
       the least crossing
     - row cal_loss; ``make d1-run``; hold_margin at the corners and the crossings
     - run E (the detector's tap of 0.8, E1): cal_loss over 8 samples 0.12-0.59 dB at tt, 0.49-0.52 ss_cold, 0.43-0.45 ss_hot, 0.02-0.68 ff_hot; det's slope over the codes 15.0, 14.6, 11.7 and 11.5 mV/dB. run D: cal_loss 0-0.36 dB at tt, 0-0.10 ss_cold, 0-0.08 ss_hot, 0.01-0.42 ff_hot (run C, before T1: 0.04-0.35, 0-0.31, 0-0.61, 0.13-0.58). ``make d1-run``: 0.33, 0.13 and 0.02 dB (steps -15, 0, +15 fF). Upper side against the plan's 0.8 dB: open (below)
   * - D2
     - bond wires on vdd and vss: the tank's RF current returned only through the benches' ideal
       supplies; 2 nH would move the tank by 28 %
     - critical in silicon, invisible in every bench
     - a 46 pF vdd-vss MIM decap in the capbank cell beside the bank and the primary's return;
       every run between cells carries its L and R beside its C; the fixed MIM centred with them
     - ``make d2-run`` (cal at tt with 2 nH and 0.2 ohm on each of vdd and vss); row bank_centre
     - ``make d2-run``: best code 7 with the bond wires as without; gain 25.92 dB, NF 2.57 dB, S11 -10.25 dB, wake 1.650 us, loss 0.37 dB, every row met. run D: bank_centre 3-12
   * - D3
     - the kit's generator contacts M1's 0.15 um fingers at one end only: Rg 5.73 ohm, not the
       planned 1.12 ohm, and a test of the script's arguments would pass the wrong value
     - minor
     - Rg = 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120 = 5.73 ohm in the top, from the drawn gate
     - tests/test_rg.py reads M1's fingers and contacts from build/layout/lna.gds; lna_rg
     - tests/test_rg.py passes (120 fingers, one contact each, 60 at each end); NF 2.50 dB with Rg and 2.11 dB without at tt (lna_rg)
   * - D4
     - the binding rows were simulated without the pad the match was designed with (S11
       -27.9 dB in lna_rg, -17.4 dB in cal: two input networks)
     - major
     - the top holds the rfin pad (32 fF estimate) and the kit's ESD diodes (behind 2 ohm; since
       T1 the kit's ESD devices, with no Resd); lna_ac
       and lna_rg take the whole top; Lg 5.6 nH and Lsrc 1.6 nH tuned on the extracted core
     - rows gain, nf and s11 at every corner
     - run D with the pad in the top: gain 26.27-27.71 dB, NF 2.18-3.24 dB, S11 -20.7 to -18.7 dB at the four corners
   * - E1
     - det leaves the comparator's window once the detector is made safe: a gate biased low
       enough for 1 V of swing cuts the preamplifier's tail off at ss_cold, a body on the source
       lifts det to ~1.74 V at ff_hot where the follower stops following near -21 dBm; over -35
       to -10 dBm d swings from 0.07 to 1.25 V, so det spans ~0.9 V
     - major
     - the follower's gate AC-coupled from d by a MIM tap of 0.8 (Cc over Cc + Csh: the least
       AZ4 allows) and biased from vdb = 0.80 vdd (the bias cell's divider, off in power-down);
       its body on its source (an isolated p-well when drawn); a power-down clamp pulls pk to a
       threshold, so det settles from below. The window's budget is in doc/design_notes.md
       (peakdet, det's window); the preamplifier is unchanged
     - ``make b1-run`` prints det at -35 and -10 dBm and the follower's least drain-source at the
       four corners; cmp_trip and th_step at det's lowest (0.6 V) and highest (vdd - 0.2 V)
       level at every corner (rows cmp_trip, hold_settle; figures trip_mv_cmlo, trip_mv_cmhi,
       margin_mv_lo, margin_mv_hi); row det_settle (pd_step)
     - ``make b1-run`` (this issue's design, 2026-12-26): det 0.624 V (ss_cold) to 1.071 V
       (ff_hot) at -35 dBm and 1.451 V (ss_hot) to 1.743 V (ff_hot) at -10 dBm; the follower
       keeps 0.142 V (ss_cold) to 0.228 V (ff_hot) of drain-source at the crest. run E: cmp_trip's trip
       point -0.07 to +0.10 mV at 0.6 V and at vdd - 0.2 V at every corner (its row, at 1.0 V,
       holds 1 mV); th_step there: margin 5.61 to 7.14 mV, tracking error under 0.01 mV; det
       settles in 173-231 ns (row det_settle, limit 320). ``make range-run`` at tt:
       loss within 1 dB from -30 to -10 dBm (0.12 dB at -10 dBm, det's slope 85 mV/dB); 1.61 dB
       at -35 dBm, where det's slope (2.7 mV/dB) is under the margin: the low end waits for
       step 6a (signoff/pending, tone_range)
   * - E2
     - two decisions a code (offset cancellation by swapped inputs) break the four-cycle slot
       or bring kickback back
     - major
     - the comparator stores its own offset during WAIT (az, with trk high so held = det) on
       series MIMs after each of two resistive stages; no switch touches det or held, one
       decision a code, four cycles a code (architecture.md 6a; AZ1-AZ5 below)
     - rows cmp_trip (trip within 0.5 mV after az, 10 mV bench offset, worst of three common
       modes), cmp_trip_mismatch (8 samples a corner, 1 mV), cal_loss_aim (0.3 dB over 8 samples
       a corner), wake; the logic bench (az's window before the first strobe)
     - run I (the margin's divider): cal over 8 samples a corner, loss 0.024-0.13 dB at tt,
       0.04 dB at ss_cold, 0.016-0.16 dB at ss_hot (samples 5 and 8: 0.160 and 0.165 dB),
       0.07-0.08 dB at ff_hot, all under row cal_loss_aim's 0.3 dB (judged at every corner from
       run J, doc/failures.md 67); wake 1.641-1.654 us; one decision a code, four cycles a code
       (the logic bench). Run F (the mirror-fed rail): 0.02-0.13, 0.04, 0.02 and 0.02-0.16 dB
       (ff_hot from ``make o2-run``'s samples 1-8). cmp_trip after az: see AZ1
   * - E3
     - the new modes (low power, gain step) leak into the search: a halved vbn halves the
       hold's margin and slows det; the gain step cuts d's swing below the -35 dBm case
     - major
     - concerns the modes (architecture.md step 6b): the controller holds full bias and gain
       until done, vbn from a leg no mode changes. Not built here; no mode pin exists yet
     - none yet: cal and warm with each mode pin come with step 6b
     - open: not built (step 6b)
   * - E5
     - M2's gate on vdd rides d's swing through Cgd: gate to body 1.987 V at ff_hot, -25 dBm, and
       about 2.02 V at 1 V of swing; M2's drain-source vdd + A - n1
     - major
     - M2's gate from vcg = 0.89 vdd (0.2 V under vdd), the bias cell's divider, off in
       power-down (M2 off); with it the bank's gates on a 0.9 vdd rail and its off drains on
       0.5 vdd (an off drain at vdd read 2.02 V drain to gate at ff_hot), and the detector of E1.
       The first cut shared the detector's 0.80 vdd and cost 0.5 dB of gain (doc/failures.md 54)
     - project row device_voltage (benches/vstress.py: the largest gate-drain, gate-source,
       gate-body or drain-source voltage of any MOS device in the whole top at the best code and
       -25 dBm, every corner); ``make b1-run`` (the largest input within 1.98 V at each corner);
       rows gain, nf, s11, idd_pd at every corner
     - run E: row device_voltage 1.80 V at tt, 1.62 V at ss_cold and ss_hot, 1.98 V at ff_hot
       (limit 1.98 V) at the -25 dBm tone; gain 26.23-26.95 dB, NF 2.28-3.35 dB, S11 -19.76 to
       -19.08 dB at the four corners, idd_pd 0.71 uA at ff_hot. ``make b1-run``: every MOS device within 1.98 V up to -12.5 dBm at
       tt, ss_cold and ss_hot and to -10 dBm at ff_hot; above that M2's drain-source binds
       (2.04-2.14 V at -10 dBm; signoff/pending, device_stress_aim, the gain step of step 6b).
       At ff_hot the largest at the tone is 1.980 V, bank bit k's first inverter (vdd on its
       gate, 0.2 mV of RF on its drain); the device_voltage row reads to the mV, the transient's
       resolution at reltol 1e-3
   * - E4
     - a joined extraction that loses the tank's capacitance: signoff accepts half of Magic's
       capacitance (100 fF on d, about 3.5 codes), and gain compared at each netlist's own code
       hides it; a fixed MIM re-centred on such a netlist misplaces the tank
     - major
     - layout/join_fingers.py (``make joined``) joins each device's drawn fingers into one
       instance and keeps every extracted capacitor verbatim; the instance is m fingers of the
       drawn w with mult = m, not the schematic's w = 600, nf = 120, which simulated 0.3 dB
       low (the kit's per-instance body network, doc/failures.md 46); signoff simulates it
       through the cells' ``extracted`` path
     - tests/test_joined.py (every net's capacitance and junction area within 1 % of Magic's,
       168 lna fingers to 2 instances); ``make e4-run`` (.ac and .noise at the 16 codes on both
       netlists at the four corners)
     - tests/test_joined.py passes; ``make e4-run``: best code 7, 3, 3, 12 on both netlists at
       tt, ss_cold, ss_hot, ff_hot, gain, NF and S11 at code 7 equal to 0.001 dB; one
       small-signal run 1.0 s against 3.5 s
   * - T1
     - the transients read the gain at the tone off .ac and moved with the solver's settings
       (0.2-0.3 dB at -25 dBm, 2 dB at -50 dBm), so the search's chosen code and cal_loss carried a
       bench error of their own size
     - major
     - cause found: the kit's plain ESD diode models put about 1e-9 ohm inside each junction;
       the pad now takes the kit's ESD devices (no inner resistance, 1.11 ohm outside), and the
       transients run at the step that ``make step-run`` chose (trapezoidal, reltol 1e-3, 15 ps;
       doc/failures.md 44, 45)
     - ``make step-run`` (gain at -35 and -25 dBm against reltol and step beside .ac and a
       reltol 1e-5 reference at tt and ff_hot; the cal at its settings and at the reference's);
       row tran_gain_error (the gain at -25 dBm at the cal's settings against the reference at
       every corner, within 0.1 dB)
     - ``make step-run`` (on commit ca3d0f9's tree): at the cal's setting the gain at the best
       code reads 0.043 dB (tt) and 0.027 dB (ff_hot) over the reference at -25 dBm, 0.025 and
       0.012 dB at -35 dBm; three codes under the best 0.12 dB (tt, code 4) and 0.072 dB
       (ff_hot, code 9); 20 ps reads 0.24 dB there. The cal chose code 8 at ff_hot as the
       reference did, but 4 at tt against the reference's 7 (det - held at code 7's decision
       -1.06 mV against +0.68 mV): open, signoff/pending search_code_settings, with the attempts.
       One cal transient 149 s at the cal's setting, 741 s at the reference's. Run D:
       row tran_gain_error 0.043, 0.063, 0.064 and 0.028 dB at tt, ss_cold, ss_hot and ff_hot
   * - T2
     - the cal transient stopped at -15 and -10 dBm ("timestep too small" where the pad crosses
       -0.1 V with the bias off), so the tone range above -25 dBm was unknown
     - major
     - cause found: ngspice 45 continues a junction's sidewall charge past fcs * php from the
       bottom junction's F1, a 0.275 fC step at 0.1 V forward in the kit's pw2nd; each pad
       diode's sidewall is a diode of its own beside the kit's device (doc/failures.md 43)
     - project rows esd_cross (a transient through the transition runs to its end), esd_c_match
       and esd_i_match (C and DC current against the kit's whole devices) at every corner; fault
       pad_sidewall_dropped (caught by esd_c_match); ``make range-run``
     - ``signoff sim`` esd_pad at the four corners: runs to 41 ns, C within 1.3 ppm, current
       within 0.15 %; the fault stops at 5.0 ns. cal at -25 dBm, tt: every figure as before.
       ``make range-run``: loss within 1 dB from -30 to -10 dBm, 1.69 dB at -35 dBm. A 10 ps step
       still stops at 100 ns (doc/failures.md 45, cause not found)
   * - AZ1
     - output offset storage leaves the StrongARM's offset, and one stage's gain of 6-9 cannot
       bring it under 0.5 mV at ss_hot (1.4 mV at tt, 1.8 mV at ss_hot, 3 sigma)
     - major
     - two resistively loaded stages (80 and 120 kohm), each stored on its own 300 fF Caz pair
       in one az window, Caz1's switches opening about 10 ns before Caz2's; A_eff 59 at ss_hot,
       83 at tt (doc/design_notes.md, comparator)
     - rows cmp_trip and cmp_trip_mismatch at every corner; fault cmp_az_never_closes (caught by
       cmp_trip); ``make az1-run`` (cmp_trip over 30 samples at ss_hot)
     - ``make az1-run`` (commit 4f09f68's comparator, 2026-12-26): over 30 samples at
       ss_hot the trip point after az reads mean +0.05 mV, |mean| + 3 sigma 0.31 mV at 1.0 V,
       0.41 mV at 0.6 V and 0.35 mV at vdd - 0.2 V (range -0.23 to +0.33 mV): the 0.5 mV aim
       met. A_eff 59 at ss_hot, 83 at tt. The fault reads -10.2 mV at tt (``signoff sim`` on a
       patched copy). CI's rows: ``signoff sim`` cmp_trip at tt and ff_hot over 8 samples (4f09f68):
       nominal +0.046 and +0.046 mV at all three common modes, the samples -0.14 to +0.14 and
       -0.14 to +0.23 mV; ss_cold over 8 samples -0.16 to +0.26 mV (the az-cmp branch's
       staircase, the same comparator). CI's rows cmp_trip and cmp_trip_mismatch read them at
       every corner
   * - AZ2
     - the margin's own mismatch does not shrink with the margin (Cm1 - Cm2 cut to 1.56 fF at
       1.2 V: 0.33 mV sigma); the loop's margin ran 0.98-1.38 times cmp_kick's, cause not found
       (pending d1_loop_margin)
     - major
     - Cm1 - Cm2 kept at 6.15 fF, vm lowered to 0.39 V, now a ratio of two poly resistors
       (vdd Rt / (Rt + Rb), cut in power-down by an nfet on vbn; first two sink units into Rm,
       whose mirror spread it: doc/failures.md 66), the plates
       switched by pfet pass gates from a non-overlapping pair; cmp_kick takes vbn from the bias
       cell. Cause of the ratio found: held, floating, follows det through the comparator's
       input pair by f = 6.5 % of det's move, and k1_margin_mv adds f times det's move from code
       0 to code 1 (doc/design_notes.md, trackhold); cal prints held_follow_pct and
       k1_margin_own_mv. Row hold_margin's window set from the budget, 1.2-2.2 mV
     - row hold_margin at every corner; ``make az2-run`` (th_step over 30 samples at ss_hot,
       cmp_kick at the four corners); cal's k1_margin_own_mv at every corner
     - the cause of the ratio found and shown at every corner: cal's k1_margin_own_mv
       (k1_margin_mv less held's follow of det) against cmp_kick's steady margin reads 1.70 /
       1.68 mV at tt, 1.40 / 1.41 at ss_cold, 2.04 / 2.06 at ss_hot, 1.75 / 1.72 at ff_hot
       (held_follow_pct 6.5, 5.4, 5.4 and 8.3; run F's nominal cal); with the divider 1.75 /
       1.74, 1.71 / 1.72, 1.57 / 1.59 and 1.97 / 1.94 mV (``signoff sim`` cal, nominal). The
       margin's spread: ``make az2-run`` (th_step over 30 samples at ss_hot) first read sigma
       0.27 mV (3 sigma 0.82 mV against the 0.3 mV aim), 0.99 correlated with vm, whose mirror
       moved I in vm = I Rm by about 11 % sigma; with the divider, sigma 0.042 mV at det 0.6 V
       and 0.092 mV at vdd - 0.2 V (3 sigma 0.125 and 0.277 mV: the aim met), vm sigma 3.2 mV.
       Row hold_margin: 1.74, 1.72, 1.59 and 1.94 mV at tt, ss_cold, ss_hot and ff_hot
       (``make az2-run``'s cmp_kick), inside 1.2-2.2 mV. The budget, term by term, in
       doc/design_notes.md: E = 1.01, 0.95, 1.15 and 1.14 mV under the margin at every corner;
       the loss bound (M / (1 - f) + E) / slope 0.19, 0.19, 0.24 and 0.28 dB, under 0.3 dB
   * - AZ3
     - decision noise is not in the budget, and CI's transients cannot see it (about 0.2 mV
       rms by hand at 85 C)
     - major
     - a noise line in the budget from a .noise of the comparator referred to its input (bench
       cmp_noise), held's kT/C and det's noise; a seeded Gaussian source (trrandom, from the
       run's seed) in series with det into the comparator, sized from it
     - ``signoff sim`` cmp_noise at ss_hot and ff_hot; ``make az3-run`` (cal at ss_hot, nominal
       and 8 samples, 200 uV every 20 ns: 126 uV rms through the 10 MHz noise bandwidth)
     - cmp_noise (4f09f68): 82, 65, 96 and 99 uV rms at the input at tt, ss_cold, ss_hot and
       ff_hot; with held's kT/C and det's noise, 3 sigma 0.33, 0.27, 0.37 and 0.38 mV, a line of
       the budget (doc/design_notes.md). ``make az3-run`` (2026-12-26): 8 samples at ss_hot
       with the seeded noise source, each code 2 against a best of 3 as without it, losses
       0.015-0.019 dB; its first try stopped at 60 ns (doc/failures.md 62)
   * - AZ4
     - the budget used the old detector's slope; step 4's detector may cut it (7.5 mV/dB at
       ff_hot, -25 dBm; 1.45 mV/dB at tt, -35 dBm by hand)
     - major
     - det's slope is a budget line at -25 and -35 dBm at each corner (doc/design_notes.md, the
       search's budget); the tap of 0.8 kept (E1)
     - ``make az4-run`` (pd_step at the four corners, -25 and -35 dBm swings); ``make range-run``
       at tt and ff_hot; cal prints det_slope_mv_db over the codes
     - ``make az4-run`` (commit 4f09f68's detector, unchanged since E1; 2026-12-26):
       det's slope at d's -25 dBm swings (0.15 and 0.25 V) 10.4 / 19.9 mV/dB at tt, 11.2 / 20.7
       at ss_cold, 9.8 / 19.6 at ss_hot, 9.6 / 18.9 at ff_hot; at the -35 dBm swings (0.047 and
       0.079 V) 1.63 / 3.81, 1.99 / 4.35, 1.06 / 3.42 and 1.39 / 3.39 mV/dB. Over the 16 codes
       in the nominal cal (-25 dBm): 14.97 (tt), 14.59 (ss_cold), 11.70 (ss_hot), 11.58 mV/dB
       (ff_hot). Range: ``make range-run`` (2026-12-26): within 1 dB at all six powers
       from -35 to -10 dBm at tt and at ff_hot; the 0.3 dB aim met except at -35 dBm at tt
       (0.58 dB, det's slope over the codes 2.6 mV/dB) and 0.30 dB at -35 and -30 dBm at ff_hot
       (1.8 and 5.1 mV/dB). tone_range is closed
   * - AZ5
     - a controller that skips az on a warm wake searches on the whole offset when nothing is
       stored (warm = 1 from rst_n) or warm falls during WAIT
     - major
     - az runs in every WAIT, warm or not; the controller reads warm only at WAIT's last edge;
       pd and rst_n drop az at once (doc/design_notes.md, controller)
     - the logic bench (each search's first strobe after a whole az window in the same wake,
       warm = 1 from rst_n, warm toggled in WAIT; az never with a strobe; dropped by pd and
       rst_n); ``make az5-run`` (cal at ff_hot with warm = 1 from rst_n)
     - the logic bench (run F): 0 failures, az checked in every wake. ``make az5-run``
       (2026-12-26, the design of commit 4f09f68): warm = 1 from rst_n at ff_hot, an az window
       of 320 ns ending 40 ns before the first strobe, then the search: code 10 against a best
       of 12, 0.075 dB, wake 1.641 us, as the cold wake with warm = 0
   * - PD1
     - clk running while pd is high: the controller's flops switch; powered-down current
       over 5 uA
     - major
     - datasheet, Ports: clk stopped while pd is high
     - row idd_pd, controller cosimulated (draws no current)
     - clock stopped: 0.95 uA, run J; running: fails

The margin's budget (D1 and case 1)
-----------------------------------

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
can stop below the peak; the budget is 0.8 dB at the corner of least slope, inside the 1 dB
limit. In run C the margin as the comparator sees it is 6.20 mV at tt, 6.53 at ss_cold, 6.67 at ss_hot and 5.90 at ff_hot, and det's slope over the 16 codes is 18.6, 17.8, 15.0 and 13.7 mV/dB: the upper side is (5.90 + 4.5) / 13.7 = 0.76 dB at ff_hot and (6.67 + 4.5) / 15.0 = 0.74 dB at ss_hot, inside the budget.

The loop's margin, open (signoff/pending, d1_loop_margin). In the whole circuit the held level at
the k = 1 decision stands above det's tracked level by more than cmp_kick's steady margin
(cal's k1_margin_mv in run D: 7.86 tt, 6.38 ss_cold, 7.43 ss_hot and 8.15 mV ff_hot; 5.86-8.87 mV
over every run; up to 2.25 mV more; run C gave the same within 0.02 mV at the corners); at trk's fall det also takes a +3.7 mV kick that decays
within about 10 ns (cal waveform, ff_hot, run B). Read with that margin, the upper side at ff_hot
is (8.15 + 4.5) / 13.7 = 0.92 dB: inside the 1 dB limit, over the 0.8 dB budget. The losses
measured with 4.5 mV against the win (``make d1-run``) stayed at or under 0.33 dB. The cause is
not found; offset cancellation by two decisions per code is not built.

Since the detector's tap of 0.8 (E1), det's slope over the codes is lower: in run E's nominal cal
15.0 mV/dB at tt, 14.6 at ss_cold, 11.7 at ss_hot and 11.5 at ff_hot, with k1_margin_mv 7.71,
6.31, 7.32 and 7.90 mV. Read so, the upper side at ff_hot is (7.90 + 4.5) / 11.5 = 1.08 dB at 3
sigma, over the 0.8 dB budget and the 1 dB limit; over run E's 8 samples the worst loss there is
0.68 dB. At the ss corners no code beats code 0 by the margin (codes 0 to 3 lie within 0.5 dB), so
the search keeps code 0, 0.43-0.52 dB under the best. Both wait for the auto-zeroed search
(architecture.md 6a), which cancels the offset and shrinks the margin (signoff/pending,
d1_loop_margin).

Since the auto-zeroed search (step 6a, AZ1-AZ5): the comparator's offset is stored, the margin is
about 1.7 mV and its budget, term by term at each corner, is in doc/design_notes.md (the
search's budget); row hold_margin's window is 1.2-2.2 mV. The loop's margin is explained (AZ2):
held, floating, follows det through the comparator's input pair by 5-8 % of det's move, and
k1_margin_mv adds that share of det's move from code 0 to code 1; taken out
(k1_margin_own_mv), the loop's margin equals cmp_kick's within 0.03 mV at the four corners.
d1_loop_margin is closed.

Run records
-----------

Each recorded run below ran once, on the date and the design named with it.

**The auto-zeroed search (step 6a).** Each on the design of commit 4f09f68, 2026-12-26, beside
run F on the same 8 cores.

``make az1-run``: cmp_trip over 30 samples at ss_hot after az, |mean| + 3 sigma 0.31 mV
(1.0 V), 0.41 mV (0.6 V) and 0.35 mV (vdd - 0.2 V); every sample trips once. ``make az2-run``:
th_step over 30 samples at ss_hot, margin_mv_lo 2.25 mV mean, sigma 0.27 mV; margin_mv_hi 2.55
mV, sigma 0.31 mV (the 0.3 mV aim missed: vm's spread); cmp_kick's steady margin 1.678 (tt),
1.407 (ss_cold), 2.060 (ss_hot) and 1.720 mV (ff_hot), vm 387, 296, 451 and 392 mV. Again on
the trackhold with vm from a divider (2026-12-26, after run H): margin_mv_lo 1.70 mV mean, sigma
0.042 mV; margin_mv_hi 2.00 mV, sigma 0.092 mV (3 sigma 0.277 mV: the aim met); vm 351-365 mV,
sigma 3.2 mV; cmp_kick's steady margin 1.736, 1.719, 1.589 and 1.937 mV, vm 397.6, 357.7, 357.8
and 435.7 mV. ``make az4-run``: in the AZ4 row above. ``make az5-run``: in the AZ5
row above. ``signoff sim`` cmp_noise at the four corners: 82, 65, 96 and 99 uV rms referred to
the input, noise bandwidth 12.9, 10.6, 10.1 and 16.3 MHz.

``make step-run``: the tone's gain at the cal's settings against the reltol 1e-5 reference at
-25 dBm 0.033 dB at tt (row cal_settings_error of runs/step.toml); the search, nominal and two
samples at tt and ff_hot, at CI's settings against reltol 1e-5: tt nominal code 5 / 5 (0.000 dB
apart), sample 1 5 / 7 (+0.128 dB), sample 2 6 / 5 (-0.100 dB); ff_hot nominal 10 / 11 (+0.055
dB), sample 1 10 / 10 (0.000), sample 2 10 / 11 (+0.056). Two of six over 0.1 dB
(signoff/pending, search_code_settings); every loss at both settings under 0.13 dB. Again with
the margin's divider (commit aa0cfda's circuits, 2026-12-26, beside run J): the tone's gain
0.033 dB (tt) and 0.029 dB (ff_hot) from the reference; the search at CI's settings against
reltol 1e-5: tt nominal code 6 / 5 (-0.098 dB), sample 1 6 / 5 (-0.101 dB), sample 2 6 / 5
(-0.100 dB, over by its unrounded figure); ff_hot nominal 10 / 11 (+0.055 dB), sample 1 10 / 11
(+0.057), sample 2 10 / 10 (0.000). Two of six just over 0.1 dB, CI's settings the closer to the
best code at tt. The step study's tone gain at code 4 reads 0.116 dB (tt) and 0.079 dB (ff_hot)
from the reference, against 0.033 and 0.029 dB at the best code: the solver's error moves from
code to code by about 0.08 dB, as much as the top codes' spacing, which is why it picks among
them.

``make range-run``: tt, -35 to -10 dBm in 5 dB steps: codes 3, 6, 5, 5, 6, 6 against a best of
7, losses 0.578, 0.025, 0.123, 0.123, 0.025, 0.025 dB (det's slope over the codes 2.6, 7.1, 15,
30, 55, 85 mV/dB); ff_hot: codes 8, 8, 10, 10, 10, 10 against 12, losses 0.300, 0.300, 0.075,
0.075, 0.075, 0.075 dB (1.8, 5.1, 11.6, 22.7, 40.7, 61.8 mV/dB).

``make o2-run`` (30 samples at ff_hot, the corner of least det slope): codes 9 to 11 against a
best of 12, worst loss 0.164 dB (sample 5, code 9), every other sample 0.02-0.08 dB;
k1_margin_own_mv 1.39-2.41 mV. Samples 1-8 carry CI's seeds, so they stand for run F's ff_hot
samples, which run F did not reach.

``make az3-run`` (8 samples at ss_hot, a trrandom source of 200 uV every 20 ns in series with
det into the comparator, 126 uV rms through its 10 MHz noise bandwidth): codes 2 against a best
of 3 in every sample, losses 0.015-0.019 dB, k1_margin_mv 1.84-2.70 mV.

``make b1-run`` (runs/b1.toml and the model bench; this issue's design, on 2026-12-26): the whole
circuit as transistors on the extracted core at its best code (7 at tt, 3 at ss_cold and ss_hot,
12 at ff_hot), -35 to -5 dBm in 2.5 dB steps, at the four corners.

.. list-table::
   :header-rows: 1

   * - corner
     - input P1dB, transistors
     - input P1dB, model
     - every MOS device within 1.98 V up to
     - first over 1.98 V
     - det at -35 / -10 dBm
     - follower's least drain-source
   * - tt
     - -8.2 dBm
     - -6.3 dBm
     - -12.5 dBm
     - M2 d-s 2.038 V at -10 dBm
     - 0.844 V / 1.616 V
     - 0.176 V
   * - ss_cold
     - -8.8 dBm
     - -7.6 dBm
     - -12.5 dBm
     - M2 d-s 2.138 V at -10 dBm
     - 0.624 V / 1.470 V
     - 0.142 V
   * - ss_hot
     - -8.7 dBm
     - -7.2 dBm
     - -12.5 dBm
     - M2 d-s 2.026 V at -10 dBm
     - 0.692 V / 1.451 V
     - 0.162 V
   * - ff_hot
     - -8.1 dBm
     - -6.5 dBm
     - -10.0 dBm
     - M2 d-s 2.137 V at -7.5 dBm
     - 1.071 V / 1.743 V
     - 0.228 V

Before this issue (commit 0e804d2's files): P1dB -9.91 dBm (tt) and -9.32 dBm (ff_hot); at -25
dBm the detector follower's gate to body read 2.00 V at tt and 2.15 V at ff_hot, and the off bank
switches' drain to gate 2.02 V at ff_hot already at -35 dBm, so no input kept every device within
1.98 V at ff_hot.

``make range-run`` (cal at tt at six tone powers, three at a time; this issue's design on the
extracted core, before bank bit k's first inverter widened from 0.42 to 2 um, which moves no
figure of the search; 2026-12-26): -35 dBm, code 0 against a best of 7, 1.61 dB lost (det's
slope 2.7 mV/dB, no code beats the margin: a miss); -30, -25 and -20 dBm, code 4, 0.31 dB;
-15 and -10 dBm, code 5, 0.12 dB (det's slope 85 mV/dB at -10 dBm). Every transient ran to its
end. Before this issue's detector (commit faf3f63's tree): 1.69, 0.64, 0.36, 0.04, 0.16 and 0.64
dB, det 27 mV under vdd at -10 dBm; before T2 (commit 49a1e87) -15 and -10 dBm stopped in
their first 70 ns.

``make crossings-run`` (runs/crossings.toml, SIGNOFF PASS, 13 of 13 rows; this issue's design,
2026-12-26): the block benches at ss -40 C 1.62 V with poly and MIMs nominal (x_ss_cold_nom),
ff 85 C 1.62 V (x_ff_hot_lv), ss 85 C 1.62 V with poly and MIMs low (x_ss_hot_rclow) and ff 85 C
1.98 V with them high (x_ff_hot_rchigh), the core extracted.

================  =========  =========  =========  =========
figure            ss_cold    ff 1.62 V  ss R/C     ff R/C
                  nominal               low        high
================  =========  =========  =========  =========
gain, best code   27.03 dB   25.35 dB   25.95 dB   27.16 dB
NF, code 8        2.33 dB    3.10 dB    3.45 dB    2.71 dB
S11, code 8       -25.2 dB   -16.3 dB   -20.6 dB   -25.5 dB
best code         7          12         12         3
hold margin       5.97 mV    5.40 mV    5.27 mV    7.42 mV
hold settling     11.7 ns    8.4 ns     9.2 ns     11.9 ns
det settling      201 ns     169 ns     136 ns     211 ns
idd_pd            0.0001 uA  0.35 uA    0.008 uA   0.71 uA
bank half-span    20.4%      19.5%      19.0%      22.1%
M1 (replica)      4.76 mA    5.99 mA    4.70 mA    5.99 mA
================  =========  =========  =========  =========

The first crossings run, before the margin was raised, missed hold_margin at ss with poly and
MIMs low (4.91 mV against 5.2 mV); the case is kept as the crossings' hold_margin row, and the
mend is in doc/failures.md (21).

``make d1-run`` (cal at ff_hot, 4.5 mV of comparator offset against the win, the fixed MIM stepped
by -15, 0 and +15 fF, half the LSB's switched capacitance; Rb 7.5 kOhm): code 8 / best 12, loss
0.33 dB; code 9 / 12, 0.13 dB; code 10 / 11, 0.02 dB.

``make d2-run`` (cal at tt, 2 nH and 0.2 ohm of bond wire on each of vdd and vss; Rb 7.5 kOhm):
code 4, best 7, loss 0.37 dB, gain 25.92 dB, NF 2.57 dB, S11 -10.25 dB, wake 1.650 us. The vss
bond wire also sits in the source coil's return, so S11 falls from -20.7 dB; held ends 14 mV below
det (supply bounce on the sensing), which the search survived.

On the first cut's schematic netlists (run A, before the drawn core): ``make o4-run`` (the
controller built with WAIT = 40 cycles) gave a wake of 2.132 us at tt, the wake row missed as it
must be; ``make o2-run`` (8 mismatch seeds at ss_hot) lost 0.068-0.272 dB; ``make case1-run``
(a 5 mV adverse offset at ss_hot) chose code 1 against a best of 2, 0.07 dB; ``make l3-run`` (a
5 ns pd pulse at k = 7): 7 strobes before the pulse, 16 after, no done before it, done 1.656 us
after it. Until T1 they were not repeated on the extracted core.

``make l3-run`` again on the extracted core, on commit 1a072b9 (after T1: the joined netlist, the
kit's ESD devices, 15 ps): 7 strobes before the pulse, 16 after, no done before it, done 1.656 us
after it, code 4. The others above were not repeated.
