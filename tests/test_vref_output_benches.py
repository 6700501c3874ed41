# the top cell replaced by tests/cases/vref_rc_standin.spice (a current into R = sr || C = sc)
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "vref_rc_standin.spice"
CLOAD = 10e-12


def run_bench(tmp_path, deck, sr, sc, si, vdd=1.8):
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found"
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    cell = ".include $ROOT/cells/goolev_vref.spice"
    assert cell in lines
    body = [f".include {STANDIN}" if ln == cell else ln.replace("$ROOT", str(ROOT)) for ln in lines[1:]]
    # the solver options of signoff/goolev.toml's [spice]
    head = [lines[0], ".option klu reltol=1e-5 vntol=1e-7 abstol=1e-13", f".param vdd={vdd}",
            f".param sr={sr} sc={sc} si={si}"]
    (tmp_path / deck).write_text("\n".join(head + body) + "\n")
    out = subprocess.run([exe, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return out.stdout + out.stderr


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def figure(text, key):
    m = re.search(rf"^{key} = ([-+0-9.eE]+)\s*$", text, re.M)
    assert m, f"{key} not printed"
    return float(m.group(1))


R, C = 128e3, 3e-12
I0 = 1.0 / R          # VREF = 1.000 V
CT = C + CLOAD


def test_zout_known_answer(tmp_path):
    text = run_bench(tmp_path, "vref_zout.sp", R, C, I0)
    fp = 1 / (2 * math.pi * R * CT)
    assert figure(text, "vref_v") == pytest.approx(1.0, abs=1e-6)
    assert figure(text, "rdc_kohm") == pytest.approx(128.0, rel=1e-4)
    assert figure(text, "z1_kohm") == pytest.approx(128.0, rel=1e-4)
    for key, f in (("z1k_kohm", 1e3), ("z100k_kohm", 1e5), ("z1meg_kohm", 1e6), ("z10meg_kohm", 1e7)):
        assert figure(text, key) == pytest.approx(128.0 / math.hypot(1, f / fp), rel=2e-3), key
    assert figure(text, "fpole_khz") == pytest.approx(fp / 1e3, rel=5e-3)
    assert figure(text, "dv2n_mv") == pytest.approx(2e-9 * R * 1e3, rel=1e-3)
    assert figure(text, "dv10n_mv") == pytest.approx(10e-9 * R * 1e3, rel=1e-3)
    assert figure(text, "r4_kohm") == pytest.approx(128.0, rel=1e-4)
    assert figure(text, "c1_pf") == pytest.approx(3.0, rel=1e-3)


def test_zout_off_branch_gives_no_figure(tmp_path):
    # VREF at 0.5 V: no figure, whatever the impedance
    text = run_bench(tmp_path, "vref_zout.sp", R, C, 0.5 / R)
    assert "no figure" in text
    assert not {"rdc_kohm", "z1k_kohm", "fpole_khz", "dv10n_mv"} & figures(text).keys()


def loadstep_answer(r, ct):
    """Settling times of the single-pole pin, from each event to the last time outside each band."""
    v0 = 1.0
    b1, b2 = 1e-3 * v0, 1e-4 * v0
    tau, shift = r * ct, 10e-9 * r
    cs = 1e-12
    dip = v0 * cs / (cs + ct)                     # charge sharing with the empty 1 pF
    err1 = dip * math.exp(-1e-6 / (r * (ct + cs)))  # after 1 us connected
    return {
        "load_shift_mv": shift * 1e3,
        "load_on_01pct_us": tau * math.log(shift / b1) * 1e6,
        "load_on_001pct_us": tau * math.log(shift / b2) * 1e6,
        "load_off_01pct_us": tau * math.log(shift / b1) * 1e6,
        "load_off_001pct_us": tau * math.log(shift / b2) * 1e6,
        "kick_dip_mv": dip * 1e3,
        "kick_cs_v": v0 - err1,
        "kick_01pct_us": 1 + tau * math.log(err1 / b1) * 1e6,
        "kick_001pct_us": 1 + tau * math.log(err1 / b2) * 1e6,
        "kick_pg_pp_mv": 0.0,
        "kick_startup_x_v": 0.18,
    }


@pytest.mark.parametrize("r", [128e3, 256e3])
def test_loadstep_known_answer(tmp_path, r):
    # R doubled doubles the shift and the time constant: a factor of 2 in either shows
    text = run_bench(tmp_path, "vref_loadstep.sp", r, C, 1.0 / r)
    got = figures(text)
    for key, want in loadstep_answer(r, CT).items():
        # times read to the 20 ns grid, against references settled to a few uV; the dip loses a little
        # to the 10 ns edge and R's recharge
        tol = 0.03 + 0.005 * want if key.endswith("_us") else 0.01 * abs(want) + 1e-6
        assert key in got, key
        assert got[key] == pytest.approx(want, abs=tol), key


def test_loadstep_unsettled_gives_no_figure(tmp_path):
    # 200 pF: a 27 us time constant does not settle to 0.01% within the windows
    text = run_bench(tmp_path, "vref_loadstep.sp", R, 200e-12, I0)
    assert "no figure" in text
    assert not {"load_shift_mv", "kick_dip_mv", "kick_001pct_us"} & figures(text).keys()


def test_figure_missing_or_garbled_fails():
    with pytest.raises(AssertionError):
        figure("kick_dip_mv is not here\n", "kick_dip_mv")
    with pytest.raises(AssertionError):
        figure("kick_dip_mv = 69.3 mV\n", "kick_dip_mv")
