"""calbench: what the command benches cal and warm share.

Each bench fills the deck templates beside this file (benches/cal_tran.sp, benches/cal_ac.sp)
with the corner's header and netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), runs
ngspice in $SIGNOFF_DIR, and reads back only what that run computed. Any failed run, missing
file, unparsed value or missing edge raises BenchError, and the bench exits non-zero.

Standard library only, so `python3 benches/cal.py` runs without the project's venv.
"""
import math
import os
import pathlib
import shutil
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 2.44e9                    # the tone and the tank's target
T_CLK = 20e-9                  # 50 MHz bench clock
IREF = "100u"                  # bench reference current into iref (circuits/bias.spice)
VVP = ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp"   # `make rtl`
T_PD = 50e-9                   # pd falls here (clock edges at 10 ns + n * 20 ns)
AC_INDEX_F0 = 40               # ac lin 81 2.40G 2.48G: point 40 is 2.44 GHz
# The transients' solver settings, chosen by `make step-run` (benches/step_study.py,
# doc/design_review.rst T1): trapezoidal, ngspice's reltol of 1e-3, at most 15 ps a step. There
# the gain at the tone reads within 0.05 dB of a reltol 1e-5 reference at tt and ff_hot, -35 and
# -25 dBm (0.07 dB high at 20 ps: the trapezoid's frequency warping of the tank). 10 ps reads
# within 0.02 dB, but there ngspice stopped the cal transient with "timestep too small"
# (doc/failures.md 45), and it costs 1.5 times as much. The search's chosen code at tt still differs from the reference's at every setting CI can
# carry (signoff/pending, search_code_settings).
TRAN_STEP = "15p"
TRAN_RELTOL = "1e-3"
REF_RELTOL = "1e-5"            # the reference that step-run and the tran_gain bench hold it to
# the kit's standard cells as transistors; the routed controller drives each output by a buf_4
STD_CELLS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OUTPUT_CELLS = ["sky130_fd_sc_hd__buf_4"]


class BenchError(RuntimeError):
    """A simulation failed or its output cannot be read: the bench must not print a figure."""


def run_bench(name, main):
    """Runs a command bench's main(); a BenchError ends it with its message and exit status 1."""
    try:
        main()
    except BenchError as err:
        print(f"{name}: {err}", file=sys.stderr)
        sys.exit(1)


def corner():
    """The corner signoff runs this bench at, from its environment."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "name": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


def fill(template, **values):
    """The template's text with every @NAME@ replaced; a marker left over is an error."""
    text = (ROOT / "benches" / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: markers not filled: {sorted(set(left))}")
    return text


def run_ngspice(deck_text, name, rundir, marker):
    """Runs one deck in batch mode; returns its log. Fails on a non-zero exit, an error line,
    or a missing end marker (a deck that stopped early)."""
    deck = rundir / f"{name}.sp"
    log = rundir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, stdout=out,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    # an aborted analysis lets the .control lines after it run on: its words are errors too
    errors = [ln for ln in text.splitlines()
              if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", ln, re.I)
              and "error(s)" not in ln.lower()]
    if rc != 0 or errors or f"{marker} = 1" not in text:
        detail = "; ".join(errors[:3]) or f"exit {rc}, no '{marker}' line"
        raise BenchError(f"ngspice {name} failed ({detail}); see {log}")
    return text


def echoed(log, name):
    """A value the deck echoed as 'name = number'."""
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not m:
        raise BenchError(f"the deck printed no value for {name}")
    return float(m.group(1))


def print_figures(figures, gain, digits=4):
    """Prints each figure as 'name = number' (floats to `digits` significant digits), then the
    gain at each code as gain_db_cK."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")
    for k, g in enumerate(gain):
        print(f"gain_db_c{k} = {g:.{digits}g}")


def read_wave(path):
    """wrdata output (single scale, vector names): {name: [values]}, with 'time'."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        parts = ln.split()
        if not parts:
            continue
        if len(parts) != len(names):
            raise BenchError(f"{path}: a row has {len(parts)} columns, not {len(names)}")
        for n, p in zip(names, parts):
            cols[n].append(float(p))
    if len(cols.get("time", [])) < 100:
        raise BenchError(f"{path}: too few points")
    return cols


def edges(t, v, threshold, rising):
    """Times at which v crosses threshold in the given direction (linear interpolation)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - threshold, v[i] - threshold
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def at(t, v, when):
    """v at time when, by linear interpolation."""
    if not t[0] <= when <= t[-1]:
        raise BenchError(f"time {when:.3e} lies outside the run")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    f = (when - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
    return v[lo] + f * (v[hi] - v[lo])


def mean_over(t, v, t0, t1):
    """Mean of v over [t0, t1] (samples on a uniform grid)."""
    vals = [x for tt, x in zip(t, v) if t0 <= tt <= t1]
    if not vals:
        raise BenchError(f"no samples in [{t0:.3e}, {t1:.3e}]")
    return sum(vals) / len(vals)


def envelope(t, x, period):
    """One value per RF cycle: half the peak-to-peak of x in each period (centre times)."""
    centres, env = [], []
    i, n = 0, len(t)
    start = t[0]
    while True:
        stop = start + period
        if stop > t[-1]:
            break
        lo, hi = math.inf, -math.inf
        while i < n and t[i] < stop:
            lo, hi = min(lo, x[i]), max(hi, x[i])
            i += 1
        if hi > lo:
            centres.append(start + period / 2)
            env.append((hi - lo) / 2)
        start = stop
    return centres, env


def recorded_run():
    """What a recorded run (a make target, never CI) changes in a copy of the bench, from the
    environment: CAL_VOS_MV, an offset in series with the comparator's det input (positive: det
    reads high, so a lower code can win; negative: against a win); CAL_DCFIX_FF, capacitance
    added on d beside the bank's fixed MIM; CAL_BOND = "L_nH,R_ohm", a bond wire on each of vdd
    and vss; CAL_PIN_DBM, the tone's available power in place of -25 dBm; CAL_RELTOL and
    CAL_STEP_PS, the transient's reltol and largest step in place of TRAN_RELTOL and TRAN_STEP
    (the reference cal runs of `make step-run`); CAL_NOISE_UV and CAL_NOISE_NS, a seeded
    Gaussian noise source (ngspice's trrandom, drawn from the run's seed) in series with the
    comparator's det input, its sigma in uV and a new value every CAL_NOISE_NS ns; CAL_WARM_RST=1,
    warm high from the start (from rst_n), where it is otherwise low."""
    try:
        bond = os.environ.get("CAL_BOND", "")
        step_ps = os.environ.get("CAL_STEP_PS", "")
        return {"vos_mv": float(os.environ.get("CAL_VOS_MV", "0")),
                "dcfix_ff": float(os.environ.get("CAL_DCFIX_FF", "0")),
                "bond": tuple(float(x) for x in bond.split(",")) if bond else (),
                "pin_dbm": float(os.environ.get("CAL_PIN_DBM", "-25")),
                "reltol": f"{float(os.environ.get('CAL_RELTOL', TRAN_RELTOL)):g}",
                "step": f"{float(step_ps):g}p" if step_ps else TRAN_STEP,
                "noise_uv": float(os.environ.get("CAL_NOISE_UV", "0")),
                "noise_ns": float(os.environ.get("CAL_NOISE_NS", "0")),
                "warm_rst": os.environ.get("CAL_WARM_RST", "0") == "1"}
    except ValueError as err:
        raise BenchError(f"a recorded run's setting cannot be read: {err}") from None


def top_copy(c, run):
    """The top netlist, or for a recorded run a copy of it in the run's folder with the offset
    and the capacitance step inserted. The product's netlist is unchanged."""
    top = ROOT / "circuits" / "bistack_lna.spice"
    if not run["vos_mv"] and not run["dcfix_ff"] and not run["noise_uv"]:
        return top
    text = top.read_text()
    edits = []
    if run["noise_uv"] and run["noise_ns"] <= 0:
        raise BenchError("CAL_NOISE_UV needs CAL_NOISE_NS, the time a noise value is held")
    if run["vos_mv"] or run["noise_uv"]:
        # det -> (offset) -> (noise) -> the comparator's inp
        sources = ""
        node = "det"
        if run["vos_mv"]:
            sources += f"Vos_run det_os {node} DC {run['vos_mv']}m\n"
            node = "det_os"
        if run["noise_uv"]:
            # its values change 5 ns into each period, between the 50 MHz clock's edges: a change
            # on a clock edge stopped the transient at 60 ns (timestep too small, failures 62)
            sources += (f"Vn_run det_n {node} DC 0 TRRANDOM(2 {run['noise_ns']}n 5n "
                        f"{run['noise_uv']}u 0)\n")
            node = "det_n"
        edits.append(("Xcmp    vdd vss det held stb az pd dec comparator",
                      f"{sources}Xcmp    vdd vss {node} held stb az pd dec comparator"))
    if run["dcfix_ff"]:
        edits.append(("Xbank   vdd vss d b3 b2 b1 b0 pd capbank",
                      f"Cstep_run d vss {run['dcfix_ff']}f\nXbank   vdd vss d b3 b2 b1 b0 pd capbank"))
    for line, new in edits:
        if line not in text:
            raise BenchError(f"the top has no line '{line}': cannot make the recorded run's copy")
        text = text.replace(line, new)
    copy = c["dir"] / "bistack_lna_run.spice"
    copy.write_text(text)
    return copy


def supplies(run):
    """The bench's vdd and vss: ideal at the top's pins, or through a bond wire each."""
    if not run["bond"]:
        return "Vdd   vdd 0 {vdd}\nVss   vss 0 0"
    l_nh, r_ohm = run["bond"]
    return (f"Vdd   vdd_pin 0 {{vdd}}\nLbw_dd vdd_pin vdd_b {l_nh}n\nRbw_dd vdd_b vdd {r_ohm}\n"
            f"Vss   vss_pin 0 0\nLbw_ss vss_pin vss_b {l_nh}n\nRbw_ss vss_b vss {r_ohm}")


def std_cells(rundir, names):
    """A deck-local copy of the named .subckt blocks of the kit's standard-cell netlist, in the
    run's folder (the whole file is 0.9 MB of cells that the deck does not use)."""
    if not STD_CELLS.is_file():
        raise BenchError(f"the kit's standard-cell netlist {STD_CELLS} is missing")
    text = STD_CELLS.read_text()
    blocks = []
    for name in names:
        m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b", text, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{STD_CELLS} has no .subckt {name}")
        blocks.append(merge_fingers(m.group(0)))
    out = rundir / "std_cells.spice"
    out.write_text(f"* from {STD_CELLS}, parallel fingers merged (calbench.merge_fingers)\n"
                   + "\n".join(blocks) + "\n")
    return out


def merge_fingers(block):
    """One device with m = n for each set of n equal fingers in parallel (the same gate, bulk,
    model and size, drain and source either way round): buf_4's output stage is four fingers a
    side, the same current and charge as one device of m = 4, and each instance costs the same
    to evaluate at every timepoint (doc/failures.md 64). As in layout/join_fingers.py, the merged
    device carries mult = n too, which the kit's mismatch reads (sigma over sqrt(l w mult))."""
    lines = block.splitlines()
    merged, order = {}, []
    rest = []
    for line in lines:
        f = line.split()
        if len(f) >= 6 and f[0][0] in "xX" and "fet" in f[5] and all("=" in x for x in f[6:]):
            d, g, s, b = f[1:5]
            key = (tuple(sorted((d, s))), g, b, f[5], tuple(sorted(f[6:])))
            if key not in merged:
                merged[key] = [f, 0]
                order.append(key)
            merged[key][1] += 1
        else:
            rest.append(line)
    devices = []
    for k in order:
        f, n = merged[k]
        devices.append(" ".join(f + ([f"m={n}", f"mult={n}"] if n > 1 else [])))
    return "\n".join(rest[:1] + devices + rest[1:])


def tone_emf(p_dbm):
    """EMF amplitude of the 50 ohm source that makes p_dbm available, P = V^2 / (8 Rs):
    35.57 mV at -25 dBm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def transient(c, warm, t_warm, t_off, vvp, t_end):
    """Runs cal_tran.sp once (pd falls at T_PD; with warm, pd rises again at t_warm for t_off
    and falls with warm = 1) and returns its waveform."""
    if not pathlib.Path(vvp).is_file():
        raise BenchError(f"{vvp} is missing: run `make rtl` first")
    # ngspice lowercases a model's sim_args, so an absolute path with capitals in it (a clone in
    # /work/ci-G) names no file and the controller never runs (doc/failures.md 63): the run
    # takes a copy in its own folder, ngspice's working directory, by a lowercase relative name
    shutil.copyfile(vvp, c["dir"] / "cal_ctrl_cosim.vvp")
    vvp = "cal_ctrl_cosim.vvp"
    wave_file = c["dir"] / "cal_wave.txt"
    run = recorded_run()
    deck = fill("cal_tran.sp", HEADER=c["header"], NETLIST=c["netlist"], ROOT=ROOT,
                TOP=top_copy(c, run), CELLS=std_cells(c["dir"], OUTPUT_CELLS),
                SUPPLIES=supplies(run), EMF=tone_emf(run["pin_dbm"]), T_PD=T_PD,
                T_WARM=t_warm, T_OFF=t_off, WARM=c["vdd"] * warm,
                WARM0=c["vdd"] * run["warm_rst"], IREF=IREF, VVP=vvp,
                HELD0=c["vdd"], T_END=t_end, WAVE=wave_file, STEP=run["step"],
                RELTOL=run["reltol"])
    run_ngspice(deck, "cal_tran", c["dir"], "cal_tran_finished")
    return read_wave(wave_file)


def wake_time(wave, t_pd, t_end):
    """Wake: the later of the last time the envelope of
    v(outp) - v(outn) lies outside +-1 dB of its final value and done's rise, less pd's fall.
    The final value is the envelope's mean over the run's last 100 ns. Returns (wake_s,
    t_done, final_envelope, t_last_outside)."""
    t = wave["time"]
    diff = [p - m for p, m in zip(wave["v(outp)"], wave["v(outn)"])]
    tc, env = envelope(t, diff, 1.0 / F0)
    final_vals = [e for c, e in zip(tc, env) if c >= t_end - 100e-9]
    if not final_vals:
        raise BenchError("no envelope in the last 100 ns")
    final = sum(final_vals) / len(final_vals)
    lo, hi = final * 10 ** (-1 / 20), final * 10 ** (1 / 20)
    t_last_out = t_pd
    for c, e in zip(tc, env):
        if c > t_pd and not lo <= e <= hi:
            t_last_out = c
    vdd = max(wave["v(done)"])
    rises = [x for x in edges(t, wave["v(done)"], vdd / 2, True) if x > t_pd]
    if not rises:
        raise BenchError("done never rose after pd fell")
    t_done = rises[0]
    return max(t_last_out, t_done) - t_pd, t_done, final, t_last_out


def code_at(wave, when, vdd):
    """The bank code on b3..b0 at a time."""
    t = wave["time"]
    bits = [at(t, wave[f"v(b{i})"], when) > vdd / 2 for i in (3, 2, 1, 0)]
    return sum(int(bit) << (3 - i) for i, bit in enumerate(bits))


def order_violations(wave, t_from, t_to, vdd):
    """During the search every change of b must come while trk is low, at least a
    quarter cycle after trk's last fall. Counts the changes of b that break that."""
    t = wave["time"]
    trk_falls = edges(t, wave["v(trk)"], vdd / 2, False)
    changes = set()
    for i in (3, 2, 1, 0):
        v = wave[f"v(b{i})"]
        changes.update(edges(t, v, vdd / 2, True) + edges(t, v, vdd / 2, False))
    bad = 0
    for c in sorted(x for x in changes if t_from < x < t_to):
        before = [f for f in trk_falls if f < c]
        if at(t, wave["v(trk)"], c) > vdd / 2 or not before or c - before[-1] < T_CLK / 4:
            bad += 1
    return bad


def ac_codes_block(vdd):
    """The .control lines that run .ac at each of the 16 codes and echo, per code, the gain
    (available source voltage to |v(outp) - v(outn)|), |v(d)| and the worst |S11| in band."""
    lines = []
    for k in range(16):
        bits = [(k >> s) & 1 for s in (3, 2, 1, 0)]
        for name, bit in zip(("vb3", "vb2", "vb1", "vb0"), bits):
            lines.append(f"alter {name} dc = {vdd * bit}")
        lines += [
            "ac lin 81 2.40G 2.48G",
            f"let g0 = mag(v(outp)[{AC_INDEX_F0}] - v(outn)[{AC_INDEX_F0}]) / 0.5",
            f"let d0 = mag(v(xtop.d)[{AC_INDEX_F0}])",
            "let s11w = vecmax(mag(2 * v(src) - 1))",
            f'echo "ac_gain_{k} = $&g0"',
            f'echo "ac_d_{k} = $&d0"',
            f'echo "ac_s11max_{k} = $&s11w"',
        ]
    return "\n".join(lines)


def db20(x):
    return 20 * math.log10(x)


def tone_phasor(t, v, t0, t1):
    """The complex amplitude of v's component at F0 over [t0, t1], by the trapezoidal rule on
    the solver's own time points (no resampling onto a grid)."""
    pts = [(x, y) for x, y in zip(t, v) if t0 <= x <= t1]
    if len(pts) < 2 or pts[-1][0] - pts[0][0] < 0.9 * (t1 - t0):
        raise BenchError(f"too few time points between {t0:.4g} and {t1:.4g} s")
    acc = 0
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        fa = ya * complex(math.cos(2 * math.pi * F0 * xa), -math.sin(2 * math.pi * F0 * xa))
        fb = yb * complex(math.cos(2 * math.pi * F0 * xb), -math.sin(2 * math.pi * F0 * xb))
        acc += (fa + fb) / 2 * (xb - xa)
    return 2 * acc / (pts[-1][0] - pts[0][0])


def tone_tran(c, code, p_dbm, tag, out, reltol=TRAN_RELTOL, step=TRAN_STEP, t_end=300e-9,
              t_start=0.0):
    """Runs benches/tone_tran.sp once: the whole circuit at a fixed code with one tone, kept from
    t_start to t_end. A .raw `out` gets every vector (ASCII), any other v(outp) and v(outn)
    (wrdata). Returns the run's wall time in seconds."""
    if pathlib.Path(out).suffix == ".raw":
        save, write = "", f"set filetype=ascii\nwrite {out}"
    else:
        save = "save v(outp) v(outn)"
        write = f"set wr_singlescale\nset wr_vecnames\nwrdata {out} v(outp) v(outn)"
    deck = fill("tone_tran.sp", HEADER=c["header"], NETLIST=c["netlist"], ROOT=ROOT, CODE=code,
                AMP=tone_emf(p_dbm), RELTOL=reltol, STEP=step, T_END=f"{t_end:g}",
                T_START=f"{t_start:g}", SAVE=save, WRITE=write)
    start = time.monotonic()
    run_ngspice(deck, tag, c["dir"], "tone_tran_finished")
    return time.monotonic() - start


def tone_gain(c, code, p_dbm, reltol, step, tag, t_end=300e-9, cycles=49):
    """The whole circuit at a fixed code with one tone (tone_tran): the gain from the available
    voltage to v(outp) - v(outn) at F0 over the last `cycles` whole cycles before t_end.
    Returns (gain_db, seconds of wall time)."""
    wave_file = c["dir"] / f"{tag}.txt"
    seconds = tone_tran(c, code, p_dbm, tag, wave_file, reltol, step, t_end)
    wave = read_wave(wave_file)
    wave_file.unlink()                                # waveforms are not kept
    t = wave["time"]
    diff = [p - m for p, m in zip(wave["v(outp)"], wave["v(outn)"])]
    phasor = tone_phasor(t, diff, t[-1] - cycles / F0, t[-1])
    return db20(abs(phasor) / (tone_emf(p_dbm) / 2)), seconds


def peak_code(per_code):
    """The code whose value is the largest of the 16 (the lower code on a tie): the best code
    from the gains, or the primary's from |d|."""
    if len(per_code) != 16:
        raise BenchError(f"{len(per_code)} values, not one for each of the 16 codes")
    return max(range(16), key=lambda k: per_code[k])


def best_code(c):
    """The corner's best code by the whole circuit's .ac gain at F0 (cal_ac.sp; its noise at code
    0 is not read), and the 16 gains in dB."""
    gain16, _, _, _ = small_signal(c, 0)
    return peak_code(gain16), gain16


def small_signal(c, code):
    """.ac at all 16 codes and .noise at `code`: per-code gain_db, |d|, worst S11 in band, and
    the noise figure at the chosen code (source at 290 K)."""
    bits = [(code >> s) & 1 for s in (3, 2, 1, 0)]
    run = recorded_run()
    deck = fill("cal_ac.sp", HEADER=c["header"], NETLIST=c["netlist"], ROOT=ROOT, IREF=IREF,
                TOP=top_copy(c, run), SUPPLIES=supplies(run),
                CODES=ac_codes_block(c["vdd"]),
                B3=c["vdd"] * bits[0], B2=c["vdd"] * bits[1], B1=c["vdd"] * bits[2],
                B0=c["vdd"] * bits[3])
    log = run_ngspice(deck, "cal_ac", c["dir"], "cal_ac_finished")
    rb_drop = echoed(log, "rb_drop_mv")
    if abs(rb_drop) > 1.0:
        raise BenchError(f"the operating point puts {rb_drop:.2f} mV across Rb, which carries no DC:"
                         " ngspice's .op is unbalanced")
    gain = [db20(echoed(log, f"ac_gain_{k}")) for k in range(16)]
    dmag = [echoed(log, f"ac_d_{k}") for k in range(16)]
    s11 = [db20(echoed(log, f"ac_s11max_{k}")) for k in range(16)]
    # NF = total output noise over the output noise of the 50 ohm source at T0 = 290 K, where
    # the latter is 4 k T0 Rs |H_emf|^2 and H_emf = 0.5 * gain (EMF, not available, voltage).
    on = echoed(log, "noise_out")
    h_emf = 0.5 * 10 ** (gain[code] / 20)
    src = 4 * 1.380649e-23 * 290.0 * 50.0 * h_emf ** 2
    nf = 10 * math.log10(on ** 2 / src)
    return gain, dmag, s11, nf
