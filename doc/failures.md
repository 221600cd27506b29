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

## RF path (first cut)

5. **Gain and swing too high.** Symptom: the first cut (M1 360 um, no Q-spoiling resistor) gave
   32.5 dB and 402 mV on d at an off-centre code, more when centred (lna_ac, tt), over the plan's
   0.3 V swing on d (finding B1). Cause: an effective fT near 19 GHz and a tank Rp near 200 ohm.
   Fix: M1 widened to 600 um (lower fT at the same 4.5 mA) and a 1 kOhm poly resistor across the
   primary (Rq): 26.9 dB and 212 mV at tt (lna_ac, tt). It flattens the gain over the codes (1.8 dB
   span at tt), so det moves less per code.
6. **`m=` is ignored on the kit's poly resistors.** Symptom: res_high_po_1p41 l=3.14 m=4 measured
   1001 ohm, not 250 (a DC check deck). Cause: the resistor is a nested subcircuit, which does not
   pass m on. `m` works on the MIM and the FETs. Fix: no `m` on resistors; parallel resistors are
   separate instances.
7. **A series loss in the source coil debiased M1.** Symptom: about 0.4 mA less in M1 (lna_ac, tt).
   Cause: Q 6 modelled as a series resistor dropped 12 mV of DC on M1's source. Fix: the loss is a
   parallel 184 ohm across Lsrc, which has the same Q at f0 and no DC drop.
8. **vbn carried 5.3 uA, not 10.** Symptom: the detector's bias contract (10 uA per W=2 L=1 unit)
   missed (an operating point of the bias). Cause: the 1.5 um feed device ran low. Fix: 2.8 um: 10.3
   uA.

## Comparator (first cut)

9. **Kickback made inp always win.** Symptom: out = 1 at inp - inn = -6 mV (a debug trip deck,
   tt). Cause: the input pair's channel charge dipped both gates about 0.1 V at clk's rise; inp
   refilled through its 2 kOhm source within the decision, held did not; a floating tail crept up in
   reset and left -11 mV on held. Fix: 5 kOhm + 1 pF on each gate inside the comparator, and the
   tail precharged to vdd in reset: trip point within 0.15 mV of zero (cmp_trip, tt).
10. **Hysteresis from a NAND SR latch.** Symptom: out kept its last state at -5 to -6 mV. Cause: the
    NAND latch loads the StrongARM's two outputs differently with its state. Fix: identical
    inverter buffers on both outputs, then a NOR latch.
11. **Latch mismatch above the pair's.** Symptom: offset sigma 1.92 mV against 1.22 mV from the
    pair alone (an 8-seed mismatch copy of the trip deck, tt). Cause: 4/0.5 latch devices. Fix: 8/1
    latch devices: 1.60 mV sigma, 3 sigma 4.8 mV, still over the 4.5 mV budget.

## Whole circuit

12. **The search never found a win: loss 1.68 dB at tt.** Symptom: code = 0, best_code = 7,
    loss_db = 1.684, wins = 0 (`signoff sim signoff/bistack_lna.toml cal --corner tt`, first
    comparator). At slot 0 det and held agreed at the decision (0.04 mV), but in cycle 3 (stb low,
    the StrongARM resetting, trk still high) both rose about 21 mV, and held kept it when trk fell:
    held - det settled at 21 mV, 1.2 dB at det's 17 mV/dB, above every later code. Cause: the
    comparator's decision draws charge from its inputs through its 5 kOhm/1 pF networks and gives it
    back at reset; the peak detector refills a dip fast (follower) but drains an excess only through
    its 20 uA sink, so the pair of kicks is rectified into an upward shift of det, and held tracks
    it in cycle 3, where the protocol tracks (k = 0 and every winning code). The comparator's own
    benches, on ideal sources, could not show it. Fix: see the comparator's second cut below.

## Controller

13. **A longer WAIT came out shorter.** Symptom: built with N_WAIT = 40 for the O4 run, the
    controller finished earlier (done 1.48 us after pd) than with 16 (1.64 us) (`make o4-run`,
    tt). Cause: the WAIT counter was 5 bits wide, so N_WAIT - 1 = 39 wrapped to 7. Fix: the counter's
    width is $clog2(N_WAIT), and tests/cases/cal_ctrl_reset_tb.sv now checks that the first track
    window after a release is exactly (N_WAIT + 4) cycles (it fails on the old counter at 40).
    Fixed by the comparator's second cut (a continuous preamplifier whose static gates take no
    switching charge from det or held): det moves -0.05 mV over ten strobes against an idle copy,
    held - det 0.005 mV before trk falls (cmp_kick, tt); the search then chose code 4 against a
    best of 7, loss 0.39 dB (`signoff sim signoff/bistack_lna.toml cal --corner tt --samples 0`).

## Comparator (second cut) and the hold around it

14. **Input capacitance against offset.** Symptom: a wider, shorter preamp pair raised the input
    capacitance instead of lowering it: 24/2 gave 0.17 pF and 48/1 0.20 pF (.op/.ac of scratch
    copies of the trip deck, tt). Cause: the capacitance goes with W*L, plus Cgd's Miller part, which
    grows with W and the gain. Fix: 20/2 lvt, 0.143 pF (cin_ff, cmp_trip), 3 sigma offset 4.3 mV
    over 8 seeds at tt (a mismatch copy of the trip deck).
15. **The preamp's input diluted the hold's margin.** Symptom: the margin as the comparator sees it
    fell to 4.85 mV at ss_hot and 5.38 mV at tt (cmp_kick), under the 5.23 mV budget of offset,
    pedestal, droop, ripple and kickback. Cause: the preamp's 0.143 pF joined the hold's total
    capacitance, which divides the margin step. Fix: the margin pair's difference raised from 3.81 to
    4.32 fF (Cm2 1.53 x 4.47 um, perimeter kept): 5.61 mV at ss_hot (cmp_kick, ss_hot).
16. **Hold settling missed 15 ns at ss_cold with the comparator's load.** Symptom: th_step with the
    real comparator on det and held gave 15.4 ns at ss_cold (th_step, ss_cold); the block bench had
    had the hold alone. Cause: the preamp's 0.14 pF on held, against the switch's on-resistance at
    1.62 V and -40 C. Fix: switch nfet 4 -> 5 um and pfet 6 -> 8 um (dummies at half): 13.9 ns at
    ss_cold, 13.7 ns at ss_hot (th_step).
17. **The preamp broke the powered-down current.** Symptom: idd_pd 21.8 uA at ff_hot, limit 5 uA
    (`signoff run signoff/bistack_lna.toml`, ff_hot; 0.57 uA with the first comparator). Cause: the
    preamp's resistor reference and tail ran from vdd whatever pd said, and the plan's comparator
    has no pd pin. Fix: the preamp runs only while strobes come (a strobe charges an enable node
    that leaks away in 0.3 us): 0.75 uA at ff_hot (supply, ff_hot). Its wake at the k = 0 strobe,
    whose decision the controller does not use, draws about 32 fC from det and held; the trip bench
    now wakes it before the judged decisions, and the cost at k = 0 stays on signoff/pending
    (k0_wake_margin).
18. **Finding L2 missed at ss_cold: held left low at k = 0.** Symptom: held - det when trk falls at
    k = 0 was -1.26 mV at ss_cold and -0.81 mV at ss_hot (limit 1 mV), and the k = 1 decision saw
    2.8-2.9 mV of margin instead of 5.6 mV (`signoff run`, cal at each corner). Cause: the preamp's
    wake at the k = 0 strobe draws about 32 fC from each input (its pair's source falls under the
    gates' Cgs); det's detector refills that slowly in the cold, and held tracks det 40 ns before
    trk falls. Fix (attempt 2): an equal MIM from a clean copy of the enable to each input gives the
    charge back at the wake (2.8 um square: -0.73 mV at ss_cold; 3.8 um square: -0.26 mV at ss_cold,
    -0.32 mV at ss_hot, -0.09 mV at tt; `signoff sim ... cal --corner ss_cold --samples 0`). The
    k = 1 decision still sees 4.2 mV at ss_hot (signoff/pending, k0_wake_margin).

## Corner closure and the drawn core (issue 6)

19. **The comparator's wake left the k = 1 decision short of margin.** Symptom: 4.2 mV of hold
    margin at the k = 1 decision at ss_hot against 5.45 mV in steady state (`signoff run`, cal,
    earlier landing). Cause: the preamp woke on the k = 0 strobe; its turn-on charge was given back
    by fixed MIMs, not exactly. Fix: the comparator has a pd pin; its preamp and reference run from
    pd's release and settle during WAIT; the strobe-activity enable and the MIMs are gone. cal's
    k1_margin_mv (held at the k = 1 strobe against det when trk fell) is now 6.34 (ss_cold) to
    8.09 mV (ff_hot), within 0.2 mV of cmp_kick's steady margin or above it (run B of
    doc/design_review.rst).
20. **The hold's margin followed vdd** (finding D1): 5.45 mV at ss_hot, 6.85 mV at ff_hot, where
    det's slope is least. Fix: the margin drivers swing between vdd and vml = vdd - I Rm, with I a
    copy of the bias's 10 uA (vbn): 5.50 (ff_hot) to 6.21 mV (ss_hot) (cmp_kick), vdd no longer in it.
21. **The margin missed 5.2 mV at a crossing.** Symptom: 4.91 mV at ss with poly and MIMs low,
    7.10 mV at ff with them high (`make crossings-run`, hold_margin). Cause: I Rm follows the poly
    corner (+-15%); at the specification's corners the mirror's current moves against it, at the
    crossings it need not. Fix: Cm1 - Cm2 from 5.75 to 6.15 fF (Cm2 2.246 x 5.754 um): 5.28 mV at
    that crossing, 5.90 to 6.67 mV at the four corners (cmp_kick); and Rq from 1.0 to 1.6 kOhm
    (l 5.5 um), for 7% more swing on d and a steeper det at ff_hot, where the margin's upper side
    is tightest.
22. **The margin's rail bump read as droop.** Symptom: th_step's droop_mv 0.82 mV over 1.3 us at
    tt (was 0.005). Cause: the falling driver dumps ~25 fC into vml (0.5 pF), which recovers through
    Rm in ~10 ns; held follows through Cm2 for the first ~60 ns after trk falls, 0.02-0.08 mV of it
    left at the decision 40 ns later. Fix: droop is measured from 60 ns after the fall, the margin
    at the decision's time (40 ns): droop 0.006-0.009 mV (th_step, four corners).
23. **ngspice's operating point put M1 at 3.4 mA, not 4.4.** Symptom: 17 mV across Rb, which carries
    no DC, and 2.3 uA entering the pad node with nowhere to leave (op of lna_ac on the extracted core,
    tt); the schematic top read 19% more or less current in the same mirror from deck to deck.
    Cause: with the pad's ESD diodes on rfin, ngspice reaches the operating point by gmin stepping
    and stops on an unbalanced solution at that node (three 0 V probes at rfin gave three different
    currents; neither reltol, abstol, gmin nor source stepping mended it). Fix: the diodes' series
    resistance (2 ohm, an estimate) in the pad model gives the balanced solution; cal_ac prints Rb's
    drop and fails over 1 mV.
24. **Extraction moved the tank below code 0.** Symptom: best code 0 at tt and the ss corners, 3 at
    ff_hot (lna_ac, extracted core, 21 um fixed MIM). Cause: about 0.2 pF of wiring on d (the
    lna's d to n1 42 fF, the bank's plate parasitics 64 fF, the runs). Fix: fixed MIM 18.3 um:
    best code 7 (tt), 3 (ss_cold, ss_hot), 12 (ff_hot); 17.5 um gave 9/5/15, 16 um 13/8/15 (lna_ac).
25. **The input match moved with the drawn gate.** Symptom: Im(Zin) +12 to +19 ohm at 2.44 GHz
    with Lg 6.6 nH (lna_ac, extracted). Cause: the drawn gate's wiring adds ~0.12 pF on g. Fix: Lg
    5.6 nH: S11 -29.5 dB at tt, -19.8 dB at ff_hot (lna_ac).
26. **M1's gate resistance was planned at both ends.** Symptom: Rg 1.12 ohm in the top (finding
    D3). Cause: the kit's generator contacts a 0.15 um finger at one end only. Fix: Rg = 5.73 ohm,
    recomputed from the built layout by tests/test_rg.py; it costs 0.39 dB of NF at tt and 0.44 dB
    at ss_hot, NF 2.50 and 3.30 dB (lna_rg, extracted core, Rb 6.2 kOhm).
27. **vg missed C1's 1% at the end of WAIT at ss_hot.** Symptom: -0.98% at ss_hot and down to
    -1.13% over its mismatch samples (cal's vg_err_pct, run of 2026-12-25 before this fix). Cause:
    the pad, its ESD diodes and the drawn gate's wiring add ~0.2 pF to the gate node, and the poly
    is 14% high there: Rb's time constant reached 65 ns against WAIT/5 = 64 ns. Fix: Rb 7.5 to
    6.2 kOhm (l 6.6 to 5.2 um, redrawn): -0.48% at ss_hot (`signoff sim signoff/bistack_lna.toml
    cal --corner ss_hot --samples 0`), NF +0.02 dB (lna_rg).

## The model, the controller's bench and the power sweep

28. **The logic bench read pd's release before it happened.** Symptom: every timing check of the
    first logic bench failed. Cause: the sequence read the release time in the same time step,
    before the monitor had recorded it. Fix: a 1 ps wait after the release (logic bench).
29. **A pulse time already past hung the logic bench.** Symptom: the bench ran to its simulated
    time limit. Cause: a negative delay to a pulse time already passed waits almost forever. Fix:
    a wait_until that fails the check instead of waiting (logic bench).
30. **Outputs unknown at power-up in the bench, not in the controller.** Symptom: x on every output
    after rst_n in the first reset run. Cause: a variable's initial value gives no event at time 0,
    so the asynchronous reset never fired. Fix: the bench starts rst_n and pd at x and drives them
    at 1 ns (logic_reset_tb).
31. **Two Icarus versions.** Symptom: the logic bench failed to compile under /usr/bin/iverilog.
    Cause: Icarus 12 (/usr/bin) rejects `break`; the PATH gives 13. Fix: a counted while loop;
    both versions pass.
32. **vvp could not find its file.** Symptom: the logic command bench failed under signoff only.
    Cause: a relative $SIGNOFF_DIR broke the path once vvp ran in that folder. Fix: the folder is
    resolved first (benches/logic.py).
33. **The model cut the runs' formulas at a space.** Symptom: a parse error on `{len*(w*...)}`.
    Cause: the run subcircuit's braced expressions hold spaces. Fix: the whole braced expression
    is read and evaluated (model/lna_model.py).
34. **The model's gate law never compressed.** Symptom: "no 1 dB compression below +10 dBm" from the
    first P1dB search. Cause: M1's gate law alone expands (its gm rises with the swing at 4.5 mA).
    Fix: the figure comes from the joint law of gate and drain; the gate limit alone reports none.
35. **The headroom law counted the cascode's output conductance twice.** Symptom: a small-signal
    gain factor of 0.98 from the large-signal law at zero swing. Cause: the measured Y already holds
    d's small-signal slope. Fix: that slope is removed from the large-signal law at vdd.
36. **A product law I(vgs) x h(vd) failed with M2 in triode.** Symptom: P1dB -7.59 dBm at tt from
    the product, against a two-dimensional grid's -6.86 dBm. Cause: with M2 out of saturation the
    drain current no longer separates into a gate and a drain factor. Fix: the model interpolates a
    DC grid of M1/M2's current over gate and drain voltage (model_lna_dc.sp).
37. **A model test expected the tank's bare resonance.** Symptom: 3.30 GHz expected, 3.06 GHz given.
    Cause: the secondary's 100 fF loads, reflected by (2k)^2, were left out of the expected value;
    the model was right. Fix: the test cuts the coupling to 0.01 (tests/test_lna_model.py).
38. **The model's number parser took "1oo" for 1.** Symptom: a garbled netlist value passed. Fix:
    the parser rejects any trailing text, and a subcircuit without .ends raises.
39. **The device-stress sweep read no MOS figure at ff_hot.** Symptom: at 1.98 V the bank's off
    switches see vdd from drain to gate before any RF (their drains are pulled to vdd), so "no
    device over 1.98 V" has no answer at ff_hot. Cause: the rule reads every pair, junctions
    included. Fix: none in the design (a drain at vdd is the switch's off state); the power sweep
    prints the all-pair and the MOS gate-and-channel figures apart and names the binding pair
    (benches/power_sweep.py).
40. **A comment clean-up broke two planted faults.** Symptom: `git apply` refused
    tests/faults/bank_bit1_three_units.patch after the capbank's comments were shortened. Cause: a
    patch's context lines are the comments around the change. Fix: those comment lines were kept
    word for word (capbank and comparator).
41. **The flow's antenna report was empty when routing was clean.** Symptom: flow/run.py could not
    parse drt_antennas.log. Cause: the flow writes that log only when it finds a violation. Fix:
    the counts are read from the route's metrics file (5_2_route.json).
42. **The flow ran four times at three threads each.** Symptom: a `signoff sim` of the flow bench
    used twelve threads. Cause: signoff runs a no_corners bench once for each corner its rows
    name, side by side. Fix: one thread in flow/run.py, so that signoff's -j is the core budget.
43. **The cal transient stopped at -15 and -10 dBm.** Symptom: "timestep too small", trouble at
    vpd#branch, at 37.3 ns at -15 dBm, with the LNA still powered down, and at 64.8 ns at -10 dBm,
    15 ns after pd's release; the pad read -0.0999 and -0.0998 V at the stop both times (`make
    range-run`, tt). Removing the pad's two diodes let a copy pass; Gear, a 20 ohm series
    resistance, a 10 ps step, rshunt and a smaller gmin did not, and xmu = 0.4, which passed, damps
    the tone. Cause: ngspice 45's diode model. Past fcs * php forward it continues a junction's
    sidewall depletion charge from the bottom junction's F1 in place of the sidewall's own, so the
    charge steps there by cjsw P (F1 - F1sw); for the kit's pw2nd (php 0.2 V, mjsw 0.0009; pb 0.729
    V, mj 0.44) that is 0.864 fF x 0.319 V = 0.275 fC at 0.1 V forward, while C stays continuous.
    With the bias off the pad sits at 0 V and the tone swings it under -0.1 V (+-0.17 V at -15 dBm,
    +-0.29 V at -10 dBm); a crossing passes when the step is long enough to carry the charge, and
    one that falls on a short step has no solution. The kit's ESD device alone, ramped by an ideal
    source, stops at 0.1000 V forward (trouble at its inner node), and its stored charge reads
    4378.5 aC at 0.09999 V and 4654.8 aC at 0.10001 V; hand copies of the -15 and -10 dBm decks
    with perim = 0 on both diodes ran through 120 ns. vpd#branch only reports a stop, as the first
    unknown out of tolerance (at 45's stop, 1 ohm in series with Vpd, on the same time points,
    moves the report to vss#branch). Fix: each diode's 24 um of sidewall is a diode of its own
    (pw2nd_sw, pd2nw_sw in circuits/bistack_lna.spice: the kit's cjsw, php, mjsw, ctp, tphp and jsw
    written as a junction's own), and the kit's device keeps the area (perim = 0). Against the
    kit's whole devices at the four corners: C at 2.44 GHz within 1.3 ppm, the DC current 0.6 V
    forward within 0.15 % less one more 1 pS gmin for each diode; a transient that takes the pad
    0.5 V under vss and back runs to its end (project rows esd_cross, esd_c_match, esd_i_match,
    benches/esd_pad.sp; the fault pad_sidewall_dropped, the sidewall diode left out, is caught by
    esd_c_match: 10668 ppm at tt). cal at -25 dBm, tt, prints
    every figure as before (det within 4 uV on the same time points); `make range-run` runs from
    -35 to -10 dBm (doc/datasheet.md). Remove the split when signoff's ngspice continues the
    sidewall from its own F1.

## Transients that agree with .ac, and the joined extraction

44. **The transient's gain at the tone moved with the step and the tolerance.** Symptom: at tt,
    code 7, the whole circuit's 300 ns transient read the gain at -25 dBm 27.13, 27.26 and 27.02
    dB at reltol 1e-3 and 20 ps, 1e-4 and 20 ps, 1e-4 and 10 ps (the Fourier component on the
    solver's own points; .ac 27.26 dB), 26.94 to 27.37 dB with Gear at 2.5 to 10 ps, and at -35 dBm
    26.93 dB at 1e-3 and 20 ps; with 3.7 to 5.7 Newton iterations a time point, and 8 minutes for
    300 ns at reltol 1e-5. Each run above was made outside the project by a one-off script around
    benches/rf_fixture.sp, on the joined netlists (which read as Magic's own to 6 digits in .ac).
    Cause: the pad's ESD diodes. The kit's plain pw2nd and pd2nw models put a series resistance of
    about 1e-9 ohm (rs = 981e-12 and 600e-12 in the model's units) inside each junction, so an
    inner node hangs on a conductance near 1e9 S, which ngspice solves only to its tolerance. With
    rs set to 0 in a copy of the two models, or the diodes replaced by linear 21 fF and 12 fF, the
    same runs read 27.32, 27.30 and 27.27 dB at 20, 15 and 10 ps, smooth in the step and
    converging on .ac; shorting the runs' inductance, removing the detector, the comparator and
    the hold, or a 20 ohm Resd left the scatter as it was. The same inner node had unbalanced the
    operating point before Resd was added (23). Fix: the pad takes the kit's ESD devices
    (sky130_fd_pr__diode_pw2nd_05v5_esd and _pd2nw_05v5_esd: the junction with no series
    resistance inside, 1.11 ohm outside it, 1.54 times the junction area), Resd dropped. After: a
    reltol 1e-5 run takes 20 to 30 s, and at reltol 1e-3 the gain reads 0.07 dB high at 20 ps,
    0.04 dB at 15 ps and 0.02 dB at 10 ps against it (`make step-run`, doc/design_review.rst T1);
    .ac gain at tt, code 7, 27.262 to 27.247 dB (the larger junction), the model reads the pad's
    admittance as before. Failure 43's stop at -15 and -10 dBm was met at the same diodes.
45. **A 10 ps step stopped the cal transient.** Symptom: "timestep too small" at 100 ns, trouble at
    vpd#branch, with tran 10p (and at 451 ns with a 10 ps step and 5 ps points); 12, 15 and 20 ps
    ran to the end, and so did 10 ps with the bench's bridge delay at 7 ps, while 7 ps with a 5 ps
    bridge delay stopped at 100 ns again (cal, tt, decks run by hand). Not 43's cause: at 100 ns
    the pad sits at 0.36-0.46 V, both diodes reverse-biased, and with 43's fix it stops there as
    before (CAL_STEP_PS=10, -25 dBm, tt). On a 120 ns copy by hand: the run reaches the clock's
    falling-edge breakpoint at 100.000 ns by a whole 10 ps step from 99.990 ns, and a 3 ps later
    clock moves the stop to 100.003 ns; an unconnected source with a breakpoint at 99.995 ns (the
    same time points up to 99.99 ns) lets it run through 120 ns; abstol 1e-10, itl4 40, KLU, 0.2 ns
    clock edges, 0.1 ns dac ramps and a 20 ps bridge delay leave it at 100 ns; 1 ohm in series with
    Vpd, or Vpd as a 1 ohm Norton source, moves the report to vss#branch; a 1 ps bridge delay, a 1
    ns pd edge or pd from a 1 kOhm Norton source let it pass, but each changes the time points
    before 100 ns (the run then reaches 100 ns by a shorter step). Cause not found: the stop
    follows the time points, and every change that still landed a whole 10 ps step on the clock's
    breakpoint stopped there. Fix: none; the transients run at 15 ps (the gain within 0.05 dB of
    the reference at the best code, `make step-run`), which ran at every corner and sample in CI.
46. **One instance of the schematic's w and nf simulated unlike the drawn fingers.** Symptom: the
    joined lna and capbank with w = 600, nf = 120 (and the schematic's sizes for M2 and the bank
    switches) read the gain at code 7 0.29 to 0.32 dB low, NF 0.16 to 0.22 dB high and S11 up to
    3.5 dB apart from Magic's 168 fingers at the four corners (`make e4-run` with
    `layout/join_fingers.py --sizes schematic`); one transistor alone agreed in .op. Cause: the
    kit's models as signoff simulates them give each instance its own body network of fixed
    resistors (rbodymod = 1), not scaled by nf, so one nf = 120 instance carries 120 times a
    finger's body resistance; at ss and ff the corner's Vth shift also depends on the instance's
    w. Fix: the joined instance is m fingers of the drawn w (nf = 1, m and mult the finger count,
    so the kit's mismatch, which scales with mult, draws the whole device's); it reads as Magic's
    to 6 digits (`make e4-run`). The schematic's w = 600, nf = 120 stays for LVS; simulations of
    the schematic alone read 0.3 dB under the drawn core.
47. **The power sweep read its gain through linearize.** Symptom: on the same run, the gain from
    the 20 ps grid of `linearize` and from the solver's own points differed by 0.03 to 0.08 dB.
    Cause: linear interpolation of a 2.44 GHz tone between time points up to 20 ps apart. Fix:
    benches/calbench.py tone_phasor() takes the Fourier component by the trapezoidal rule on the
    solver's own points (power_sweep, step_study, tran_gain).

## Device voltages in the drawn core (vcas, the bank's rails)

48. **Two resistors of unequal length broke licon.2 where they shared a ring side.** Symptom: 22
    licon.2 errors (KLayout and Magic) along the side that XRC1 (l 3) and XRC2 (l 26) share in
    the bias cell (`signoff run signoff/core.toml --only drc`). Cause: each generator ring puts its
    own row of contacts on that side, centred on its own resistor, so two rows out of step overlap;
    the bank's four l 100 resistors share sides cleanly because their rows coincide. Fix: the upper
    resistor of each shared pair is drawn without contacts on its lower ring side (`grc 0` once
    turned), in the bias and in the bank's rail divider: DRC clean.
49. **The vcas decap's bottom plate sat too close to XCnb's.** Symptom: capm.2b (1.2 um between
    bottom plates) with 1.4 um between the two MIMs' capm. Cause: the deck measures the bottom
    plates as the capm grown by its enclosure, 1.12 um apart. Fix: XCC 0.2 um higher (1.6 um of
    capm gap), its bottom plate joined to XCnb's by a metal3 strap; single via stacks (resistor
    ends to metal4) also failed met3.6 (0.14 um2 of metal3) until `stack` in layout/core.tcl
    padded their metal3 to 0.25 um2.


## Device voltages: the detector, vcas and the bank's gates

50. **The isolated well's diode held det at vdd.** Symptom: with the follower's body on pk and the
    kit's sky130_fd_pr__model__parasitic__diode_pw2dn from pk to vdd (area 80, perim 36) in the
    schematic, det stayed at vdd at ss_cold and ss_hot, the follower drew no current, and ff_hot
    stopped with "timestep too small" (pd_step, schematic); ngspice warned "IKR too small". Cause
    not found in full: the model puts rs = 9e-10 ohm inside the junction, as the plain ESD models
    did (44), and its area units were not checked against the kit's scale. Fix: the schematic
    leaves the well's junction out (about 10 fF on pk's 2 pF); extraction gives it once the
    detector is drawn.
51. **det's gate bias crept after det had settled.** Symptom: det settled in 297-336 ns (limit
    320) and, after its undershoot, crept up by 30 mV over 200 ns (pd_step, ss_hot, waveform).
    Cause: the follower's gate bias came through 50 kohm from vcas, itself 11.5 kohm behind M2's
    Cgc: a change of the follower's duty moves the gate's mean charge, which the bias restores
    only with R (Cc + Csh) and vcas's own time constant. Fix: vcas from a 60 uA divider (4.8 kohm)
    and 20 kohm of gate bias (12 ns): det settles in 187-229 ns at the four corners.
52. **The bank's gate drivers saw vdd plus an off gate's RF.** Symptom: the first cut's gate
    driver (nk on vdd, gk = 0 for an off bit) read 1.828 V drain to gate at tt, -25 dBm, and the
    pull inverter on b read 1.9802 V at ff_hot (scratch device-voltage run on the schematic).
    Cause: an off switch's gate takes ~30 mV of RF from its drain's 0.8 A through Cgd against a
    0.42 um driver, and any device with vdd on its other terminal adds it; the pull inverter's
    output carries the on unit's RF through 100 kohm. Fix: bk's inverter on vsw, the pull
    inverter driven from gk, and each bank pfet's n-well on its own rail (vsw, voff): only bk's
    inverter has vdd on a gate, and its output carries about 0.1 mV of RF.
53. **det left the preamplifier's window at -10 dBm.** Symptom: with a tap of 0.9 and vcas at
    0.85 vdd the follower's drain-source at the crest read 17-57 mV at -10 dBm at every corner
    (det clamped under vdd), while at ss_cold -35 dBm det read 0.69 V, at the preamplifier's
    lower edge (scratch power runs, schematic). Cause: d's swing runs from 0.07 to 1.25 V over
    the tone range, so det spans ~0.9 V against a window of ~0.9 V at 1.62 V. Fix: a tap of 0.8
    (Cc and Csh, the least AZ4 allows) and vcas at 0.80 vdd: det from 0.60 V (ss_cold, -35 dBm)
    to 1.75 V (ff_hot, -10 dBm), the follower keeping 0.14 V or more at the crest. det's slope at
    -35 dBm falls with the tap's square (2.1 mV/dB at tt on the schematic).
54. **One level for M2's gate and the detector cost gain.** Symptom: with M2's gate on the
    detector's 0.80 vdd level the whole circuit's best-code gain read 26.74 dB at tt against
    27.25 dB in run D, and NF 0.25 dB higher (cal, extracted core); M1 carried 3.52 mA against
    3.80 mA with the gate at 0.86 vdd (lna_ac, schematic). Cause: M1's drain sits at M2's gate
    less its Vgs, 0.36 V lower than with the gate on vdd, and the short M1 loses current with its
    drain voltage. Fix: the bias divider has two taps, vcg = 0.89 vdd for M2's gate (E5's 0.2 V
    under vdd) and vdb = 0.80 vdd for the detector.

## The drawn core to the two-tap divider (vcg, vdb) and XCfix 17.6 um

55. **The rails' divider lost its vss end when XCfix shrank.** Symptom: with XCfix at 17.6 um,
    met4.2 and met4.4a (KLayout and Magic) at (166.5, 215.8) in the capbank, and LVS: "port vss
    lacks 1 res_high_po end" (`signoff run signoff/core.toml --only drc,lvs`). Cause: the unit
    array, the switches, the bank's resistors and the rails' divider are placed from
    AX = fix + 4, so they moved 0.7 um left with XCfix, while the metal4 riser down the right
    edge lies on XCdec's tap strip at a fixed x (166.64); XRc's via stack at RE + 0.6 ended
    0.22 um short of it, a metal4 island under the minimum area. Fix: a metal4 bar from the
    stack to the strip, so the joint follows fix: DRC and LVS clean. The d pin moves with XCfix
    too: r_d1 and r_d2 now print 64.7 and 79.9 um (were 64.3 and 79.6), and the top takes them.

## The capbank's bk inverters at 2 um

56. **The drawn bank kept bk's inverters at 0.42 um.** Symptom: LVS of capbank: "XMAN0 is
    nfet_01v8 W=2 L=0.15 in the schematic and W=0.42 L=0.15 in the layout", and the same for
    XMAN1 to XMAN3 (`signoff run signoff/core.toml --only lvs` at f917088). Cause: the schematic
    widened A's nfet (bk to nk) to 2 um, so that nk holds under a quarter of the RF it took, while
    layout/core.tcl drew all twelve inverter nfets from one 0.42 um device. Fix: a second
    generated nfet, w = 2, for A, centred on the same row as the others; its gate pads sit
    0.79 um further out, so the metal1 from the upper pad to the pfet's gate and the spare lower
    pad follow its half-width (left at 0.37 um off the row's centre, the gate line would have
    landed on the 2 um device's source and drain strips). DRC, LVS (capbank 44 devices, 8 ports),
    the four corners' rows and the bank fault pass; d did not move, so the runs keep their lengths.
57. **A planted fault that crashed was no catch.** Symptom: in .ci/run (run E, first try) the
    faults check failed: pad_sidewall_merged (the pad's diodes back as the kit's whole devices)
    stopped esd_pad's transient with "timestep too small", and signoff counts a run that gives
    no value as an error, not as the row esd_cross failing. Cause: the bug's own symptom is the
    stop, so no row of that bench can read a failing figure. Fix: the planted fault is the
    slip a designer could make in the split itself, the sidewall diode left out
    (pad_sidewall_dropped), which esd_c_match reads as 10668 ppm and esd_i_match as 13 % at tt
    (`signoff sim` on a patched copy); esd_cross stays as the row that runs the transition.

## The auto-zeroed search (architecture.md 6a)

58. **d1-run's capacitance step missed the bank's new pd port.** Symptom: `make d1-run`'s
    edit of the top netlist found no `Xbank` line to step the fixed MIM on, since the bank took
    a pd port (issue of the safe front end). Cause: the run's edit string still matched the
    bank's old instance line. Fix: the edit string matches `Xbank ... b0 pd capbank`; found while
    az's port went through the top (commit eaef8eb).
59. **The az switches leaked the stored level at reset.** Symptom: in the first two-stage cut
    (stage 2 on bare resistive loads) the StrongARM's gates rose to vdd at each reset and the
    stored level leaked away over the strobes. Cause: the StrongARM's gates see stage 2's output
    through Caz2, and its ~17 fC of kickback at each clk edge lifted the gates towards vdd, where
    the off pfet switches conducted. Fix: 150-200 fF of
    MIM on each of stage 2's outputs take the kickback; the stored level drifts 1.4 uV over
    1.28 us at tt (cmp_trip drift_uv).
60. **cmp_trip's fine steps missed the trip.** Symptom: with the staircase shortened to fine
    steps of -1 to +1 mV, cmp_trip read +0.41 mV at tt where the longer staircase read -0.003 mV
    on the same comparator. Cause: det's staircase started before held floated, so held stood
    at det's -12 mV start and then followed det by 8 % of its climb: det - held ran from -1.9 to
    -0.05 mV over the fine steps, and the trip fell on the first coarse step. Fix: det stays at
    held's level until held floats, so det - held is 0.92 of the step and the fine steps
    (-1.1 to +1.1 mV) straddle the trip: +0.046 mV at tt at all three common modes.
61. **Eighteen cal transients on eight cores timed out.** Symptom: `signoff sim ... cal` at tt
    and ff_hot with their 8 samples each (18 runs at once) stopped every run at the bench's 30
    minutes. Cause: one cal transient takes about 6.5 processor-minutes on this design (1.3 x
    the design before az: the second stage and the hold's plate drive add nodes), and 18 at once
    on 8 cores stretched each past 30 minutes. Fix: no more runs at once than cores while
    working; the reltol 1e-5 reference runs of `make step-run` go through runs/step.toml, whose
    cal bench allows 90 minutes; the whole-circuit transients run on ngspice's KLU solver (0.7 us
    of the cal deck: 270 s against 300 s on the sparse solver, side by side on the same load) and
    the cal's tail after done is 0.1 us, not 0.2 us.
62. **The seeded noise source stopped the cal transient.** Symptom: `make az3-run`'s first try,
    every run at ss_hot: "Timestep too small; time = 6e-08 ... trouble with node vpd#branch".
    Cause: the trrandom source in series with det changed value every 20 ns from t = 0, so one
    change fell on the clock's falling edge at 60 ns, just after pd's release. Fix: the source's
    values change 5 ns into each period, between the clock's edges (benches/calbench.py); a
    0.3 us run of the same deck then ran to its end.
63. **A clone whose path had a capital letter ran no controller.** Symptom: run G (`.ci/run` on
    a clean clone in /work/ci-G): every cal and warm transient read "done never rose after pd
    fell", and cal_tran.log said "/work/ci-g/build/rtl/cal_ctrl_cosim.vvp: Unable to open input
    file". Cause: ngspice lowercases a model line, the d_cosim sim_args path among it, so an
    absolute path with capitals names no file; every earlier clone's path was lowercase. Fix:
    each run copies the controller's build into its own folder, ngspice's working directory, and
    names it there by a lowercase relative name (benches/calbench.py); `signoff sim` cal at tt in
    a clone at /work/ci-T then ran the controller (code 5, 0.123 dB, as run F). One warm transient of run
    G also hung at its start (both of ngspice's threads waiting on a futex, 0.8 s of processor
    time in 21 minutes); the same deck run by hand ran on, so the hang is not understood.
64. **The signoff run took 276 processor-minutes.** Symptom: the CI run of commit e361b9b
    printed 276 processor-minutes (user and sys) for `signoff run signoff/bistack_lna.toml`,
    against .ci/run's 150 for everything. Causes, measured on the first 0.4 us of the tt cal
    deck with `rusage all` (ngspice run by hand, one thread): 68 % of the time is the devices'
    evaluation (80030 Newton iterations over 27079 timepoints), and the routed controller's
    eight buf_4 output buffers were 80 of about 200 MOS instances, four equal fingers a side
    each; and one run alone took 41 s, two at once 44.8 s each, four 51 s and eight 62 s, so
    signoff's default of every core cost 1.5 times the processor time. Fix: the buffers'
    parallel fingers are one instance with m (and mult) each (benches/calbench.py
    merge_fingers): 41.9 s against 59.2 s for the same 0.4 us, with the same iterations and
    timepoints, and the whole cal at tt keeps code 5, loss 0.123 dB, wake 1.653 us; and
    `make signoff` runs signoff on half the cores, at least two (SIGNOFF_JOBS).
65. **device_voltage read a drifting node.** Symptom: run G and the CI run of e361b9b: vstress
    at tt and one more corner stopped with "not settled: the largest MOS voltage reads 2.122 V
    and 2.165 V over the kept window's halves" (the StrongARM's input device xm1, gate to body).
    Cause: benches/rf_fixture.sp held az low from the operating point, so the latch's gates
    behind Caz2 (and stage 2's behind Caz1) floated from a level that no wake leaves and drifted
    through the 30 ns transient. Fix: the fixture's az is high at a transient's operating point
    and falls at 1 ns, as a wake leaves it (its dc value, for .op and .ac, stays low); vstress
    then reads vdd, on the bank's gate drivers, at all four corners (1.8, 1.62, 1.62, 1.98 V).
66. **The hold's margin spread with its rail's mirror.** Symptom: `make az2-run` on commit
    4f09f68's trackhold: the margin over 30 samples at ss_hot read sigma 0.27 mV (3 sigma 0.82
    mV) against the search budget's 0.3 mV at 3 sigma, and vm read 296 mV at ss_cold against 451
    mV at ss_hot. Cause: vm = I Rm, where I was two 2/1 sink units mirroring the bias cell's
    diode near weak inversion: their threshold mismatch moved I by about 11 % sigma (the margin
    followed vm with a correlation of 0.99), and the bias current's temperature term moved vm
    by a third across the corners. Fix: vm is a ratio, vdd Rt / (Rt + Rb), of two poly
    resistors of one width (14 and 50.6 um), cut in power-down by a 10/0.5 nfet on vbn at the
    divider's foot: vm 397.6, 357.7, 357.8 and 435.7 mV (vdd's own spread), and over the same 30
    samples sigma 0.042 mV (margin_mv_lo) and 0.092 mV (margin_mv_hi), vm sigma 3.2 mV.
67. **Two project rows judged tt alone.** Symptom: run I's values.csv held cal_loss_aim and
    cmp_trip_mismatch at tt only (8 values each), while their texts, and the issue, ask for every
    corner. Cause: a [[spec]] row with samples and no corners list is judged at tt; cal_loss has
    its own list, these two had none. Fix: both rows list the four corners; cal_loss_aim reads
    cal_loss's own runs, cmp_trip_mismatch adds 24 runs of about 16 s.
