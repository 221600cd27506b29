# bistack-lna

bistack-lna is a 2.44 GHz inductively degenerated cascode LNA on SKY130 for a duty-cycled
short-range receiver, loaded by a 1-to-2 stacked-spiral transformer that drives a mixer
differentially. It wakes from power-down, centres its tank with a 4-bit MIM bank by a 16-code
maximum search (peak detector, track-and-hold, StrongARM comparator and a SystemVerilog
controller), and gives at least 12 dB of gain within 2 us.

```
                       off-chip                 |  core: lna, capbank, bias          |  lumped coils, Q 6
 50 ohm, -25 dBm ---- Cdc ---- Lg (Q 30) ---- rfin -- Rg -- M1 gate                      vdd
                                                |     M1 source -- Lsrc -- vss           |
                                    bias: vg --Rb-+   M1 drain -- M2 (gate on vdd) -- d -- Lp ===k=== Ls1 -- outp -- 100 fF
                                    (iref, pd)                                     |              ct --- vct
                                                                                   |      Ls2 -- outn -- 100 fF
                                          capbank b[3:0] ---------------------------+
                                          peakdet(d) -> det (filtered) -+- trackhold(trk) -> held
                                                                       +- comparator(stb): det > held -> dec
 cal_ctrl (SystemVerilog, cosimulated in ngspice by d_cosim): clk 50 MHz, rst_n, pd, warm, dec -> b[3:0], stb, trk, done
```

## Results at typical

The whole circuit as first-cut transistors with the controller in the loop. The tt column is
SKY130 tt, 1.80 V, 27 C, from `signoff run signoff/bistack_lna.toml` (run A of docs/review.md,
2026-12-25, the commit that carries this table); `make cal` prints the same cal figures at tt.
Schematic netlists only: the core is not drawn yet.

| row (specification) | limit | tt | worst of the four corners |
|---|---|---|---|
| gain at 2.44 GHz, calibrated code | >= 12 dB | 26.69 dB | 25.98 dB (ff_hot) |
| noise figure, calibrated code | <= 5.5 dB | 2.31 dB | 2.98 dB (ss_hot) |
| S11, 2.40-2.48 GHz | <= -7 dB | -17.4 dB | -15.0 dB (ss_cold) |
| search loss against the best code | <= 1 dB | 0.22 dB (code 4, best 6); 8 mismatch samples 0.07-0.42 dB | 0.40 dB (ff_hot, code 7, best 11) |
| wake-up with calibration | <= 2 us | 1.652 us | 1.652 us |
| active supply current | <= 7 mA (tt) | 4.66 mA | |
| powered-down current, reference off | <= 5 uA (ff_hot) | | 0.79 uA (ff_hot) |
| warm wake onto the stored code (stretch) | <= 1 us | 0.372 us | 0.372 us |
| input P1dB from the model (stretch) | >= -22 dBm | not built yet | |

d swings 209 mV at -25 dBm at tt (192-219 mV over corners). The worst-corner column and the
mismatch samples are from the same `signoff run` (docs/review.md, run A); the search loss at
ss_cold, ss_hot and ff_hot is the cal bench's loss_db at those corners, which the locked row does
not judge (it judges the 8 samples at tt). The search stops up to one hold margin (about 0.3 dB of
det) below the peak: that is the price of the margin that keeps comparator offset from walking it
down (doc/design_review.rst).

Every row that the transistors judge is met at the four corners and over the 8 mismatch samples,
on schematic netlists. Not built yet: the drawn and extracted core, the Python model (gain against
code, noise, P1dB), the controller's self-checking bench and its OpenROAD flow, and the circuit,
layout and logic faults. Every item not met or not built is listed in signoff/pending, which CI
prints.

## Commands

On a new machine (this project's kind: the SKY130 kit under $PDK_ROOT, ngspice 45 with d_cosim,
Icarus Verilog 13 and `signoff` on the PATH):

    make cal         # the main job: the whole circuit at typical (wake, search, results)
    make test        # the tests, what CI runs: pytest, `signoff run` on each configuration, signoff/pending

Recorded runs, longer than CI needs, with their results in docs/review.md: `make o4-run` (a longer
WAIT must fail the wake row), `make o2-run` (8 mismatch seeds at ss_hot), `make case1-run` (an
adverse comparator offset at ss_hot), `make l3-run` (a 5 ns pd pulse in mid-search).

`make test` makes a venv (.venv) with the Python packages the project imports (numpy, scipy,
scikit-rf, pytest) the first time. `.ci/run` installs the system packages (make, patch,
python3-venv) and calls `make test` on a clean build.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). `make test` runs
`signoff run` whole on each configuration in signoff/. Only SIGNOFF PASS, its last line, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which
is not a sign-off.

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block a file: lna, bias, capbank, peakdet, trackhold, comparator; coils.spice (lumped coils); bistack_lna.spice (the top, with Rg) |
| rtl/ | cal_ctrl.sv (the controller) and cal_ctrl_cosim.sv (its d_cosim wrapper) |
| model/ | spiral.py: the stacked spiral's winding capacitance and self-resonance |
| benches/ | plain ngspice decks; cal.py and warm.py are the command benches, with their deck templates |
| signoff/ | bistack_lna.toml (the configuration), bistack_lna.limits.toml (the specification's locked limits, an equal copy), pending |
| tests/ | pytest; tests/cases (own inputs), tests/faults (planted bugs as patches) |
| docs/ | review.md (the review findings, their fixes and runs), failures.md (design failures met) |
| doc/ | design_review.rst: cases of later reviews of the plan that held, and what the design does about them |
