"""devices: the kit devices of the whole top, flattened, and the voltages across them in a run.

What power_sweep and vstress share: the netlists read into subcircuits, every kit device under
bistack_lna with its terminals' nodes, an ngspice ASCII raw file read back, and the largest
voltage between two terminals over a run. Any device, node or value it cannot find raises
calbench.BenchError.
"""
import collections
import pathlib
import re

import numpy as np

import calbench as cb

V_MAX = 1.98                                          # the kit's 1.8 V devices at the top supply
MOS = ("nfet", "pfet")
OXIDE_CHANNEL = {("d", "g"), ("g", "s"), ("g", "b"), ("d", "s")}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"),
             "res": ("p", "n", "b"), "cap_mim": ("top", "bot"), "diode": ("a", "k")}
# the largest |v(a) - v(b)| of a run between two terminals of a device; mos: a MOS device's
# oxide or channel pair
Pair = collections.namedtuple("Pair", "v path model pair mos")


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
    """Every kit device under subcircuit `name`, flattened:
    (path, kind, model, {terminal: node})."""
    ports, body = subs[name]
    out = []
    for inst, nodes, model in body:
        mapped = [portmap.get(n, n if n in ("0", "gnd") else f"{prefix}{n}") for n in nodes]
        path = f"{prefix}{inst.lower()}"
        if model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(mapped):
                raise cb.BenchError(f"{path}: {len(mapped)} nodes for {model}'s "
                                    f"{len(sub_ports)} ports")
            out += devices(subs, model, path + ".", dict(zip(sub_ports, mapped)))
        elif kit_kind(model):
            kind = kit_kind(model)
            if len(mapped) != len(TERMINALS[kind]):
                raise cb.BenchError(f"{path}: {model} with {len(mapped)} nodes")
            out.append((path, kind, model, dict(zip(TERMINALS[kind], mapped))))
    return out


def top_devices(c):
    """Every kit device of the whole top (the corner's netlist, the coils, bistack_lna) as the
    rf_fixture instantiates it (Xtop, its ports on nodes of their own names)."""
    subs = subcircuits([c["netlist"], cb.ROOT / "circuits" / "coils.spice",
                        cb.ROOT / "circuits" / "bistack_lna.spice"])
    if "bistack_lna" not in subs:
        raise cb.BenchError("circuits/bistack_lna.spice has no subcircuit bistack_lna")
    top_ports = subs["bistack_lna"][0]
    devs = devices(subs, "bistack_lna", "xtop.", {p: p for p in top_ports})
    if not devs:
        raise cb.BenchError("no kit device found in the top")
    return devs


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
        raise cb.BenchError(f"{path}: {len(names)} names and {len(nums)} numbers "
                            f"for {nvar} x {npts}")
    table = nums.reshape(npts, nvar + 1)[:, 1:].astype(float)
    return {n.lower(): table[:, i] for i, n in enumerate(names)}


def node_voltage(wave, node):
    if node in ("0", "gnd"):
        return 0.0
    for key in (node, f"v({node})"):
        if key in wave:
            return wave[key]
    raise cb.BenchError(f"no waveform for node {node}")


def window(wave, t0, t1):
    """The run's vectors from t0 to t1."""
    keep = (wave["time"] >= t0) & (wave["time"] <= t1)
    if keep.sum() < 10:
        raise cb.BenchError(f"too few time points between {t0:.4g} and {t1:.4g} s")
    return {name: v[keep] for name, v in wave.items()}


def pair_maxima(wave, devs):
    """A Pair for every two terminals of every device."""
    out = []
    for path, kind, model, term in devs:
        names = list(term)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                v = np.max(np.abs(node_voltage(wave, term[a]) - node_voltage(wave, term[b])))
                mos = kind in MOS and (a, b) in OXIDE_CHANNEL
                out.append(Pair(float(v), path, model, f"{a}-{b}", mos))
    return out


def in_mv(v):
    """A device voltage to the mV, the transients' resolution: reltol 1e-3 leaves about 2 mV on
    nodes near 2 V, so a finer figure means nothing against V_MAX."""
    return round(v, 3)


def worst(pairs, mos=False):
    """The largest Pair, with mos of the MOS devices' oxide and channel pairs alone."""
    chosen = [p for p in pairs if p.mos or not mos]
    if not chosen:
        raise cb.BenchError(f"no {'MOS ' * mos}device of the kit in the top")
    return max(chosen, key=lambda p: p.v)            # the first of equals: d-g before d-s
