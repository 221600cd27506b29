#!/usr/bin/env python3
"""power_sweep: input 1 dB compression of the whole bistack-lna as transistors, and device stress.

At the corner's best code (the 16-code .ac of benches/cal_ac.sp), one transient a power
(benches/tone_tran.sp) from -35 to -5 dBm available. Each run gives the gain at 2.44 GHz (the
tone's Fourier component of v(outp) - v(outn) over 49 cycles on the solver's own time points,
against the available voltage; the cal bench's solver settings) and
the largest voltage between two terminals of any kit device over the kept 150 ns, over all
pairs and over the MOS devices' gate and channel pairs (g-d, g-s, g-b, d-s) alone. Prints the
input P1dB (gain 1 dB under the -35 dBm gain, interpolated) and the largest input at which no
device sees more than 1.98 V, each way, with the device pair that binds (to the mV, the
transient's resolution); det's level at -35 and -10 dBm and the follower's least drain-source
voltage over that range (det's window); writes power_sweep.csv.
"""
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402
import devices as dv  # noqa: E402

POWERS_DBM = [-35 + 2.5 * i for i in range(13)]      # -35 to -5 dBm
JOBS = 2                                              # ngspice runs at once
CYCLES = 49                                           # Fourier window, whole cycles before 300 ns
T_KEPT = 150e-9                                       # the gate's bias RC settled (tone_tran.sp)
WINDOW_DBM = (-35, -10)                               # the search's tone range: det's window


def one_power(c, code, p_dbm, devs):
    tag = f"p{p_dbm:+.1f}".replace(".", "_").replace("+", "")
    raw = c["dir"] / f"{tag}.raw"
    cb.tone_tran(c, code, p_dbm, tag, raw, t_start=T_KEPT)
    wave = dv.read_raw(raw)
    raw.unlink()                                      # waveforms are not kept
    t = wave["time"]
    vout = dv.node_voltage(wave, "outp") - dv.node_voltage(wave, "outn")
    phasor = cb.tone_phasor(t, vout, t[-1] - CYCLES / cb.F0, t[-1])
    gain_db = cb.db20(abs(phasor) / (cb.tone_emf(p_dbm) / 2))
    pairs = dv.pair_maxima(wave, devs)
    w_all, w_mos = dv.worst(pairs), dv.worst(pairs, mos=True)
    det = float(dv.node_voltage(wave, "xtop.det").mean())
    fol_vds = float((dv.node_voltage(wave, "vdd") - dv.node_voltage(wave, "xtop.xpk.pk")).min())
    return {"p_dbm": p_dbm, "gain_db": gain_db, "vmax": w_all.v,
            "pair": f"{w_all.path} {w_all.pair}", "vmos": w_mos.v,
            "pair_mos": f"{w_mos.path} {w_mos.pair}", "det": det, "fol_vds": fol_vds}


def stress_ok(rows, key, pair):
    """The largest input, from -35 dBm up, before any run exceeds V_MAX; and the first pair over."""
    ok = None
    for r in rows:
        if dv.in_mv(r[key]) > dv.V_MAX:
            return ok, f"{r[key]:.4g} V at {r['p_dbm']} dBm, {r[pair]}"
        ok = r["p_dbm"]
    return ok, "none over the sweep"


def main():
    c = cb.corner()
    code, gain16 = cb.best_code(c)
    devs = dv.top_devices(c)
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
        out.write("p_in_dbm,gain_db,v_max_v,pair,v_max_mos_v,pair_mos,det_v,fol_vds_min_v\n")
        for r in rows:
            out.write(f"{r['p_dbm']},{r['gain_db']:.4f},{r['vmax']:.4f},{r['pair']},"
                      f"{r['vmos']:.4f},{r['pair_mos']},{r['det']:.4f},{r['fol_vds']:.4f}\n")
    if p1db is None:
        raise cb.BenchError(f"no 1 dB compression up to {POWERS_DBM[-1]} dBm")
    print(f"code = {code}")
    print(f"ac_gain_db = {gain16[code]:.4g}")
    print(f"p1db_dbm = {p1db:.4g}")
    for key, pair, name in (("vmax", "pair", "stress_ok_dbm"), ("vmos", "pair_mos", "stress_ok_mos_dbm")):
        ok, over = stress_ok(rows, key, pair)
        if ok is not None:                            # none: over already at the sweep's start
            print(f"{name} = {ok:.4g}")
        print(f"{name}: first over {dv.V_MAX} V: {over}", file=sys.stderr)
    span = [r for r in rows if WINDOW_DBM[0] <= r["p_dbm"] <= WINDOW_DBM[1]]
    if [span[0]["p_dbm"], span[-1]["p_dbm"]] != list(WINDOW_DBM):
        raise cb.BenchError(f"the sweep does not hold {WINDOW_DBM} dBm")
    print(f"det_lo_v = {span[0]['det']:.4g}")
    print(f"det_hi_v = {span[-1]['det']:.4g}")
    print(f"fol_vds_min_v = {min(r['fol_vds'] for r in span):.4g}")
    print(f"v_max_at_start_v = {rows[0]['vmax']:.4g}")
    print(f"v_max_mos_at_start_v = {rows[0]['vmos']:.4g}")


if __name__ == "__main__":
    cb.run_bench("power_sweep", main)
