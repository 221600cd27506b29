# bistack-lna datasheet

A 2.44 GHz inductively degenerated cascode LNA on SKY130 for a duty-cycled receiver. It wakes
from power-down, centres its transformer-loaded tank with a 4-bit MIM bank by a 16-code maximum
search, and drives a mixer differentially through a 1-to-2 stacked-spiral transformer.

Every figure on this page names the run that made it. **Run E** is `.ci/run` on a clean clone
(on commit f885a9f, 2026-12-26, 15.1 minutes and 109 processor-minutes on 8 cores): `signoff run`
on signoff/bistack_lna.toml and signoff/core.toml, with lna, capbank and bias extracted from
layout/core.tcl (capacitance only; lna and capbank simulated through the project's joined
netlist, layout/join_fingers.py, which reads as Magic's own to 0.001 dB, `make e4-run`), the
coils, the pad, Rg and the runs between the cells from the top netlist, and the peak detector,
the hold and the comparator on their schematics (signoff's own table calls every row "schematic"
for that reason). The transients run at reltol 1e-3 and at most 15 ps a step (`make step-run`).
**Run D** is the same on commit ca3d0f9, before the device-voltage work (M2's gate on vdd, the
bank's off drains on vdd, the detector's follower on d). The recorded runs (`make b1-run`, `make range-run`,
`make step-run` and the others in doc/design_review.rst) were each run once on the date given.
The plots are made by `make datasheet` (doc/datasheet.py) from those runs' own outputs.

## The design, for a new colleague

**Signal path.** The 50 ohm source reaches the pad through an off-chip 6.8 pF DC block and a
5.6 nH gate coil (Q 30). The pad (a 32 fF estimate, with an ESD diode to each rail) feeds M1's
120 fingers (600/0.15 um) through the drawn gate's 5.73 ohm. M1's source returns to vss through a
1.6 nH source coil (Q 6): its gm Ls / Cgs sets the real part of the input, and the gate coil
cancels the rest at 2.44 GHz. M2 (240/0.15 um), its gate on vcg (0.89 vdd) through a decoupled
10 kohm, isolates the tank from M1's Cgd. The tank is the transformer's primary (2.21 nH, Q 6)
from vdd to d, with Rq (1.6 kohm) across it to hold d's swing near 0.2 V at -25 dBm, the fixed
MIM (0.63 pF) and the bank from d to vss. Two series secondaries (k 0.9 to the primary and to each
other) give outp and outn about 1.8 times the primary's voltage, centred on vct (the mixer's gate
bias). Gain is taken from the available source voltage to outp - outn, each side loaded by the
mixer's 100 fF.

**Bias.** The bench's 100 uA into iref feeds MB1, drawn from one of M1's fingers (40:1), whose
gate voltage reaches the pad through Rb (6.2 kohm). Rb times all that hangs on the gate (the DC
block included) is 46 ns, so the gate has settled within the controller's 0.32 us WAIT. The bias
block also gives vbn, the 10 uA reference of the detector's sinks (and the switch that cuts the
hold's margin divider in power-down), and from one
60 uA divider that power-down turns off, vcg = 0.89 vdd (M2's gate) and vdb = 0.80 vdd (the
detector's gate bias).

**Tuning.** The bank is 4 binary bits of 4 x 4 um MIM units (bit k is 2^k units), each unit on
its own 10 um nfet switch to vss; b = 1 adds capacitance, so code 15 is the lowest frequency. The
bank makes two rails from its own divider, on while pd is low: an on switch's gate sits at
vsw = 0.9 vdd and an off switch's drain at voff = 0.5 vdd through 100 kohm, so no device in the
bank sees vdd plus d's swing, and no DC flows in either state. The bank spans +-19.6 to +-21.7 % of the
tank's MIM share over the corners (core_bank, run I), wider than the MIM's own spread of +13.6 /
-13 %. A 46 pF vdd-vss MIM decap in the bank's cell closes the tank's RF loop on chip.

**Calibration sensing.** A source follower (the peak detector) whose gate takes 0.8 of d's swing
through a MIM tap, on vdb's DC level, and whose body sits on its source, gives det, filtered by
two RC poles to under 0.1 mV of ripple; det stays inside the comparator's window from -35 to
-10 dBm at every corner. The track-and-hold keeps the best det so far on 1 pF, and when
it opens adds a margin of about 1.7 mV (two MIMs whose plates pfet pass gates move between vdd
and vdd - vm, vm = 0.22 vdd from a divider of two poly resistors: the margin follows vdd by
+-10 % and spreads by under 0.1 mV sigma, 1.59-1.94 mV over the corners). The StrongARM comparator, behind a
continuous two-stage preamplifier whose static gates take no switching charge from det or held,
decides det > held at each strobe; during WAIT (az high, held = det) each preamplifier stage's
output offset is stored on series MIMs, so what is left of the comparator's offset, divided by
a gain of 59 to 83, is a few tenths of a mV. The controller (rtl/cal_ctrl.sv) keeps the last
code whose det beat held.

**Calibration sequence** (50 MHz clock, 20 ns a cycle):

| step | cycles | what happens |
|---|---|---|
| pd high | | OFF at once: stb = trk = done = az = 0, b = 1111 (every bank switch on, no drain at vdd), bias, detector and comparator off |
| pd released | 2 | pd leaves OFF through two flops |
| WAIT | 16 | b = 0, trk high: held follows det while the bias and det settle; az high from WAIT's first edge to its last, whatever warm: the comparator stores its offset |
| warm wake | | if warm = 1 and a stored code is valid: b = the stored code, done = 1 (about 0.37 us) |
| SEARCH, k = 0..15 | 4 each | trk falls at the rise; b = k on the falling edge half a cycle later; settle; stb high: decide; stb low, and if det won, trk high for a cycle and best = k |
| DONE | | b = best, done = 1, the stored code written and marked valid |

rst_n clears the state, best, the stored code and its valid bit. A search cut by pd writes
nothing. The cold wake, from pd's release to the gain within 1 dB of final, is about 1.65 us.

**What the model is.** model/lna_model.py takes the lna's port Y-parameters and drain noise at
2.44 GHz, the bank's capacitance and Q per bit, the bias's gate node and the detector's load from
block runs at each corner, and the coils, the pad, Rg and the runs' values from the netlists.
scikit-rf builds the match, the tank and the transformer into a circuit that gives gain at each
code and frequency, NF and S11; a DC grid of M1/M2's current over gate and drain voltage gives
compression by a describing function. It is checked against the transistors on the peak gain over
the 16 codes at every corner (the model row).

## Ports

| port | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | supply and ground; the tank's RF returns through the on-chip decap |
| rfin | input | RF, DC at M1's gate bias | the pad: source through the off-chip DC block and gate coil |
| outp, outn | output | RF around vct | the transformer's secondary ends, to the mixer's gates (100 fF each) |
| vct | input | 0.8 V | the secondary's centre tap: the mixer's gate bias |
| iref | input | 100 uA into the pin | the bias reference, from a source fed by vdd; 0 when the reference is off |
| pd | input | 0 / vdd | power-down, high = off: bias (with vcg and vdb), the bank's rails, detector, hold's rail and comparator off; asynchronous into the controller |
| b3..b0 | input | 0 / vdd | bank code from the controller; 1 adds capacitance |
| stb | input | 0 / vdd | comparator strobe: decides at the rise |
| trk | input | 0 / vdd | track-and-hold: 1 tracks |
| az | input | 0 / vdd | comparator auto-zero: 1 stores the preamplifier's offset (with clk low and trk high); pd opens its switches whatever az |
| dec | output | 0 / vdd | the comparator's decision, det > held at stb's rise, held until the next |
| controller: clk, rst_n, warm | input | 0 / vdd | 50 MHz clock, stopped while pd is high; power-on reset (low); warm wake |
| controller: done | output | 0 / vdd | the code is final |

The controller's outputs reach the analog blocks through sky130_fd_sc_hd__buf_4 cells, the drivers
that the routed controller places at its ports; the cal and warm benches simulate them as
transistors. The controller's clock must be stopped while pd is high: with the clock running, the
controller's flops keep switching, and the powered-down current misses the specification's 5 uA.

## Electrical characteristics

Minimum, typical (tt) and maximum over the four corners of the specification: tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C, poly and MIM high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C,
low). "extracted core": lna, capbank and bias extracted, the rest of the whole circuit as
transistors with the controller cosimulated; "schematic": the detector, hold and comparator
blocks' own benches; "model": model/lna_model.py with parameters from block runs at the corner.

<!-- characteristics: generated by doc/datasheet.py from the run named below; do not edit -->

| parameter | limit | min | typ (tt) | max | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| gain at 2.44 GHz, calibrated code | at least 12 | 26.32 | 26.89 | 27.41 | dB | extracted core | run J |
| noise figure, calibrated code | at most 5.5 | 2.291 | 2.614 | 3.377 | dB | extracted core | run J |
| S11, worst over 2.40-2.48 GHz | at most -7 | -22 | -22 | -20.2 | dB | extracted core | run J |
| search loss against the best code (8 mismatch samples a corner) | at most 1 | 0.01578 | 0.02447 to 0.125 | 0.1649 | dB | extracted core | run J |
| search loss, the auto-zeroed search's aim (8 mismatch samples a corner) | at most 0.3 | 0.01578 | 0.02447 to 0.125 | 0.1649 | dB | extracted core | run J |
| wake-up with calibration | at most 2 | 1.641 | 1.653 | 1.654 | us | extracted core | run J |
| active supply current (tt) | at most 7 | 4.219 | 4.219 | 4.219 | mA | extracted core | run J |
| powered-down current, reference off, controller's clock stopped (ff_hot) | at most 5 | 0.9459 |  | 0.9459 | uA | extracted core | run J |
| warm wake onto the stored code (stretch) | at most 1 (stretch) | 0.3613 | 0.3731 | 0.3731 | us | extracted core | run J |
| model's peak gain against the transistors' | at most 1 | 0.00903 | 0.02459 | 0.04103 | dB | model and extracted core | run J |
| input P1dB at the best code (stretch) | at least -22 (stretch) | -7.585 | -6.271 | -6.271 | dBm | model | run J |
| best of the 16 codes | at least 2, at most 13 | 3 | 7 | 12 | code | extracted core | run J |
| hold's margin as the comparator sees it | at least 1.2, at most 2.2 | 1.589 | 1.736 | 1.937 | mV | schematic | run J |
| comparator trip point after auto-zero, 10 mV offset source | at least -0.5, at most 0.5 | 0.04568 | 0.04617 | 0.04667 | mV | schematic | run J |
| the same over 8 mismatch samples a corner | at least -1, at most 1 | -0.2322 | -0.1392 to 0.1388 | 0.3226 | mV | schematic | run J |
| det's shift over ten strobes | at least -0.5, at most 0.5 | -0.0004219 | -0.0003514 | -0.0002437 | mV | schematic | run J |
| hold settling to 1 mV | at most 15 | 7.425 | 9.925 | 14.12 | ns | schematic | run J |
| detector settling from power-down | at most 320 | 173.2 | 179.4 | 230 | ns | schematic | run J |
| detector decay to a lower level | at most 40 | 16.93 | 18.64 | 23.48 | ns | schematic | run J |
| secondary self-resonance with its loads | at least 3.66 | 4.42 | 4.42 | 4.42 | GHz | lumped model | run J |
| largest MOS gate-drain, gate-source, gate-body or drain-source voltage, -25 dBm, best code | at most 1.98 | 1.62 | 1.8 | 1.98 | V | extracted core | run J |
| pad diodes' capacitance against the kit's whole devices | at most 100 | 0.0283 | 0.03042 | 1.238 | ppm | kit models | run J |
| pad diodes' DC current against the kit's whole devices | at most 1 | 9.029e-05 | 0.003834 | 0.1455 | % | kit models | run J |
| transient's gain at the tone, best code, less a reltol 1e-5 reference's | at least -0.1, at most 0.1 | 0.0293 | 0.0325 | 0.042 | dB | extracted core | run J |
| logic bench failures | at most 0 | 0 | 0 | 0 | count | RTL | run J |
| unknown outputs after reset | at most 0 | 0 | 0 | 0 | count | RTL | run J |
| routing violations | at most 0 | 0 | 0 | 0 | count | routed controller | run J |
| setup slack, slow and fast, 5% derate | at least 0 | 1.708 | 1.708 | 1.708 | ns | routed controller | run J |
| hold slack, slow and fast, 5% derate | at least 0 | 0.113 | 0.113 | 0.113 | ns | routed controller | run J |

The drawn core alone (signoff/core.toml):

| parameter | limit | min | typ (tt) | max | unit | netlist | run |
|---|---|---|---|---|---|---|---|
| lna alone into its lumped tank, peak gain | at least 20 | 27.45 | 27.9 | 28.32 | dB | extracted | run J |
| bank half-span of the tank's MIM share | at least 15 | 19.59 | 20.64 | 21.65 | % | extracted | run J |
| bank Q, codes 0 and 15 | at least 10 | 27.67 | 47.19 | 48.26 |  | extracted | run J |
| M1's current from the bias into a replica finger | at least 3, at most 6.65 | 4.696 | 5.125 | 5.986 | mA | extracted | run J |

<!-- end of generated characteristics -->

### Large-signal figures, device voltages and the tone range (recorded runs)

| figure | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| input P1dB, transistors (gain 1 dB under its value at -35 dBm) | -8.2 dBm | -8.8 dBm | -8.7 dBm | -8.1 dBm | `make b1-run` |
| input P1dB, model (stretch row p1db: at least -22 dBm) | -6.3 dBm | -7.6 dBm | -7.2 dBm | -6.5 dBm | `make b1-run` (model bench) |
| largest input at which every MOS device stays within 1.98 V (gate-drain, gate-source, gate-body, drain-source) | -12.5 dBm | -12.5 dBm | -12.5 dBm | -10.0 dBm | `make b1-run` |
| the device and pair that first exceed 1.98 V | M2 drain-source, 2.04 V at -10 dBm | M2 drain-source, 2.14 V at -10 dBm | M2 drain-source, 2.03 V at -10 dBm | M2 drain-source, 2.14 V at -7.5 dBm | `make b1-run` |
| det at -35 / -10 dBm (inside the comparator's window) | 0.844 / 1.616 V | 0.624 / 1.470 V | 0.692 / 1.451 V | 1.071 / 1.743 V | `make b1-run` |
| search's loss against the best code, at -35 / -30 / -25 / -20 / -15 / -10 dBm | 0.578 / 0.025 / 0.123 / 0.123 / 0.025 / 0.025 dB | | | 0.300 / 0.300 / 0.075 / 0.075 / 0.075 / 0.075 dB | `make range-run` (before the margin's divider) |

`make b1-run` ran once on 2026-12-26 on this issue's design (the tree of the commit that carries
this datasheet's figures, before its documents): the whole circuit as transistors (extracted
core, joined) at its best code (7 at tt, 3 at ss_cold and ss_hot, 12 at ff_hot), one transient a
power from -35 to -5 dBm in 2.5 dB steps at the cal bench's solver settings (reltol 1e-3, 15
ps), the gain read from the tone's Fourier component of outp - outn on the solver's own points;
the model, which takes only M1 and M2's DC law, compresses 1.2-1.9 dB later. The device
voltages are read to the mV, the transient's resolution at reltol 1e-3.

Device voltages: d sits at vdd and swings up to 1.2 V about it at -10 dBm. No MOS device has d on
one terminal and a rail on another any more: M2's gate sits at vcg = 0.89 vdd, so its gate to
body is 0.89 vdd plus a few mV; the bank's off drains sit at voff = 0.5 vdd and take 0.8 of the
swing, and its on gates sit at vsw = 0.9 vdd; the detector's follower takes 0.8 of the swing on
vdb with its body on its source. At the -25 dBm calibration tone the largest such voltage is
1.80 V at tt, 1.62 V at the ss corners and 1.98 V at ff_hot, a bank inverter across the supply
itself (project row device_voltage, run I). What binds at large input is M2's drain-source, d's
crest less M1's drain: within 1.98 V up to -12.5 dBm at tt and the ss corners and -10 dBm at
ff_hot. MIMs and junctions are not MOS devices: the fixed MIM from d to vss sees vdd plus the
swing (2.02 V at -35 dBm at ff_hot), as any capacitor on the tank must.

Tone range: a code wins when its det leads held by the margin and the search's errors, about
2.9 mV at tt (doc/design_notes.md, the search's budget). `make range-run` (2026-12-26, the
auto-zeroed search with the margin's earlier mirror-fed rail, not repeated since the divider):
at tt the search stops 0.578, 0.025, 0.123, 0.123, 0.025 and 0.025 dB under the best code at
-35, -30, -25, -20, -15 and -10 dBm (det's slope over the codes 2.6 mV/dB at -35 dBm, 85 mV/dB
at -10 dBm), at ff_hot 0.300, 0.300, 0.075, 0.075, 0.075 and 0.075 dB: within 1 dB over the
whole range, and within the 0.3 dB aim except at -35 dBm at tt.

## Curves

![Gain at the 16 codes](img/gain_freq.png)

Gain against frequency at the 16 codes at tt: transistors (solid, the whole circuit's .ac on the
extracted core) and the model (dashed); the band 2.40-2.48 GHz shaded. Model bench, run I.

![NF and S11](img/nf_s11_freq.png)

NF and S11 against frequency at each corner's best code (the whole circuit's .noise and .ac, the
extracted core). Model bench, run I.

![Calibration](img/cal_wave.png)

A cold wake at tt: det and held (top), and the bank code with dec, done and az (bottom, 0 / 15
for low / high) against time, pd released at 0.05 us. az is high from WAIT's first edge to its
last (0.09-0.41 us) while held follows det, and falls 40 ns before slot 0's strobe. Then held
steps up by the margin (about 1.7 mV) each time trk falls, and re-tracks each code that wins:
codes 1 to 4 and 6 win. Code 5's det led held by 0.62 mV 1 ns before its strobe, still rising
(0.24 mV in its last 10 ns: det's filter and the preamplifier settle through the 80 ns slot), and
lost; code 6 led by 1.47 mV and won; code 7, 0.025 dB over code 6, stood 1.67 mV under held, and
the search keeps code 6, 0.025 dB under the best. While it holds, held follows det's moves by
about 6.7 % through the comparator's input pair (its slow fall after 1.1 us). dec's first high
level is the comparator's output before slot 0, which the controller does not read. Cal bench,
run I.

![Search loss](img/cal_loss.png)

The search's loss against the best of the 16 codes over 8 mismatch samples at each corner
(signoff's values.csv, run J); the dashed line is the project row cal_loss_aim's 0.3 dB.

![Gain against input power](img/gain_pin.png)

Gain against available input power at the best code, at the four corners: the whole circuit as
transistors (points, `make b1-run`) and the model (dashed).

![Drawn core](img/core_layout.png)

The drawn core from build/layout/core.gds (`make layout`): bias (left), lna, and the capbank with
its 46 pF decap (right), placed as the floorplan of layout/core.tcl.

## What is not modelled, and rows that apply to no block

- The transformer is a lumped model of three coupled 2.21 nH windings with a winding capacitance
  from the stacked-spiral result; the fringe capacitance between the primary and the secondaries
  is not modelled, nor is the substrate under the spirals, beyond the primary's winding
  capacitance to it.
- The coils, the pad (a 32 fF estimate) and the runs between the cells are estimates in the top
  netlist; extraction is capacitance only, so no drawn wire has resistance or inductance in any
  run, and M1's gate resistance is a computed element.
- The peak detector, the hold and the comparator are schematics: they are not drawn.
- The model's compression rests on a quasi-static DC law of M1 and M2; the bank switches', the ESD
  diodes' and the junctions' nonlinearity are not in it.
- No feedback amplifier and no self-biased block is in this IP, so no stability or start-up row
  applies: the bias is a mirror from the bench's reference, and the preamplifier is open loop.

## State of sign-off

Run J: `.ci/run` on a clean clone of commit 0bbe4c6 (the auto-zeroed search with the margin's
divider, 2026-12-26): `signoff run signoff/bistack_lna.toml` gave **SIGNOFF PASS**: every row of
the specification (the binding rows at every corner, cal_loss over 8 mismatch samples at each
corner, the model, logic and flow rows, the stretch rows) and the project's rows (cal_loss_aim
and cmp_trip_mismatch over 8 samples at each corner, cmp_trip, hold_margin, device_voltage and
the rest) measured and met, the lock equal, and the seven planted faults of that configuration
caught (a comparator reference switch on vss, caught by idd_pd; the transformer's winding
capacitance ten times too large, caught by xfmr_srf; the stored code written at every slot's
end, caught by the logic bench; the spiral model's two; the pad's sidewall diode left out,
caught by esd_c_match; the comparator's az switches never closing, caught by cmp_trip). `signoff
run signoff/core.toml` gave **SIGNOFF PASS**: DRC (KLayout and Magic), LVS and extraction of lna,
capbank and bias, the four block rows, and the layout fault (bit 1 drawn with three units, caught
by LVS). The generated table above is run J's; the curves' captions name their run (run I,
commit aa0cfda, the same circuits and benches).

Open, on signoff/pending, which CI prints; none is a row of the specification:

- **device_stress_aim**: every MOS device stays within 1.98 V at the -25 dBm tone at every corner
  (row device_voltage), and up to -12.5 dBm at tt and the ss corners, -10 dBm at ff_hot; the
  -10 dBm aim is missed at three corners, where M2's drain-source reaches 2.03-2.14 V. The gain
  step (a later step) is the fix.
- **search_code_settings**: at the solver settings CI can carry, the search's loss lies within
  0.1 dB of a reltol 1e-5 run of the same sample in 4 of 6 runs (`make step-run` at tt and
  ff_hot, nominal and two samples, with the margin's divider); at tt CI's settings keep code 6 and
  the reference code 5, 0.098-0.101 dB apart, the two codes' det levels about 1.5 mV apart
  against the 1.7 mV margin.
- **ci_time**: `.ci/run` takes about 200-230 processor-minutes on this machine against the 150 it
  may take (runs H and I), most of it the specification's 36 whole-circuit cal transients.
