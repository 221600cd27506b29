#!/usr/bin/env python3
"""join_fingers: Magic's extraction of a drawn cell with each device's parallel fingers joined.

Reads Magic's extraction build/extracted/CELL.spice (`signoff extract signoff/core.toml CELL`)
and the schematic circuits/CELL.spice, and writes build/joined/CELL.spice, a netlist that the
project signs off and simulates in place of Magic's (`extracted = ...` in a [[cell]]):

- the .subckt line as Magic wrote it (port order and net names);
- for each MOS device of the schematic, its drawn fingers (same model and l, same gate and bulk,
  the same {drain, source} pair in either orientation) as ONE instance, with ad, as, pd, ps
  summed from the layout: each finger's area and perimeter go to the net they touch, so ad (as)
  is the layout's total on the schematic's drain (source) net, divided by the instance's m,
  since ngspice multiplies by m;
- the MIM units of one size on the same two plates as one instance with m = their count;
- the resistors, and every extracted wiring capacitor (Cw*) and resistor, verbatim;
- shorted dummies (a device whose terminals are all one net, bulk aside), which LVS drops and
  which carry no current: MIM units joined like the rest, other devices verbatim, each listed
  in a comment and on stderr.

The joined MOS instance is m fingers of the drawn finger's w (nf = 1, m = nf x m of the
schematic), not the schematic's w and nf: the kit's models as signoff simulates them
(libs.tech/combined/continuous) take per instance a body network of fixed 50 ohm resistors
(rbodymod = 1, not scaled by nf) and a corner shift of vth that depends on the instance's w,
so one instance of nf = 120 simulates unlike 120 fingers (make e4-run: 0.3 dB of gain, 0.2 dB
of NF, up to 3.5 dB of S11), while m fingers of the drawn w simulate as they do.
`--sizes schematic` writes the schematic's w, nf and m instead. Every joined instance carries
mult = m, which the kit's mismatch reads (sigma over sqrt(l w mult)), so that a sample draws the
whole device's mismatch and not one finger's for all of them.

A device of the layout that matches no schematic device, or more than one, a schematic device
with a different number of fingers, units or width in the layout, or a line it cannot read is an
error: the script names each one, writes nothing (and removes an older output) and exits 1.

Its output is generated (`make joined`) and is never committed. Standard library only.

    python3 layout/join_fingers.py lna capbank [--sizes fingers|schematic]
                                   [--extracted DIR] [--schematic DIR] [--out DIR]
"""
import argparse
import ast
import math
import operator
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KINDS = (("mos", re.compile(r"fet"), 4), ("mim", re.compile(r"cap_mim"), 2),
         ("res", re.compile(r"__res_"), 3))
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
       ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
       ast.UAdd: operator.pos}
TOL = 1e-6                       # relative: sizes are equal when they agree this closely


class JoinError(Exception):
    """A file or a device that the join cannot take: nothing may be written."""


def cards(path):
    """The logical lines of a SPICE file: '+' continuations joined, comments and blanks dropped."""
    out = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+"):
            if not out:
                raise JoinError(f"{path}: a continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def subckt(path, name):
    """(the .subckt line, [its element lines]) of .subckt NAME in a file."""
    header, body = None, []
    for line in cards(path):
        word = line.split()[0].lower()
        if word == ".subckt" and line.split()[1].lower() == name.lower():
            header = line
        elif header and word == ".ends":
            return header, body
        elif header:
            body.append(line)
    raise JoinError(f"{path} has no complete .subckt {name}")


def number(text, where):
    """A SPICE number (with a scale suffix) or a braced arithmetic expression of numbers."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.BinOp) and type(node.op) in OPS:
                return OPS[type(node.op)](walk(node.left), walk(node.right))
            if isinstance(node, ast.UnaryOp) and type(node.op) in OPS:
                return OPS[type(node.op)](walk(node.operand))
            raise JoinError(f"{where}: cannot evaluate {text} (numbers and + - * / only)")
        try:
            return walk(ast.parse(text[1:-1], mode="eval"))
        except (SyntaxError, ZeroDivisionError):
            raise JoinError(f"{where}: cannot read {text}") from None
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text, re.I)
    if not m:
        raise JoinError(f"{where}: cannot read the number {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


class Device:
    """One X line of a kit device: its kind (mos, mim, res), nodes, model and sizes."""

    def __init__(self, line, where):
        words = re.findall(r"[^\s=]+=\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))
        plain = [w for w in words if "=" not in w]
        if len(plain) < 3:
            raise JoinError(f"{where}: cannot read the device line {line[:80]}")
        self.line, self.name, self.model = line, words[0], plain[-1]
        self.nodes = [n.lower() for n in plain[1:-1]]
        self.text = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        where = f"{where}: {self.name}"
        kind = [(k, n) for k, pattern, n in KINDS if pattern.search(self.model)]
        if not kind:
            raise JoinError(f"{where}: no rule joins the model {self.model}")
        self.kind, count = kind[0]
        if len(self.nodes) != count:
            raise JoinError(f"{where}: {len(self.nodes)} nodes for a {self.kind}, not {count}")
        self.size = {k: number(v, where) for k, v in self.text.items()
                     if k in ("w", "l", "nf", "m", "mult", "ad", "as", "pd", "ps")}
        if "mult" in self.size:
            raise JoinError(f"{where}: 'mult' is not read; give m")
        self.m = self.size.get("m", 1.0)
        self.nf = self.size.get("nf", 1.0)
        self.fingers = []        # the layout's devices joined into this one (schematic only)

    def terminals(self):
        """The nodes that carry current: all but a MOS's or resistor's bulk."""
        return self.nodes[:3] if self.kind == "mos" else self.nodes[:2]

    def shorted(self):
        return len(set(self.terminals())) == 1


def same(a, b):
    return a is not None and b is not None and math.isclose(a, b, rel_tol=TOL, abs_tol=1e-12)


def fits(sch, dev):
    """Whether a device of the layout is a finger or unit of a schematic device."""
    if sch.kind != dev.kind or sch.model.lower() != dev.model.lower():
        return False
    if sch.kind == "mos":
        d, g, s, b = sch.nodes
        return (same(sch.size.get("l"), dev.size.get("l")) and dev.nodes[1] == g
                and dev.nodes[3] == b and sorted((dev.nodes[0], dev.nodes[2])) == sorted((d, s)))
    if sch.kind == "mim":
        return (same(sch.size.get("w"), dev.size.get("w"))
                and same(sch.size.get("l"), dev.size.get("l")) and dev.nodes == sch.nodes)
    widths = (sch.size.get("w"), dev.size.get("w"))     # res: w only where both give it
    return (same(sch.size.get("l"), dev.size.get("l")) and dev.nodes[2] == sch.nodes[2]
            and sorted(dev.nodes[:2]) == sorted(sch.nodes[:2])
            and (None in widths or same(*widths)))


def fmt(x):
    return f"{x:.6g}"


def plural(n, word):
    return f"{n} {word}" if n == 1 else f"{n} {word}s"


def shown(path):
    """A path as the project names it: relative to its root where it lies inside."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def joined_mos(sch, where, sizes):
    """The one instance line of a schematic MOS device from its drawn fingers."""
    fingers = sum(f.nf * f.m for f in sch.fingers)
    width = sum(f.size["w"] * f.m for f in sch.fingers)
    finger_w = sch.size.get("w", 0) / sch.nf
    errors = []
    if not same(fingers, sch.nf * sch.m):
        errors.append(f"{where}: {sch.name} has {fmt(fingers)} fingers in the layout, "
                      f"the schematic {fmt(sch.nf * sch.m)} (nf {fmt(sch.nf)} x m {fmt(sch.m)})")
    if not same(width, sch.size.get("w", 0) * sch.m):
        errors.append(f"{where}: {sch.name} is {fmt(width)} um wide in the layout, "
                      f"the schematic {fmt(sch.size.get('w', 0) * sch.m)} um (w x m)")
    odd = [f.name for f in sch.fingers if not same(f.size["w"] / f.nf, finger_w)]
    if odd:
        errors.append(f"{where}: {sch.name}'s fingers {', '.join(odd[:5])} differ from its "
                      f"{fmt(finger_w)} um finger width")
    if errors:
        raise JoinError("\n".join(errors))
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for f in sch.fingers:
        missing = [k for k in total if k not in f.size]
        if missing:
            raise JoinError(f"{where}: the finger {f.name} of {sch.name} has no "
                            f"{', '.join(missing)}")
        # a finger drawn the other way round has its drain on the schematic's source net
        flip = f.nodes[0] != sch.nodes[0]
        total["ad"] += f.m * f.size["as" if flip else "ad"]
        total["as"] += f.m * f.size["ad" if flip else "as"]
        total["pd"] += f.m * f.size["ps" if flip else "pd"]
        total["ps"] += f.m * f.size["pd" if flip else "ps"]
    w, nf, m = ((finger_w, 1.0, fingers) if sizes == "fingers"
                else (sch.size["w"], sch.nf, sch.m))
    line = f"l={f.text['l']} w={fmt(w)} nf={fmt(nf)} m={fmt(m)} mult={fmt(m)}"
    areas = " ".join(f"{k}={fmt(v / m)}" for k, v in total.items())
    return (f"* {sch.name}: {plural(len(sch.fingers), 'drawn finger')} joined\n"
            f"{sch.name} {' '.join(sch.nodes)} {sch.model} {line} {areas}")


def drawn_count(sch, where, what):
    """The layout's count of a device's units (m summed), which must be the schematic's m."""
    count = sum(f.m for f in sch.fingers)
    if not same(count, sch.m):
        raise JoinError(f"{where}: {sch.name} has {fmt(count)} {what} in the layout, "
                        f"the schematic {fmt(sch.m)}")
    return count


def joined_mim(sch, where, sizes):
    units = drawn_count(sch, where, "units")
    first = sch.fingers[0]
    return (f"* {sch.name}: {plural(len(sch.fingers), 'drawn unit')} joined\n"
            f"{sch.name} {' '.join(first.nodes)} {sch.model} w={first.text['w']} "
            f"l={first.text['l']} m={fmt(units)} mult={fmt(units)}")


def copied_res(sch, where, sizes):
    drawn_count(sch, where, "resistors")
    return "\n".join(f.line for f in sch.fingers)


def join(cell, extracted, schematic, sizes="fingers"):
    """The joined netlist's text, and the notes for stderr."""
    where = shown(extracted)
    header, drawn = subckt(extracted, cell)
    _, wanted = subckt(schematic, cell)
    sch = [Device(line, shown(schematic)) for line in wanted if line[0] in "Xx"]
    others = [line for line in wanted if line[0] not in "Xx"]
    if others:
        raise JoinError(f"{shown(schematic)}: lines the join does not read: {others[:3]}")
    errors, wires, dummies, kept = [], [], {}, []
    for line in drawn:
        if line[0] in "CcRr" and len(line.split()) == 4:
            wires.append(line)       # Magic's wiring: Cw*, and Rw* in an "rc" extraction
            continue
        if line[0] not in "Xx":
            errors.append(f"{where}: a line the join does not read: {line[:80]}")
            continue
        try:
            dev = Device(line, where)
        except JoinError as err:
            errors.append(str(err))
            continue
        hits = [s for s in sch if fits(s, dev)]
        if len(hits) == 1:
            hits[0].fingers.append(dev)
        elif not hits and dev.shorted() and dev.kind == "mim":
            key = (dev.model, dev.text.get("w", ""), dev.text.get("l", ""), tuple(dev.nodes))
            dummies.setdefault(key, []).append(dev)
        elif not hits and dev.shorted():
            kept.append(dev)         # a shorted MOS or resistor: verbatim, junctions and all
        elif not hits:
            errors.append(f"{where}: {dev.name} ({' '.join(dev.nodes)} {dev.model}) "
                          "matches no device of the schematic")
        else:
            errors.append(f"{where}: {dev.name} matches {len(hits)} devices of the schematic: "
                          f"{', '.join(s.name for s in hits)}")
    lines = []
    for s in sch:
        if not s.fingers:
            errors.append(f"{where}: {s.name} of the schematic ({' '.join(s.nodes)} {s.model}) "
                          "has nothing in the layout")
            continue
        try:
            write = {"mos": joined_mos, "mim": joined_mim, "res": copied_res}[s.kind]
            lines.append(write(s, where, sizes))
        except JoinError as err:
            errors.append(str(err))
    if errors:
        raise JoinError("\n".join(errors))
    notes = [f"{cell}: shorted dummy {d.name} ({' '.join(d.nodes)} {d.model}) kept verbatim"
             for d in kept]
    if dummies or kept:
        lines.append("* shorted dummies of the layout (every terminal on one net): no schematic "
                     "device, no current; LVS drops them")
        lines += [d.line for d in kept]
    for n, ((model, w, l, nodes), devs) in enumerate(sorted(dummies.items())):
        drawn_sizes = " ".join(f"{k}={v}" for k, v in (("w", w), ("l", l)) if v)
        count = sum(d.m for d in devs)
        lines.append(f"Xdummy{n} {' '.join(nodes)} {model} {drawn_sizes} "
                     f"m={fmt(count)} mult={fmt(count)}")
        notes.append(f"{cell}: {fmt(count)} shorted dummies {model} {drawn_sizes} on "
                     f"{'/'.join(sorted(set(nodes)))} joined as Xdummy{n}")
    text = "\n".join([
        f"* {cell}: Magic's extraction with each device's parallel fingers joined",
        f"* generated by layout/join_fingers.py from {shown(extracted)} and {shown(schematic)};",
        "* never committed (`make joined` writes it)",
        header, *lines, "* wiring capacitance as Magic extracted it", *wires,
        f".ends {cell}", ""])
    return text, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sizes", choices=("fingers", "schematic"), default="fingers",
                        help="MOS instances as m drawn fingers (the default) or with the "
                        "schematic's w, nf and m")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--schematic", default=str(ROOT / "circuits"))
    parser.add_argument("--out", default=str(ROOT / "build" / "joined"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    failed = False
    for cell in args.cells:
        target = out / f"{cell}.spice"
        try:
            source = pathlib.Path(args.extracted) / f"{cell}.spice"
            schematic = pathlib.Path(args.schematic) / f"{cell}.spice"
            for path in (source, schematic):
                if not path.is_file():
                    raise JoinError(f"{path} is missing (`make joined` extracts with "
                                    "signoff first)")
            text, notes = join(cell, source, schematic, args.sizes)
        except (JoinError, OSError) as err:
            target.unlink(missing_ok=True)      # an older output must not stand in for this one
            print(f"join_fingers: {cell}: not joined:\n{err}", file=sys.stderr)
            failed = True
            continue
        out.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        for note in notes:
            print(f"join_fingers: note: {note}", file=sys.stderr)
        print(f"join_fingers: wrote {shown(target)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
