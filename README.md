# bistack-lna

bistack-lna is a 2.44 GHz inductively degenerated cascode LNA on SKY130 for a duty-cycled
short-range receiver, loaded by a 1-to-2 stacked-spiral transformer that drives a mixer
differentially. It wakes from power-down, centres its tank with a 4-bit MIM bank by a 16-code
maximum search (peak detector, track-and-hold, StrongARM comparator and a SystemVerilog
controller), and gives at least 12 dB of gain within 2 us.

```
                off-chip          |  rfin pad + ESD  |  core: lna, capbank (+ vdd-vss decap), bias  |  lumped coils, Q 6
 50 ohm, -25 dBm -- Cdc -- Lg (Q 30) -- rfin -- Rg (drawn gate, 5.73 ohm) -- M1 gate                    vdd
                                         |     M1 source -- Lsrc -- vss                                  |
                             bias: vg --Rb-+   M1 drain -- M2 (gate on vcg) -- d -- Lp ===k=== Ls1 -- outp -- 100 fF
                             (iref, pd)                                     |              ct --- vct
                                                                            |      Ls2 -- outn -- 100 fF
                                   capbank b[3:0] ---------------------------+
                                   peakdet(d) -> det (filtered) -+- trackhold(trk, vbn) -> held
                                                                +- comparator(stb, az, pd): det > held -> dec
 cal_ctrl (SystemVerilog, cosimulated in ngspice by d_cosim; buf_4 drivers): clk 50 MHz, rst_n, pd, warm, dec -> b[3:0], stb, trk, az, done
```

## Results

The whole circuit with the controller in the loop, from run I (`.ci/run` on a clean clone of
commit aa0cfda, 2026-12-26: SIGNOFF PASS on both configurations) and run J (`.ci/run` on commit
0bbe4c6, the same circuits and benches, with the project rows cal_loss_aim and
cmp_trip_mismatch judged at every corner: SIGNOFF PASS on both configurations, the search's loss
0.016-0.165 dB and the comparator's trip after az -0.23 to +0.32 mV over 8 samples at each
corner). lna, capbank and bias are
**extracted** from layout/core.tcl (C only); lna and capbank reach signoff as the project's
joined netlist (layout/join_fingers.py: each device's fingers one instance, every capacitance
kept; the same figures as Magic's own netlist to 0.001 dB, `make e4-run`, run on an earlier
design). The coils, the pad, Rg and the runs between the cells come from the top
netlist; the detector, hold and comparator are still schematic (signoff's table calls every row
"schematic" for that reason). tt is SKY130 tt, 1.80 V, 27 C. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has every figure with its minimum, typical and maximum, the
curves, and the state of sign-off.

| row | limit | tt | worst of the four corners | netlist |
|---|---|---|---|---|
| gain at 2.44 GHz, calibrated code | >= 12 dB | 26.89 dB | 26.32 dB (ff_hot) | core extracted |
| noise figure, calibrated code | <= 5.5 dB | 2.61 dB | 3.38 dB (ss_hot) | core extracted |
| S11, 2.40-2.48 GHz, calibrated code | <= -7 dB | -22.0 dB | -20.2 dB (ff_hot) | core extracted |
| search loss against the best code, 8 mismatch samples at each corner | <= 1 dB | 0.02-0.13 dB | 0.16 dB (ss_hot) | core extracted |
| wake-up with calibration | <= 2 us | 1.653 us | 1.654 us (ss_cold, ss_hot) | core extracted |
| active supply current | <= 7 mA (tt) | 4.22 mA | | core extracted |
| powered-down current, reference off, controller's clock stopped | <= 5 uA (ff_hot) | | 0.95 uA (ff_hot) | core extracted |
| model's peak gain against the transistors' | <= 1 dB | 0.02 dB | 0.04 dB (ff_hot) | model, core extracted |
| controller: bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | RTL |
| controller routed on sky130hd: violations, setup and hold slack (slow and fast, 5% derate) | 0, >= 0, >= 0 | 0, 1.71 ns, 0.11 ns | | routed |
| warm wake onto the stored code (stretch) | <= 1 us | 0.373 us | 0.373 us (ff_hot) | core extracted |
| input P1dB from the model (stretch) | >= -22 dBm | -6.3 dBm | -7.6 dBm (ss_cold) | model |
| project row device_voltage: largest MOS gate-drain, gate-source, gate-body or drain-source voltage at the -25 dBm tone | <= 1.98 V | 1.80 V | 1.98 V (ff_hot, the supply itself) | core extracted |

Best code of the 16: 7 at tt, 3 at ss_cold and ss_hot, 12 at ff_hot; the search keeps 6, 2, 2
and 10 in the nominal runs.
The search is auto-zeroed (architecture.md 6a): during WAIT the comparator stores both
preamplifier stages' offsets on series MIMs, so what is left reads within 0.41 mV at 3 sigma at
ss_hot (`make az1-run`, 30 samples), and the hold's margin is about 1.7 mV (1.59-1.94 mV over the
corners, row hold_margin's window 1.2-2.2 mV; sigma under 0.1 mV over 30 samples at ss_hot, `make
az2-run`), sized to the search's budget of residual offset, the margin's spread, noise, pedestal
and droop, ripple and kickback (doc/design_notes.md). The search then stops at most 0.16 dB under
the best code over CI's 8 samples at every corner (project row cal_loss_aim, 0.3 dB), against
0.68 dB before the auto-zero; `make range-run` (before the margin's divider) kept it within 1 dB
from -35 to -10 dBm at tt and ff_hot (0.58 dB at -35 dBm at tt, over the 0.3 dB aim there). No
MOS device sees more than 1.98 V at the -25 dBm calibration tone at any corner (`make b1-run`,
before this step: within 1.98 V up to -12.5 dBm at tt and the ss corners and -10 dBm at ff_hot).
The transients (cal, warm, pdpulse, power_sweep, vstress) run on KLU at ngspice's reltol of 1e-3
and at most 15 ps a step, chosen by `make step-run`; there the search's loss lies within 0.1 dB of
a reltol 1e-5 run of the same sample in 4 of 6 runs, and 0.101 dB apart at worst (tt sample 1:
code 6 at CI's settings, code 5 at the reference; 0.128 dB before the margin's divider). Open, on signoff/pending (none a row of the specification): the
search's code at CI's settings against the reference, the -10 dBm aim for the largest safe input
(met at ff_hot only), and CI's processor time (about 200-230 minutes against 150). The review
findings, their runs and the recorded runs are in doc/design_review.rst.

## Commands

On a new machine (this project's kind: the SKY130 kit under $PDK_ROOT, Magic, Netgen, KLayout,
ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts at
$FLOW_HOME, and `signoff` on the PATH):

    make cal         # the main job: the whole circuit at typical (wake, search, results)
    make test        # the tests, what CI runs: layout, pytest, `signoff run` on each configuration,
                     # signoff/pending

`make layout` draws the core (build/layout/, never committed) and prints the lengths of the runs
between the cells that the top netlist carries. `make flow` runs the controller through the stock
OpenROAD flow (flow/). `make datasheet` redraws doc/img/ and the datasheet's table from a `make
test` and a `make b1-run` (or from another tree's runs: `SIGNOFF_RUN=... RUN_LABEL=...`).

Recorded runs, longer than CI needs, with their results in doc/design_review.rst: `make step-run`
(the transient's gain at the tone against the solver's settings, beside .ac and a reltol 1e-5
reference, and the cal at its settings and at the reference's), `make e4-run` (Magic's extraction
against the joined one at the four corners), `make b1-run`
(the transistors' power sweep at the four corners: P1dB against the model's, and the largest input
that keeps every MOS device within 1.98 V), `make range-run` (the search at six tone powers from
-35 to -10 dBm, at tt and ff_hot), `make o4-run` (a longer WAIT must fail the wake row), `make o2-run` (30
mismatch samples at ff_hot, the corner of least det slope), `make az1-run` to `make az5-run` (the
review of the auto-zeroed search: cmp_trip over 30 samples at ss_hot; th_step over 30 samples at
ss_hot and cmp_kick at four corners; cal with seeded comparator noise at ss_hot; det's slope at
four corners; cal from rst_n with warm = 1 at ff_hot), `make case1-run` (an adverse comparator offset at ss_hot), `make l3-run` (a 5 ns pd pulse
in mid-search), `make d1-run` (4.5 mV of offset against the win at ff_hot, the fixed MIM stepped
half an LSB each way), `make d2-run` (bond wires on vdd and vss), `make crossings-run` (each
block's bench at the crossings of runs/crossings.toml).

`make test` makes a venv (.venv) with the Python packages the project imports (numpy, scipy,
scikit-rf, pytest, klayout, matplotlib) the first time. `.ci/run` installs the system packages
(make, patch, python3-venv) and calls `make test` on a clean build, and prints the processor time
of each configuration and of the whole run. In run I (this design, 2026-12-26) `.ci/run`
took 59.5 minutes of wall time and 228.6 processor-minutes (user 224.8, sys 3.8) on 8 cores, in
run H (commit c5fb725, the margin's rail still mirror-fed) 53.4 minutes and 202.5 (user 199.4,
sys 3.2): over the 150 processor-minutes CI may take (signoff/pending, ci_time). The same benches
took 10-19 % longer in run I than in run H, the flow among them, whose input did not change;
run J (86 minutes, 276.3 processor-minutes) ran beside `make step-run`'s twelve cal transients,
so its time is not the design's. Of
run H's signoff run (200.8), the 36 cal transients took about 141 processor-minutes (each run's
wall time summed, one thread a run, four at once), the 4 warm
transients 24.5, cmp_kick 9.4, tran_gain 7.7, cmp_trip 7.2 (3.1 in run I, its drift and
input-capacitance copies moved to benches/cmp_drift.sp), th_step 4.2 and the flow 3.1.
`make signoff` runs signoff on half the cores, at least two (SIGNOFF_JOBS): four cal transients
at once take 1.24 times the processor time of one alone here, eight at once 1.5 times
(doc/failures.md 64). On 2 cores `.ci/run` reckons to about 95 minutes (not measured). In run E (the design before the auto-zero, on a faster machine) it took 15.1 minutes of wall
time and 109 processor-minutes (user 108.1, sys 1.1) on 8 cores. Its parts: `signoff run signoff/bistack_lna.toml` 108.2
processor-minutes (14.2 minutes of wall time for its spec group), most of it the 36 cal
transients (4 corners, each with 8 mismatch samples); `signoff run signoff/core.toml` 0.5; the
layout, the joined netlist, the venv and pytest under 1. In run D (commit ca3d0f9) it took 15.8
minutes and 111 processor-minutes; run C, before the joined netlist and the kit's ESD devices,
51 minutes and about 319 processor-minutes.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). `make test` runs
`signoff run` whole on each configuration in signoff/. Only SIGNOFF PASS, its last line, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which
is not a sign-off.

## Ports

The top, `bistack_lna vdd vss rfin outp outn vct iref pd b3 b2 b1 b0 stb trk az dec`
(circuits/bistack_lna.spice), and its blocks:

| block | ports | notes |
|---|---|---|
| lna | vdd vss g s d vcg | g: M1's gate (Rg in the top, Rb in bias); s: M1's source, to src_coil; d: M2's drain, the tank node (primary to vdd, capbank, peak detector); vcg: M2's gate level, through Rgc |
| capbank | vdd vss d b3 b2 b1 b0 pd | b = 1 adds capacitance (code 15: most C, lowest f); pd high turns its rails off (every gate and drain at vss); power-down holds b = 1111 |
| bias | vdd vss iref pd vg vbn vcg vdb | iref: the bench reference into the pin (100 uA, fed from vdd); pd high = off (shunts iref, pulls vg, vbn, vcg and vdb to vss); vg: the far end of Rb, to rfin; vbn: a 2/1 diode at 10 uA, mirrored by the detector's sinks, and the gate of the switch at the foot of the hold's margin divider; vcg (0.89 vdd) and vdb (0.80 vdd): M2's gate and the detector's gate bias |
| peakdet | vdd vss in out vbn vdb | in sits at vdd DC and swings 0.07-1.25 V from -35 to -10 dBm; the follower's gate takes 0.8 of it through a MIM tap, on vdb |
| trackhold | vdd vss in out trk vbn | trk high = track; vbn at vss (powered down) cuts its margin divider |
| comparator | vdd vss inp inn clk az pd out | out = 1 when inp > inn at clk's rise, held until the next rise; az high (clk low) stores both preamplifier stages' offsets; pd high = off, az's switches open |
| gate_coil, src_coil, xfmr | a b; a b; p1 p2 s1 ct s2 sub | gate_coil a: the 50 ohm source side, b: rfin; src_coil a: M1's source, b: vss (circuits/coils.spice) |
| cal_ctrl | clk rst_n pd warm dec b[3:0] stb trk az done | rtl/cal_ctrl.sv; rtl/cal_ctrl_cosim.sv wraps it in one input and one output vector for d_cosim |

Levels: rst_n, pd, warm, b[3:0], stb, trk, az, dec and clk are 0 / vdd logic; vct is the mixer's
gate bias (0.8 V).

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block a file: lna, bias, capbank, peakdet, trackhold, comparator; coils.spice (lumped coils); bistack_lna.spice (the top: pad and ESD, Rg, the runs between cells) |
| layout/core.tcl | the drawn core: lna, capbank and bias from the kit's Magic generators, and their floorplan |
| layout/join_fingers.py | the joined extraction that signoff simulates: Magic's netlist of lna and capbank with each device's fingers as one instance, every capacitance kept (`make joined`, build/joined/) |
| rtl/ | cal_ctrl.sv (the controller) and cal_ctrl_cosim.sv (its d_cosim wrapper) |
| flow/ | the controller's OpenROAD flow on sky130hd: config.mk, constraint.sdc and run.py (the flow bench) |
| model/ | lna_model.py (the LNA's model: gain against code, NF, S11, compression), spiral.py (the stacked spiral's winding capacitance and self-resonance) |
| benches/ | plain ngspice decks, the command benches (cal, warm, pdpulse, model, power_sweep, vstress, logic, tran_gain, step_study, ac16) with their deck templates and what they share (calbench.py, devices.py), and the controller's SystemVerilog benches (logic_tb.sv, logic_reset_tb.sv) |
| signoff/ | bistack_lna.toml (the whole circuit), core.toml (the drawn core, kind analog), bistack_lna.limits.toml (the specification's locked limits, an equal copy), pending |
| runs/ | configurations of recorded runs, outside CI: crossings.toml, b1.toml, step.toml, e4.toml; the reports of make b1-run and make range-run (b1_report.py, range_report.py, runlog.py) |
| tests/ | pytest (the model, coils, spiral, Rg from the layout, the joined extraction's capacitance); tests/cases (own inputs), tests/faults (planted bugs as patches) |
| doc/ | datasheet.md with img/ (made by datasheet.py), design_review.rst (the review table), design_notes.md (sizes and budgets), failures.md (design failures met) |
