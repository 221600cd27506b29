#!/usr/bin/env python3
"""power_sweep: input 1 dB compression of the whole bistack-lna as transistors, and device stress.

At the corner's best code (the 16-code .ac of benches/cal_ac.sp), one transient a power
(benches/power_sweep.sp) from -35 to -5 dBm available. Each run gives the gain at 2.44 GHz (the
tone's Fourier component of v(outp) - v(outn) over 49 cycles on the solver's own time points,
against the available voltage; the cal bench's solver settings) and
the largest voltage between two terminals of any kit device over the kept 150 ns, over all
pairs and over the MOS devices' gate and channel pairs (g-d, g-s, g-b, d-s) alone. Prints the
input P1dB (gain 1 dB under the -35 dBm gain, interpolated) and the largest input at which no
device sees more than 1.98 V, each way, with the device pair that binds; writes
power_sweep.csv.
"""
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

POWERS_DBM = [-35 + 2.5 * i for i in range(13)]      # -35 to -5 dBm
JOBS = 2                                              # ngspice runs at once
V_MAX = 1.98                                          # the kit's 1.8 V devices at the top supply
CYCLES = 49                                           # Fourier window, whole cycles before 300 ns
OXIDE_CHANNEL = {("d", "g"), ("g", "s"), ("g", "b"), ("d", "s")}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"),
             "res": ("p", "n", "b"), "cap_mim": ("top", "bot"), "diode": ("a", "k")}


def subcircuits(paths):
    """{name: (ports, [(inst, nodes, model)])} from netlist files; '+' lines joined."""
    subs, cur = {}, None
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            tok = line.split()
            head = tok[0].lower()
            if head == ".subckt":
                ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
                cur = subs.setdefault(tok[1], (ports, []))[1]
            elif head == ".ends":
                cur = None
            elif cur is not None and head.startswith("x"):
                plain = [t for t in tok[1:] if "=" not in t]
                cur.append((tok[0], plain[:-1], plain[-1]))
    return subs


def kit_kind(model):
    for kind in TERMINALS:
        if model.startswith("sky130_fd_pr__") and kind in model:
            return kind
    return None


def devices(subs, name, prefix, portmap):
    """Every kit device under subcircuit `name`, flattened: (path, kind, {terminal: node})."""
    ports, body = subs[name]
    out = []
    for inst, nodes, model in body:
        mapped = [portmap.get(n, n if n in ("0", "gnd") else f"{prefix}{n}") for n in nodes]
        path = f"{prefix}{inst.lower()}"
        if model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(mapped):
                raise cb.BenchError(f"{path}: {len(mapped)} nodes for {model}'s {len(sub_ports)} ports")
            out += devices(subs, model, path + ".", dict(zip(sub_ports, mapped)))
        elif kit_kind(model):
            kind = kit_kind(model)
            if len(mapped) != len(TERMINALS[kind]):
                raise cb.BenchError(f"{path}: {model} with {len(mapped)} nodes")
            out.append((path, kind, dict(zip(TERMINALS[kind], mapped))))
    return out


def read_raw(path):
    """ngspice ASCII raw file: {vector name (lower case): numpy array}."""
    text = pathlib.Path(path).read_text()
    m_n = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    m_p = re.search(r"^No\. Points:\s*(\d+)", text, re.M)
    if not (m_n and m_p):
        raise cb.BenchError(f"{path}: not an ngspice raw file")
    nvar, npts = int(m_n.group(1)), int(m_p.group(1))
    head, _, values = text.partition("Values:\n")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("Variables:\n")[2], re.M)
    nums = np.array(values.split(), dtype=object)
    if len(names) != nvar or len(nums) != npts * (nvar + 1):
        raise cb.BenchError(f"{path}: {len(names)} names and {len(nums)} numbers for {nvar} x {npts}")
    table = nums.reshape(npts, nvar + 1)[:, 1:].astype(float)
    return {n.lower(): table[:, i] for i, n in enumerate(names)}


def node_voltage(wave, node):
    if node in ("0", "gnd"):
        return 0.0
    for key in (node, f"v({node})"):
        if key in wave:
            return wave[key]
    raise cb.BenchError(f"no waveform for node {node}")


def one_power(c, code, p_dbm, devs):
    tag = f"p{p_dbm:+.1f}".replace(".", "_").replace("+", "")
    raw = c["dir"] / f"{tag}.raw"
    deck = cb.fill("power_sweep.sp", HEADER=c["header"], NETLIST=c["netlist"], ROOT=cb.ROOT,
                   CODE=code, AMP=cb.tone_emf(p_dbm), RAW=raw, STEP=cb.TRAN_STEP,
                   RELTOL=cb.TRAN_RELTOL)
    cb.run_ngspice(deck, tag, c["dir"], "power_sweep_finished")
    wave = read_raw(raw)
    raw.unlink()                                      # waveforms are not kept
    t = wave["time"]
    vout = node_voltage(wave, "outp") - node_voltage(wave, "outn")
    phasor = cb.tone_phasor(t, vout, t[-1] - CYCLES / cb.F0, t[-1])
    gain_db = cb.db20(abs(phasor) / (cb.tone_emf(p_dbm) / 2))
    worst = {"all": (0.0, ""), "mos": (0.0, "")}
    for path, kind, term in devs:
        names = list(term)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                v = float(np.max(np.abs(node_voltage(wave, term[a]) - node_voltage(wave, term[b]))))
                groups = ["all"] + (["mos"] if kind in ("nfet", "pfet") and (a, b) in OXIDE_CHANNEL else [])
                for g in groups:
                    if v > worst[g][0]:
                        worst[g] = (v, f"{path} {a}-{b}")
    return {"p_dbm": p_dbm, "gain_db": gain_db, "vmax": worst["all"][0], "pair": worst["all"][1],
            "vmos": worst["mos"][0], "pair_mos": worst["mos"][1]}


def stress_ok(rows, key, pair):
    """The largest input, from -35 dBm up, before any run exceeds V_MAX; and the first pair over."""
    ok = None
    for r in rows:
        if r[key] > V_MAX:
            return ok, f"{r[key]:.3g} V at {r['p_dbm']} dBm, {r[pair]}"
        ok = r["p_dbm"]
    return ok, "none over the sweep"


def main():
    c = cb.corner()
    gain16, _, _, _ = cb.small_signal(c, 0)
    code = max(range(16), key=lambda k: gain16[k])
    subs = subcircuits([c["netlist"], cb.ROOT / "circuits" / "coils.spice",
                        cb.ROOT / "circuits" / "bistack_lna.spice"])
    top_ports = subs["bistack_lna"][0]
    devs = devices(subs, "bistack_lna", "xtop.", {p: p for p in top_ports})
    if not devs:
        raise cb.BenchError("no kit device found in the top")
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda p: one_power(c, code, p, devs), POWERS_DBM))
    g0 = rows[0]["gain_db"]
    p1db = None
    for a, b in zip(rows, rows[1:]):
        if a["gain_db"] > g0 - 1 >= b["gain_db"]:
            f = (a["gain_db"] - (g0 - 1)) / (a["gain_db"] - b["gain_db"])
            p1db = a["p_dbm"] + f * (b["p_dbm"] - a["p_dbm"])
            break
    with open(c["dir"] / "power_sweep.csv", "w") as out:
        out.write("p_in_dbm,gain_db,v_max_v,pair,v_max_mos_v,pair_mos\n")
        for r in rows:
            out.write(f"{r['p_dbm']},{r['gain_db']:.4f},{r['vmax']:.4f},{r['pair']},"
                      f"{r['vmos']:.4f},{r['pair_mos']}\n")
    if p1db is None:
        raise cb.BenchError(f"no 1 dB compression up to {POWERS_DBM[-1]} dBm")
    print(f"code = {code}")
    print(f"ac_gain_db = {gain16[code]:.4g}")
    print(f"p1db_dbm = {p1db:.4g}")
    for key, pair, name in (("vmax", "pair", "stress_ok_dbm"), ("vmos", "pair_mos", "stress_ok_mos_dbm")):
        ok, over = stress_ok(rows, key, pair)
        if ok is not None:                            # none: over already at the sweep's start
            print(f"{name} = {ok:.4g}")
        print(f"{name}: first over {V_MAX} V: {over}", file=sys.stderr)
    print(f"v_max_at_start_v = {rows[0]['vmax']:.4g}")
    print(f"v_max_mos_at_start_v = {rows[0]['vmos']:.4g}")


if __name__ == "__main__":
    cb.run_bench("power_sweep", main)
