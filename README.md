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
                             bias: vg --Rb-+   M1 drain -- M2 (gate on vdd) -- d -- Lp ===k=== Ls1 -- outp -- 100 fF
                             (iref, pd)                                     |              ct --- vct
                                                                            |      Ls2 -- outn -- 100 fF
                                   capbank b[3:0] ---------------------------+
                                   peakdet(d) -> det (filtered) -+- trackhold(trk, vbn) -> held
                                                                +- comparator(stb, pd): det > held -> dec
 cal_ctrl (SystemVerilog, cosimulated in ngspice by d_cosim): clk 50 MHz, rst_n, pd, warm, dec -> b[3:0], stb, trk, done
```

## Results

The whole circuit with the controller in the loop, from `signoff run signoff/bistack_lna.toml` in
the clean-clone run of `.ci/run` on commit 428e134 (run B of doc/design_review.rst, 2026-12-25;
the documents were brought up to it afterwards). lna, capbank and
bias are **extracted** from layout/core.tcl (C only) with the coils, the pad, Rg and the runs
between the cells from the top netlist; the detector, hold and comparator are still schematic
(signoff's values.csv calls every row "schematic" for that reason). tt is SKY130 tt, 1.80 V, 27 C.

| row (specification) | limit | tt | worst of the four corners | netlist |
|---|---|---|---|---|
| gain at 2.44 GHz, calibrated code | >= 12 dB | 26.92 dB | 26.29 dB (ff_hot) | core extracted |
| noise figure, calibrated code | <= 5.5 dB | 2.47 dB | 3.23 dB (ss_hot) | core extracted |
| S11, 2.40-2.48 GHz | <= -7 dB | -20.9 dB | -19.7 dB (ff_hot) | core extracted |
| search loss against the best code, 8 mismatch samples at each corner | <= 1 dB | 0.04-0.36 dB | 0.61 dB (ss_hot) | core extracted |
| wake-up with calibration | <= 2 us | 1.651 us | 1.652 us (ss) | core extracted |
| active supply current | <= 7 mA (tt) | 4.67 mA | | core extracted |
| powered-down current, reference off | <= 5 uA (ff_hot) | | 0.61 uA (ff_hot) | core extracted |
| warm wake onto the stored code (stretch) | <= 1 us | 0.372 us | 0.372 us | core extracted |
| input P1dB from the model (stretch) | >= -22 dBm | not built yet | | |

Best code of the 16: 7 at tt, 3 at ss_cold and ss_hot, 12 at ff_hot (project row bank_centre,
2 to 13). d swings 220 mV at -25 dBm at tt (204-245 mV over the corners). The drawn core alone
(`signoff run signoff/core.toml` in the same run, SIGNOFF PASS): DRC clean in KLayout and Magic, LVS match and
extraction for the three cells; lna peak gain into its lumped tank 27.5-28.6 dB, bank half-span
18.6-20.7%, bank Q 33-54, M1's current through the bias into a replica finger 4.7-6.0 mA. The
recorded runs (`make d1-run`, `make d2-run`, `make crossings-run`) and the review findings are in
doc/design_review.rst.

Not built yet, each on signoff/pending, which CI prints: the Python model (gain against code,
noise, P1dB), the controller's self-checking bench and its OpenROAD flow, the second circuit fault
and the logic fault, the datasheet and finding B1's power sweep.

## Commands

On a new machine (this project's kind: the SKY130 kit under $PDK_ROOT, Magic, Netgen, KLayout,
ngspice 45 with d_cosim, Icarus Verilog 13 and `signoff` on the PATH):

    make cal         # the main job: the whole circuit at typical (wake, search, results)
    make test        # the tests, what CI runs: layout, pytest, `signoff run` on each configuration,
                     # signoff/pending

`make layout` draws the core (build/layout/, never committed) and prints the lengths of the runs
between the cells that the top netlist carries. Recorded runs, longer than CI needs, with their
results in doc/design_review.rst and docs/review.md: `make o4-run` (a longer WAIT must fail the
wake row), `make o2-run` (8 mismatch seeds at ss_hot), `make case1-run` (an adverse comparator
offset at ss_hot), `make l3-run` (a 5 ns pd pulse in mid-search), `make d1-run` (4.5 mV of offset
against the win at ff_hot, the fixed MIM stepped half an LSB each way), `make d2-run` (bond wires
on vdd and vss), `make crossings-run` (each block's bench at the crossings of runs/crossings.toml).

`make test` makes a venv (.venv) with the Python packages the project imports (numpy, scipy,
scikit-rf, pytest, klayout) the first time. `.ci/run` installs the system packages (make, patch,
python3-venv) and calls `make test` on a clean build; it takes about 30 minutes on 8 cores.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). `make test` runs
`signoff run` whole on each configuration in signoff/. Only SIGNOFF PASS, its last line, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which
is not a sign-off.

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block a file: lna, bias, capbank, peakdet, trackhold, comparator; coils.spice (lumped coils); bistack_lna.spice (the top: pad and ESD, Rg, the runs between cells) |
| layout/core.tcl | the drawn core: lna, capbank and bias from the kit's Magic generators, and their floorplan |
| rtl/ | cal_ctrl.sv (the controller) and cal_ctrl_cosim.sv (its d_cosim wrapper) |
| model/ | spiral.py: the stacked spiral's winding capacitance and self-resonance |
| benches/ | plain ngspice decks; cal.py and warm.py are the command benches, with their deck templates; core_*.sp hold one drawn block with its neighbours |
| signoff/ | bistack_lna.toml (the whole circuit), core.toml (the drawn core, kind analog), bistack_lna.limits.toml (the specification's locked limits, an equal copy), pending |
| runs/ | crossings.toml: the crossings' configuration, outside CI |
| tests/ | pytest (coils, spiral, controller, Rg from the layout); tests/cases (own inputs), tests/faults (planted bugs as patches) |
| docs/ | review.md (the first review's findings), failures.md (design failures met) |
| doc/ | design_review.rst: later reviews' findings (a second review's case 1, D1-D4) and the recorded runs |
