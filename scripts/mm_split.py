#!/usr/bin/env python3
"""Split the trimmed-TC and untrimmed-VREF spread over mismatch by source (block run, outside CI).

For each set of device groups and each seed, one ngspice run of benches/blocks/mm_split.sp with only that
set's mismatch on, through the switched kit copy that scripts/mm_switch.py writes (same seeds and same draws
as the sign-off's mc). Each run prints one line

    mmsplit v32 V vos V code N v27 V tc_ppm X slope_ppm X nbad N

and the results go, one row a run, into a CSV file. `table` then prints, for each set: the samples, the mean
and sigma of the trimmed TC, the share within the limit, the largest TC, the mean and sigma of the signed
end-point slope (ppm/C; unlike the box TC it adds by source), and the mean and sigma of VREF at
code 32 (27 C, untrimmed) and of the loop's residual offset v(A) - v(SENSE). A run that prints no result line,
a garbled one, or one with readings off the right branch (nbad > 0) is a failed sample: it counts against the
yield and is reported, never dropped silently.

Usage:
    mm_split.py run OUTDIR CORNER SEEDS SET...     SEEDS like 1-50; SET like q1 or bank=m12+m3+m4+m5+rdeg
    mm_split.py table CSV [TC_MAX]
"""
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIELDS = ["set", "seed", "v32", "vos", "code", "v27", "tc_ppm", "slope_ppm", "nbad"]
RESULT = re.compile(
    r"^mmsplit v32 (\S+) vos (\S+) code (\S+) v27 (\S+) tc_ppm (\S+) slope_ppm (\S+) nbad (\S+)\s*$", re.M)
CORNER_AT = {"tt": (1.8, 27), "slow_cold": (1.62, -40), "fast_hot": (1.98, 125)}
SOLVER = "reltol=1e-5 vntol=1e-7 abstol=1e-13"  # as signoff/goolev.toml [spice]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def parse_result(text):
    """The figures of one run's log as a dict; a missing or garbled result line raises ValueError."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one mmsplit result line, found {len(found)}")
    v32, vos, code, v27, tc, slope, nbad = found[0]
    try:
        out = {"v32": float(v32), "vos": float(vos), "code": int(float(code)), "v27": float(v27),
               "tc_ppm": float(tc), "slope_ppm": float(slope), "nbad": int(float(nbad))}
    except ValueError:
        raise ValueError(f"garbled mmsplit result line: {found[0]}")
    if not all(math.isfinite(v) for v in out.values()):
        raise ValueError(f"non-finite figure in mmsplit result line: {found[0]}")
    return out


def parse_seeds(text):
    """'1-50' or '1,3,7' or '4' -> list of ints."""
    seeds = []
    for part in text.split(","):
        if "-" in part:
            a, b = part.split("-")
            seeds += list(range(int(a), int(b) + 1))
        else:
            seeds.append(int(part))
    if not seeds or min(seeds) < 1:
        raise ValueError(f"bad seed list {text!r}")
    return seeds


def parse_set(text, groups):
    """'q1' -> ('q1', ['q1']); 'bank=m12+m3' -> ('bank', ['m12', 'm3']); 'all' and 'none' are every group and
    no group. A group that the switched kit does not know is an error."""
    name, _, members = text.partition("=")
    if name == "all" and not members:
        return name, list(groups)
    if name == "none" and not members:
        return name, []
    members = members.split("+") if members else [name]
    for m in members:
        if m not in groups:
            raise ValueError(f"unknown group {m!r} (known: {', '.join(groups)})")
    return name, members


def run_deck(folder, corner, seed, setname, members, groups, root):
    """Write and run one deck; return its row (a dict of FIELDS). A failed run gives nbad = -1."""
    vdd, temp = CORNER_AT[corner]
    runs = folder / "runs"
    deck = runs / f"{setname}_{seed}.sp"
    sw = " ".join(f"sw_{g}={1 if g in members else 0}" for g in groups)
    deck.write_text(
        f"* mm_split run: set {setname}, seed {seed}, corner {corner} (written by scripts/mm_split.py)\n"
        f".include {folder}/kit_{corner}.spice\n.option seed={seed} {SOLVER}\n.temp {temp}\n.param vdd={vdd}\n"
        f".param {sw}\n.include {folder}/cells.spice\n.include {root}/benches/blocks/mm_split.sp\n")
    log = deck.with_suffix(".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, env=env, stdout=f, stderr=subprocess.STDOUT)
    row = {"set": setname, "seed": seed}
    try:
        if proc.returncode != 0:
            raise ValueError(f"ngspice exit {proc.returncode}")
        row.update(parse_result(log.read_text()))
    except ValueError as e:
        print(f"{setname} seed {seed}: no figures ({e}); see {log}", file=sys.stderr)
        row.update({k: float("nan") for k in FIELDS[2:]})
        row["nbad"] = -1
    return row


def read_csv(path):
    """Rows of a results CSV; a missing file, a missing column or a garbled number raises."""
    with open(path) as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or any(k not in reader.fieldnames for k in FIELDS):
            raise ValueError(f"{path}: not a results file (columns {FIELDS})")
        rows = []
        for n, r in enumerate(reader, 2):
            try:
                rows.append({"set": r["set"], "seed": int(r["seed"]), "v32": float(r["v32"]),
                             "vos": float(r["vos"]), "code": float(r["code"]), "v27": float(r["v27"]),
                             "tc_ppm": float(r["tc_ppm"]), "slope_ppm": float(r["slope_ppm"]),
                             "nbad": int(r["nbad"])})
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{n}: garbled row")
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def stats(rows, tc_max=35.0):
    """Figures of one set's rows. Failed samples (nbad != 0) count against the yield and are counted."""
    if not rows:
        raise ValueError("no samples")
    good = [r for r in rows if r["nbad"] == 0]
    n = len(rows)

    def mean_sd(xs):
        if not xs:
            return float("nan"), float("nan")
        m = sum(xs) / len(xs)
        sd = math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1)) if len(xs) > 1 else float("nan")
        return m, sd

    tc = sorted(r["tc_ppm"] for r in good)
    tc_mean, tc_sd = mean_sd(tc)
    v_mean, v_sd = mean_sd([r["v32"] for r in good])
    o_mean, o_sd = mean_sd([r["vos"] for r in good])
    s_mean, s_sd = mean_sd([r["slope_ppm"] for r in good])
    return {
        "n": n, "failed": n - len(good),
        "yield": sum(1 for t in tc if t <= tc_max) / n,
        "tc_mean": tc_mean, "tc_sd": tc_sd,
        "tc_median": percentile(tc, 50), "tc_p90": percentile(tc, 90),
        "tc_max": max(tc) if tc else float("nan"),
        "v32_mean": v_mean, "v32_sd_pct": 100 * v_sd / v_mean if good else float("nan"),
        "vos_mean_mv": 1e3 * o_mean, "vos_sd_mv": 1e3 * o_sd,
        "slope_mean": s_mean, "slope_sd": s_sd,
    }


def percentile(sorted_xs, p):
    """Linear-interpolated percentile of sorted values (numpy's default rule)."""
    if not sorted_xs:
        return float("nan")
    k = (len(sorted_xs) - 1) * p / 100.0
    lo = math.floor(k)
    hi = min(lo + 1, len(sorted_xs) - 1)
    return sorted_xs[lo] + (sorted_xs[hi] - sorted_xs[lo]) * (k - lo)


def latest(rows):
    """One row per (set, seed): the last one written (a rerun replaces a failed run)."""
    keep = {}
    for r in rows:
        keep[(r["set"], r["seed"])] = r
    return list(keep.values())


def table(rows, tc_max=35.0):
    """A markdown table, one line a set, in the order the sets first appear."""
    rows = latest(rows)
    order = []
    for r in rows:
        if r["set"] not in order:
            order.append(r["set"])
    out = ["| set | samples (failed) | TC mean | TC sigma | TC median | TC 90th pct | TC largest | "
           f"share <= {tc_max:g} | slope mean | slope sigma | VREF(32) mean | VREF(32) sigma | vos mean | vos sigma |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in order:
        f = stats([r for r in rows if r["set"] == s], tc_max)
        out.append(f"| {s} | {f['n']} ({f['failed']}) | {f['tc_mean']:.2f} | {f['tc_sd']:.2f} | {f['tc_median']:.2f} | "
                   f"{f['tc_p90']:.2f} | {f['tc_max']:.2f} | {f['yield']:.2f} | {f['slope_mean']:+.2f} | {f['slope_sd']:.2f} | "
                   f"{f['v32_mean']:.5f} V | "
                   f"{f['v32_sd_pct']:.3f}% | {f['vos_mean_mv']:.4f} mV | {f['vos_sd_mv']:.4f} mV |")
    return "\n".join(out)


def main(argv):
    if len(argv) >= 3 and argv[1] == "table":
        print(table(read_csv(argv[2]), float(argv[3]) if len(argv) > 3 else 35.0))
        return
    if len(argv) < 6 or argv[1] != "run" or argv[3] not in CORNER_AT:
        raise SystemExit(__doc__)
    root = Path.cwd()
    folder = Path(argv[2]).resolve()
    corner, seeds = argv[3], parse_seeds(argv[4])
    cells = (folder / "cells.spice").read_text()
    groups = sorted(set(re.findall(r"\{sw_(\w+)\}", cells)))
    if not groups:
        raise SystemExit(f"{folder}/cells.spice has no switched instances: run scripts/mm_switch.py first")
    sets = [parse_set(s, groups) for s in argv[5:]]
    (folder / "runs").mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    out = folder / f"split_{corner}.csv"
    done = set()
    if out.exists():
        done = {(r["set"], r["seed"]) for r in read_csv(out) if r["nbad"] >= 0}
    jobs = [(s, m, seed) for s, m in sets for seed in seeds if (s, seed) not in done]
    new = not out.exists()
    with open(out, "a", newline="") as f, ThreadPoolExecutor(int(os.environ.get("MM_JOBS", "2"))) as pool:
        w = csv.DictWriter(f, FIELDS)
        if new:
            w.writeheader()
        futures = [pool.submit(run_deck, folder, corner, seed, s, m, groups, root) for s, m, seed in jobs]
        for fut in futures:
            row = fut.result()
            w.writerow(row)
            f.flush()
            print(f"{row['set']} seed {row['seed']}: code {row['code']} tc {row['tc_ppm']:.2f} nbad {row['nbad']}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
