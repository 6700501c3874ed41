import argparse
import glob
import json
import math
import os
import re
import sys

import numpy as np

MAX_PNG_BYTES = 150_000
TEMPS_C = [-40.0 + 5.0 * k for k in range(34)]
MODEL_TEMPS_C = [-40.0 + 15.0 * k for k in range(12)]
MODEL_CODES = [0, 16, 32, 48, 63]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def fail(path, why):
    raise InputError(f"{path}: {why}")


def read_text(path):
    if not os.path.isfile(path):
        fail(path, "missing")
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def to_float(path, text):
    try:
        value = float(text)
    except ValueError:
        fail(path, f"not a number: {text!r}")
    if not math.isfinite(value):
        fail(path, f"not a finite number: {text!r}")
    return value


# figure lines: name = number
def figure(path, text, name):
    lines = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.M)
    if not lines:
        fail(path, f"no line '{name} = ...'")
    values = {to_float(path, v) for v in lines}
    if len(values) > 1:
        fail(path, f"'{name}' printed with different values {sorted(values)}")
    return values.pop()


def refused(path, text):
    m = re.search(r"^(no figures?:.*)$", text, re.M)
    if m:
        fail(path, f"the bench gave no figure ({m.group(1).strip()})")


# run header "Circuit: * run at PROCESS, VDD v, TEMP c, ..." and folder CORNER or CORNER_vdd_VDD
def run_point(path, text):
    m = re.search(rf"^Circuit: \* run at ([a-z0-9]+), ({NUM}) v, ({NUM}) c(.*?)\s*$", text, re.M | re.I)
    if not m:
        fail(path, "no 'Circuit: * run at PROCESS, VDD V, TEMP C' line")
    process, vdd, temp = m.group(1).lower(), float(m.group(2)), float(m.group(3))
    folder = os.path.basename(os.path.dirname(os.path.abspath(path)))
    f = re.fullmatch(rf"(.+?)_vdd_({NUM})", folder)
    if f and abs(float(f.group(2)) - vdd) > 1e-9:
        fail(path, f"run folder {folder} is not at the log's {vdd:g} V")
    corner = f.group(1) if f else folder
    return {"corner": corner, "process": process, "vdd": vdd, "temp": temp,
            "point": f"{process}, {vdd:g} V, {temp:g} C{m.group(4).lower()}"}


# vref_core as simulated in the run
def netlist_kind(run_dir):
    path = os.path.join(run_dir, "cells.spice")
    text = read_text(path)
    if re.search(r"^\* vref_core, extracted by Magic\s*$", text, re.M):
        return "extracted core"
    if re.search(r"^\* vref_core\s*$", text, re.M):
        return "schematic"
    fail(path, "no '* vref_core' heading: the core's netlist kind is unknown")


def one_run(folder):
    logs = sorted(glob.glob(os.path.join(folder, "*", "run.log")))
    if len(logs) != 1:
        fail(folder, f"{len(logs)} run folders with a run.log, expected exactly 1")
    return logs[0]


def all_runs(folder):
    logs = sorted(glob.glob(os.path.join(folder, "*", "run.log")))
    if not logs:
        fail(folder, "no run folder with a run.log")
    return logs


# print v(vref) of the .dc temp sweep
def temp_sweep(path, text):
    head = re.search(r"^Index\s+temp-sweep\s+v\(vref\)\s*$", text, re.M)
    if not head:
        fail(path, "no 'Index temp-sweep v(vref)' table")
    end = re.search(r"^code = ", text[head.end():], re.M)
    if not end:
        fail(path, "no 'code = ...' line after the temperature table")
    rows = []
    for line in text[head.end():head.end() + end.start()].splitlines():
        s = line.strip()
        if not s or set(s) == {"-"} or s.startswith("Index") or s.startswith("*") \
                or "DC transfer characteristic" in s:
            continue
        m = re.fullmatch(rf"(\d+)\s+({NUM})\s+({NUM})", s)
        if not m:
            fail(path, f"unparsed line in the temperature table: {line!r}")
        rows.append((int(m.group(1)), float(m.group(2)), float(m.group(3))))
    if [r[0] for r in rows] != list(range(len(rows))):
        fail(path, "temperature table indices are not 0, 1, 2, ...")
    temps = [r[1] for r in rows]
    if len(temps) != len(TEMPS_C) or any(abs(a - b) > 1e-6 for a, b in zip(temps, TEMPS_C)):
        fail(path, f"temperature table is not -40..125 C in 5 C steps ({len(temps)} points)")
    return np.array(temps), np.array([r[2] for r in rows])


def box_tc_ppm(vref, v27):
    vmax = max(float(np.max(vref)), v27)
    vmin = min(float(np.min(vref)), v27)
    return (vmax - vmin) / (v27 * 165.0) * 1e6


# tc or mc run.log
def parse_tc_log(path):
    text = read_text(path)
    refused(path, text)
    point = run_point(path, text)
    code = figure(path, text, "code")
    if code != int(code) or not 0 <= code <= 63:
        fail(path, f"trim code {code} is not an integer 0..63")
    run = {"path": path, **point, "code": int(code),
           "vref27_v": figure(path, text, "vref27_v"), "tc_ppm": figure(path, text, "tc_ppm")}
    run["temps_c"], run["vref_v"] = temp_sweep(path, text)
    tc = box_tc_ppm(run["vref_v"], run["vref27_v"])
    if abs(tc - run["tc_ppm"]) > 0.02:
        fail(path, f"printed tc_ppm {run['tc_ppm']} differs from the sweep's box TC {tc:.4f}")
    return run


# the psrr_sweep bench runs at benches/include/dut.spice's default code; the psrr bench prints that code's
# 1 kHz figure apart from the three it judges
SWEEP_CODE = 32


def code_psrr(path, text, code):
    """The psrr bench's line 'code N (not judged): PSRR x dB' for one code, or None where it has none."""
    lines = re.findall(rf"^code {code} \(not judged\): PSRR (.*?) dB\s*$", text, re.M)
    if not lines:
        return None
    values = {to_float(path, v) for v in lines}
    if len(values) > 1:
        fail(path, f"code {code} printed with different values {sorted(values)}")
    return values.pop()


def parse_psrr_log(path):
    text = read_text(path)
    refused(path, text)
    return {"path": path, **run_point(path, text), "psrr_db": figure(path, text, "psrr_db"),
            "sweep_code_db": code_psrr(path, text, SWEEP_CODE)}


def parse_startup_log(path):
    text = read_text(path)
    refused(path, text)
    return {"path": path, **run_point(path, text), "t_settle_us": figure(path, text, "t_settle_us")}


def worst_psrr(runs):
    return min(runs, key=lambda r: r["psrr_db"])


def slowest_startup(runs):
    return max(runs, key=lambda r: r["t_settle_us"])


# wrdata table with wr_vecnames and wr_singlescale
def read_wrdata(path, names):
    lines = [l for l in read_text(path).splitlines() if l.strip()]
    if not lines or lines[0].split() != names:
        fail(path, f"header is not {' '.join(names)}")
    rows = []
    for line in lines[1:]:
        parts = line.split()
        if len(parts) != len(names):
            fail(path, f"unparsed line: {line!r}")
        rows.append([to_float(path, p) for p in parts])
    if len(rows) < 2:
        fail(path, "fewer than 2 rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(path, f"{names[0]} is not increasing")
    return data


def open_run(run_dir):
    """A run folder's log, its text and its corner point; fails on a refused run."""
    log = os.path.join(run_dir, "run.log")
    text = read_text(log)
    refused(log, text)
    return log, text, run_point(log, text)


def parse_psrr_sweep(run_dir):
    log, text, point = open_run(run_dir)
    p1k = figure(log, text, "psrr_1k_db")
    path = os.path.join(run_dir, "psrr_sweep.txt")
    data = read_wrdata(path, ["frequency", "psrr"])
    f, p = data[:, 0], data[:, 1]
    if abs(f[0] / 10.0 - 1) > 1e-6 or abs(f[-1] / 1e6 - 1) > 1e-6:
        fail(path, f"sweep spans {f[0]:g}..{f[-1]:g} Hz, not 10 Hz..1 MHz")
    k = int(np.argmin(np.abs(np.log(f / 1e3))))
    if abs(f[k] / 1e3 - 1) > 1e-6:
        fail(path, "1 kHz is not a point of the sweep")
    if abs(p[k] - p1k) > 0.01:
        fail(path, f"PSRR at 1 kHz {p[k]:.4f} dB differs from the log's psrr_1k_db {p1k}")
    return {"path": path, **point, "psrr_1k_db": p1k, "freq_hz": f, "psrr_db": p,
            "kind": netlist_kind(run_dir)}


def settle_time_us(t, v, vexp):
    outside = np.abs(v - vexp) > 1e-3 * vexp
    return float(np.max(t * outside)) * 1e6


def parse_startup_wave(run_dir):
    log, text, point = open_run(run_dir)
    t_us = figure(log, text, "t_settle_us")
    vexp = figure(log, text, "vexp_v")
    path = os.path.join(run_dir, "startup_wave.txt")
    data = read_wrdata(path, ["time", "v(vref)", "v(vdd)"])
    t, vref, vsup = data[:, 0], data[:, 1], data[:, 2]
    if t[0] != 0 or abs(t[-1] / 100e-6 - 1) > 1e-3:
        fail(path, f"waveform spans {t[0]:g}..{t[-1]:g} s, not 0..100 us")
    t_wave = settle_time_us(t, vref, vexp)
    if abs(t_wave - t_us) > 0.5:
        fail(path, f"waveform settles at {t_wave:.3f} us against t_settle_us {t_us} in the log")
    return {"path": path, **point, "t_settle_us": t_us, "vexp_v": vexp,
            "time_s": t, "vref_v": vref, "vdd_v": vsup, "kind": netlist_kind(run_dir)}


def same_point(a, b):
    return a["corner"] == b["corner"] and a["point"] == b["point"]


def matching_run(run, others, what):
    for o in others:
        if same_point(run, o):
            return o
    fail(run["path"], f"no {what} run at {run['corner']} ({run['point']})")


def json_file(path):
    text = read_text(path)
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        fail(path, f"not JSON ({e})")


def float_list(path, obj, key, n):
    v = obj.get(key) if isinstance(obj, dict) else None
    if not isinstance(v, list) or len(v) != n:
        fail(path, f"'{key}' is not a list of {n} numbers")
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in v):
        fail(path, f"'{key}' holds a value that is not a finite number")
    return np.array(v, dtype=float)


def number(path, obj, key, kind=float):
    v = obj.get(key)
    ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
    if not ok or (kind is int and v != int(v)):
        fail(path, f"'{key}' is not {'an integer' if kind is int else 'a finite number'}")
    return kind(v)


def parse_model_json(path):
    m = json_file(path)
    if not isinstance(m, dict):
        fail(path, "not a JSON object")
    for key in ("corner", "process"):
        if not isinstance(m.get(key), str):
            fail(path, f"'{key}' is not a string")
    temps = float_list(path, m, "temps_c", len(MODEL_TEMPS_C))
    if any(abs(a - b) > 1e-9 for a, b in zip(temps, MODEL_TEMPS_C)):
        fail(path, "'temps_c' is not -40..125 C in 15 C steps")
    fine = float_list(path, m, "fine_temps_c", len(TEMPS_C))
    if any(abs(a - b) > 1e-9 for a, b in zip(fine, TEMPS_C)):
        fail(path, "'fine_temps_c' is not -40..125 C in 5 C steps")
    if m.get("codes") != MODEL_CODES:
        fail(path, f"'codes' is not {MODEL_CODES}")
    grids = {}
    for key in ("vref_model_v", "vref_transistors_v"):
        rows = m.get(key)
        if not isinstance(rows, list) or len(rows) != len(MODEL_CODES):
            fail(path, f"'{key}' is not {len(MODEL_CODES)} lists")
        grids[key] = np.array([float_list(path, {key: r}, key, len(MODEL_TEMPS_C)) for r in rows])
    err = number(path, m, "vref_err_mv")
    err_grid = float(np.max(np.abs(grids["vref_model_v"] - grids["vref_transistors_v"]))) * 1e3
    if abs(err_grid - err) > max(0.005, 0.01 * err):
        fail(path, f"vref_err_mv {err} differs from the grids' largest error {err_grid:.4f} mV")
    code_pick = number(path, m, "code_pick", int)
    if not 0 <= code_pick <= 63:
        fail(path, f"code_pick {code_pick} is not 0..63")
    return {"path": path, "corner": m["corner"], "process": m["process"], "vdd": number(path, m, "vdd"),
            "temps_c": temps, "model": grids["vref_model_v"], "transistors": grids["vref_transistors_v"],
            "vref_err_mv": err, "code_pick": code_pick, "v32_27c_v": number(path, m, "v32_27c_v"),
            "vref_pick_v": number(path, m, "vref_pick_v"), "tc_model_ppm": number(path, m, "tc_model_ppm"),
            "fine_temps_c": fine, "vref_pick_model_v": float_list(path, m, "vref_pick_model_v", len(TEMPS_C))}


def parse_yield_json(path):
    y = json_file(path)
    if not isinstance(y, dict):
        fail(path, "not a JSON object")
    draws = number(path, y, "draws", int)
    seed = number(path, y, "seed", int)
    limit = number(path, y, "limit_ppm")
    share = number(path, y, "yield")
    tc = float_list(path, y, "tc_ppm", draws)
    curve = y.get("curve")
    if not isinstance(curve, dict) or not isinstance(curve.get("limit_ppm"), list):
        fail(path, "'curve' has no 'limit_ppm' list")
    n = len(curve["limit_ppm"])
    lim = float_list(path, curve, "limit_ppm", n)
    sh = float_list(path, curve, "share", n)
    if n < 2 or np.any(np.diff(lim) <= 0):
        fail(path, "curve's limit_ppm is not increasing")
    if np.any(np.diff(sh) < 0) or sh.min() < 0 or sh.max() > 1:
        fail(path, "curve's share is not a rising share within 0..1")
    counted = float(np.mean(tc <= limit))
    if abs(counted - share) > 1.0 / draws:
        fail(path, f"yield {share} differs from the share of tc_ppm within {limit} ppm/C ({counted:.4f})")
    return {"path": path, "draws": draws, "seed": seed, "limit_ppm": limit, "yield": share, "tc_ppm": tc,
            "curve_limit_ppm": lim, "curve_share": sh}


def parse_mc_logs(pattern, samples):
    logs = sorted(glob.glob(pattern))
    if not logs:
        fail(pattern, "no mc run.log")
    if len(logs) != samples:
        fail(pattern, f"{len(logs)} samples, expected {samples}")
    runs = [parse_tc_log(p) for p in logs]
    return runs


def parse_noise_csv(path):
    lines = [l.strip() for l in read_text(path).splitlines() if l.strip()]
    if not lines or lines[0] != "freq_hz,onoise_v_per_rthz":
        fail(path, "header is not 'freq_hz,onoise_v_per_rthz'")
    rows = []
    for line in lines[1:]:
        parts = line.split(",")
        if len(parts) != 2:
            fail(path, f"unparsed line: {line!r}")
        rows.append([to_float(path, p) for p in parts])
    if len(rows) < 10:
        fail(path, f"{len(rows)} rows, expected at least 10")
    data = np.array(rows)
    f, d = data[:, 0], data[:, 1]
    if np.any(np.diff(f) <= 0):
        fail(path, "freq_hz is not increasing")
    if abs(f[0] / 0.1 - 1) > 0.01 or abs(f[-1] / 1e5 - 1) > 0.01:
        fail(path, f"spans {f[0]:g}..{f[-1]:g} Hz, not 0.1 Hz..100 kHz")
    if np.any(d <= 0):
        fail(path, "a noise density is not positive")
    return {"path": path, "freq_hz": f, "density": d}


# ---- plots ----

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def save(fig, out, sources):
    plt = pyplot()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    note = "Generated by scripts/plots.py (make plots) from " + ", ".join(sources)
    fig.savefig(out, dpi=100, metadata={"Comment": note})
    plt.close(fig)
    size = os.path.getsize(out)
    if size >= MAX_PNG_BYTES:
        os.remove(out)
        fail(out, f"{size} bytes, over the {MAX_PNG_BYTES}-byte bound")
    print(f"{out}: {size} bytes")


# caption lines under the axes, then the layout above them
def finish(fig, lines):
    height_pt = fig.get_figheight() * 72
    fig.text(0.01, 4 / height_pt, "\n".join(lines), fontsize=6.5, va="bottom", ha="left", linespacing=1.3)
    fig.tight_layout(rect=(0, (len(lines) * 8.5 + 8) / height_pt, 1, 1))


def plot_vref_temp(out, folders):
    runs = []
    for folder in folders:
        log = one_run(folder)
        run = parse_tc_log(log)
        run["kind"] = netlist_kind(os.path.dirname(log))
        runs.append(run)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    for r in runs:
        label = (f"{r['corner']} ({r['process']}, {r['vdd']:g} V): code {r['code']}, VREF(27 C) {r['vref27_v']:.5f} V, "
                 f"TC {r['tc_ppm']:.2f} ppm/C")
        line, = ax.plot(r["temps_c"], r["vref_v"], marker=".", ms=3, label=label)
        ax.plot([27], [r["vref27_v"]], "o", mfc="none", color=line.get_color(), ms=5)
    kinds = sorted({r["kind"] for r in runs})
    ax.set_title("VREF against temperature after the one-point trim at 27 C (box-method TC)\n"
                 f"tc bench, transistors, {' and '.join(kinds)}; circles: the trim's 27 C transient")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (V)")
    ax.ticklabel_format(axis="y", useOffset=False)
    ax.grid(alpha=0.3)
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo - 0.45 * (hi - lo), hi)
    ax.legend(loc="lower center")
    finish(fig, ["runs: signoff sim signoff/goolev.toml tc --corner C --at vdd=V, each corner at its own supply:"]
           + ["  " + os.path.dirname(r["path"]) for r in runs])
    save(fig, out, [r["path"] for r in runs])
    return runs


def plot_psrr_freq(out, sweep_folders, bench_folders, limit_db=40.0):
    bench = [parse_psrr_log(p) for folder in bench_folders for p in all_runs(folder)]
    sweeps = []
    for folder in sweep_folders:
        s = parse_psrr_sweep(os.path.dirname(one_run(folder)))
        b = matching_run(s, bench, "psrr bench")
        if b["sweep_code_db"] is None:
            fail(b["path"], f"the psrr bench printed no figure at code {SWEEP_CODE}, the sweep's code")
        if abs(s["psrr_1k_db"] - b["sweep_code_db"]) > 0.01:
            fail(s["path"], f"1 kHz of the sweep {s['psrr_1k_db']} dB against {b['sweep_code_db']} dB of the psrr "
                 f"bench at code {SWEEP_CODE} ({b['path']})")
        s["bench"] = b
        sweeps.append(s)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for s in sweeps:
        line, = ax.semilogx(s["freq_hz"], s["psrr_db"],
                            label=f"{s['corner']} ({s['point']}), code {SWEEP_CODE}: {s['psrr_1k_db']:.2f} dB at 1 kHz")
        ax.plot([1e3], [s["bench"]["psrr_db"]], "o", mfc="none", color=line.get_color(), ms=6)
    ax.plot([400, 2500], [limit_db, limit_db], color="k", ls="--", lw=1, label=f"limit {limit_db:g} dB at 1 kHz")
    kinds = sorted({s["kind"] for s in sweeps})
    ax.set_title("PSRR against frequency, trim pins carrying the supply's ripple (trim_ac = 1)\n"
                 f"psrr_sweep bench at code {SWEEP_CODE}, transistors, {' and '.join(kinds)}\n"
                 "circles: psrr bench at 1 kHz, worst of the trimmed code and codes 0 and 63", fontsize=9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(loc="upper right")
    finish(fig, ["runs: signoff sim plots/goolev.toml psrr_sweep --corner C --at vdd=V (sweep), and signoff sim "
                 "signoff/goolev.toml psrr (1 kHz):"]
           + [f"  {os.path.dirname(s['path'])}; {os.path.dirname(s['bench']['path'])}" for s in sweeps])
    save(fig, out, [s["path"] for s in sweeps] + [s["bench"]["path"] for s in sweeps])
    return sweeps


def plot_startup(out, wave_folder, bench_folder, limit_us=50.0):
    w = parse_startup_wave(os.path.dirname(one_run(wave_folder)))
    b = matching_run(w, [parse_startup_log(p) for p in all_runs(bench_folder)], "startup bench")
    if abs(w["t_settle_us"] - b["t_settle_us"]) > 0.5:
        fail(w["path"], f"settles at {w['t_settle_us']} us against {b['t_settle_us']} us of the startup "
             f"bench ({b['path']})")
    t = w["time_s"] * 1e6
    plt = pyplot()
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    ax1.plot(t, w["vdd_v"], label="VDD")
    ax1.plot(t, w["vref_v"], label="VREF")
    ax1.set_ylabel("V")
    ax1.grid(alpha=0.3)
    ax1.legend(loc="center right")
    ax1.set_title(f"Start-up from a 10 us supply ramp at {w['corner']} ({w['point']}),\nthe slowest of the "
                  f"startup bench's runs; startup_wave bench, transistors, {w['kind']}")
    err = (w["vref_v"] / w["vexp_v"] - 1) * 100
    ax2.plot(t, err, color="C1")
    ax2.axhspan(-0.1, 0.1, color="g", alpha=0.15, label="within 0.1% of the .op's VREF")
    ax2.axvline(w["t_settle_us"], color="k", lw=0.8,
                label=f"settled at {w['t_settle_us']:.1f} us (limit {limit_us:g} us)")
    ax2.set_ylim(-0.5, 0.5)
    ax2.set_xlim(0, 100)
    ax2.set_xlabel("time (us)")
    ax2.set_ylabel("VREF error (%)")
    ax2.grid(alpha=0.3)
    ax2.legend(loc="upper right")
    finish(fig, [f"run: signoff sim plots/goolev.toml startup_wave --corner {w['corner']} --at vdd={w['vdd']:g}",
                 "  " + os.path.dirname(w["path"]),
                 f"startup bench: signoff sim signoff/goolev.toml startup --corner {b['corner']}",
                 "  " + os.path.dirname(b["path"])])
    save(fig, out, [w["path"], b["path"]])
    return w


def plot_model_codes(out, paths, limit_mv=0.5):
    models = [parse_model_json(p) for p in paths]
    plt = pyplot()
    fig, axes = plt.subplots(2, len(models), figsize=(3.0 * len(models), 4.8), sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": [3, 2]})
    for k, m in enumerate(models):
        top, bot = axes[0][k], axes[1][k]
        for j, code in enumerate(MODEL_CODES):
            line, = top.plot(m["temps_c"], m["model"][j], lw=1, label=f"code {code}")
            top.plot(m["temps_c"], m["transistors"][j], ".", ms=3, color=line.get_color())
            bot.plot(m["temps_c"], (m["model"][j] - m["transistors"][j]) * 1e3, lw=1, color=line.get_color())
        top.set_title(f"{m['corner']} ({m['process']}, {m['vdd']:g} V): largest error {m['vref_err_mv']:.3f} mV\n"
                      "lines: model; dots: transistors, extracted core")
        top.ticklabel_format(axis="y", useOffset=False)
        top.grid(alpha=0.3)
        for s in (-1, 1):
            bot.axhline(s * limit_mv, color="k", ls="--", lw=0.8)
        bot.set_xlabel("temperature (C)")
        bot.grid(alpha=0.3)
    axes[0][0].set_ylabel("VREF (V)")
    axes[1][0].set_ylabel(f"model - transistors (mV), limit +-{limit_mv:g}")
    axes[0][0].legend(loc="best")
    finish(fig, ["runs: the model bench of signoff/goolev.toml (signoff run or sim), run folders:"] + ["  " + p for p in paths])
    save(fig, out, paths)
    return models


def plot_mc_tc_hist(out, mc_pattern, yield_path, samples, limit_ppm=35.0, min_share=0.9):
    runs = parse_mc_logs(mc_pattern, samples)
    y = parse_yield_json(yield_path)
    if abs(y["limit_ppm"] - limit_ppm) > 1e-9:
        fail(yield_path, f"limit_ppm {y['limit_ppm']} is not the row's {limit_ppm}")
    kinds = sorted({netlist_kind(os.path.dirname(r["path"])) for r in runs})
    tc = np.array([r["tc_ppm"] for r in runs])
    share = float(np.mean(tc <= limit_ppm))
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    bins = np.arange(0, max(float(tc.max()), limit_ppm) + 5, 5)
    ax.hist(tc, bins=bins, color="C0", alpha=0.6,
            label=f"transistors, {len(tc)} samples: {share:.2f} within {limit_ppm:g} ppm/C")
    ax.axvline(limit_ppm, color="k", ls="--", lw=0.8, label=f"limit {limit_ppm:g} ppm/C")
    ax.set_xlabel("trimmed box-method TC (ppm/C)")
    ax.set_ylabel("samples")
    ax2 = ax.twinx()
    ts = np.sort(tc)
    ax2.step(ts, np.arange(1, len(ts) + 1) / len(ts), where="post", color="C0", lw=1,
             label="transistors, share within TC")
    ax2.plot(y["curve_limit_ppm"], y["curve_share"], color="C3", lw=1,
             label=f"model, {y['draws']} draws: {y['yield']:.2f} within {y['limit_ppm']:g} ppm/C")
    ax2.axhline(min_share, color="C3", ls=":", lw=0.8, label=f"required share {min_share:g}")
    ax2.set_ylim(0, 1.02)
    ax2.set_ylabel("share of samples with TC at or below")
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, loc="center right")
    ax.set_title("Trimmed TC over mismatch at slow_cold (ss, 1.62 V), one-point trim each sample\n"
                 f"mc bench, transistors, {' and '.join(kinds)}; model yield curve")
    ax.grid(alpha=0.3)
    finish(fig, [f"runs: mc bench samples {mc_pattern}", f"model: {yield_path} (make model-yield, seed {y['seed']})"])
    save(fig, out, [mc_pattern, yield_path])
    return tc, y


def plot_noise(out, paths, netlist):
    curves = [parse_noise_csv(p) for p in paths]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for c in curves:
        name = os.path.splitext(os.path.basename(c["path"]))[0]
        k = int(np.argmin(np.abs(np.log(c["freq_hz"] / 1e3))))
        ax.loglog(c["freq_hz"], c["density"] * 1e9,
                  label=f"{name}: {c['density'][k] * 1e9:.0f} nV/rtHz at {c['freq_hz'][k]:.3g} Hz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise density (nV/rtHz)")
    ax.set_title("Output noise density of VREF (.noise of the whole IP)\n"
                 f"make noise, transistors, {netlist}")
    ax.grid(alpha=0.3, which="both")
    ax.legend(loc="upper right")
    finish(fig, ["runs: make noise:"] + ["  " + p for p in paths])
    save(fig, out, paths)
    return curves


# layout_png.py's line: OUT: CELL, W x H um, w x h px
def parse_layout_note_text(text, path="layout note"):
    m = re.search(rf"^\S+: (\S+), ({NUM}) x ({NUM}) um, (\d+) x (\d+) px\s*$", text, re.M)
    if not m:
        fail(path, "no 'OUT: CELL, W x H um, w x h px' line")
    return {"cell": m.group(1), "w_um": float(m.group(2)), "h_um": float(m.group(3)),
            "w_px": int(m.group(4)), "h_px": int(m.group(5))}


def parse_layout_note(path):
    return parse_layout_note_text(read_text(path), path)


def plot_layout(out, raw_png, note_path, gds):
    import matplotlib.image as mpimg
    note = parse_layout_note(note_path)
    if not os.path.isfile(raw_png):
        fail(raw_png, "missing")
    img = mpimg.imread(raw_png)
    h, w = img.shape[0], img.shape[1]
    if (w, h) != (note["w_px"], note["h_px"]):
        fail(raw_png, f"{w} x {h} px against {note['w_px']} x {note['h_px']} px in {note_path}")
    band = 44
    plt = pyplot()
    fig = plt.figure(figsize=(w / 100, (h + band) / 100), dpi=100)
    fig.figimage(img, 0, 0)
    fig.text(0.5, 1 - 6 / (h + band), f"{note['cell']}, drawn layout, {note['w_um']:.1f} x {note['h_um']:.1f} um\n"
             f"{gds} (make layout); extracted in every sign-off row",
             ha="center", va="top", fontsize=8)
    save(fig, out, [gds])
    return note


def corner_vdd(limits, corner):
    import tomllib
    data = tomllib.loads(read_text(limits))
    for c in data.get("corner", []):
        if c.get("name") == corner:
            return c["vdd"]
    fail(limits, f"no corner {corner}")


def main(argv):
    p = argparse.ArgumentParser(prog="plots.py")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("corner-vdd")
    s.add_argument("limits")
    s.add_argument("corner")
    s = sub.add_parser("worst-psrr")
    s.add_argument("folder")
    s = sub.add_parser("slowest-startup")
    s.add_argument("folder")
    s = sub.add_parser("vref-temp")
    s.add_argument("out")
    s.add_argument("folders", nargs="+")
    s = sub.add_parser("psrr-freq")
    s.add_argument("out")
    s.add_argument("--sweep", action="append", required=True)
    s.add_argument("--bench", action="append", required=True)
    s = sub.add_parser("startup")
    s.add_argument("out")
    s.add_argument("--wave", required=True)
    s.add_argument("--bench", required=True)
    s = sub.add_parser("model-codes")
    s.add_argument("out")
    s.add_argument("paths", nargs="+")
    s = sub.add_parser("mc-hist")
    s.add_argument("out")
    s.add_argument("--mc", required=True)
    s.add_argument("--yield", dest="yield_path", required=True)
    s.add_argument("--samples", type=int, default=50)
    s = sub.add_parser("noise")
    s.add_argument("out")
    s.add_argument("--netlist", required=True, choices=["extracted core", "schematic"])
    s.add_argument("paths", nargs="+")
    s = sub.add_parser("layout")
    s.add_argument("out")
    s.add_argument("raw")
    s.add_argument("note")
    s.add_argument("gds")
    a = p.parse_args(argv)
    try:
        if a.cmd == "corner-vdd":
            print(f"{corner_vdd(a.limits, a.corner):g}")
        elif a.cmd == "worst-psrr":
            r = worst_psrr([parse_psrr_log(x) for x in all_runs(a.folder)])
            print(f"{r['corner']} {r['vdd']:g}")
        elif a.cmd == "slowest-startup":
            r = slowest_startup([parse_startup_log(x) for x in all_runs(a.folder)])
            print(f"{r['corner']} {r['vdd']:g}")
        elif a.cmd == "vref-temp":
            for r in plot_vref_temp(a.out, a.folders):
                print(f"  {r['corner']} {r['vdd']:g} V: code {r['code']}, vref27 {r['vref27_v']} V, "
                      f"tc {r['tc_ppm']} ppm/C")
        elif a.cmd == "psrr-freq":
            for r in plot_psrr_freq(a.out, a.sweep, a.bench):
                print(f"  {r['corner']} {r['vdd']:g} V: sweep {r['psrr_1k_db']} dB at 1 kHz and code {SWEEP_CODE}, "
                      f"psrr bench {r['bench']['sweep_code_db']} dB there, {r['bench']['psrr_db']} dB worst")
        elif a.cmd == "startup":
            r = plot_startup(a.out, a.wave, a.bench)
            print(f"  {r['corner']} {r['vdd']:g} V: settled at {r['t_settle_us']} us")
        elif a.cmd == "model-codes":
            plot_model_codes(a.out, a.paths)
        elif a.cmd == "mc-hist":
            plot_mc_tc_hist(a.out, a.mc, a.yield_path, a.samples)
        elif a.cmd == "noise":
            plot_noise(a.out, a.paths, a.netlist)
        elif a.cmd == "layout":
            plot_layout(a.out, a.raw, a.note, a.gds)
    except InputError as e:
        sys.exit(f"plots.py {a.cmd}: {e}")


if __name__ == "__main__":
    main(sys.argv[1:])
