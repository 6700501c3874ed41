import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import noise  # noqa: E402
from model import noise as model  # noqa: E402

K = model.K_BOLTZ
GRID = 0.1 * 10 ** (np.arange(121) / 20)  # the runs' sweep, 0.1 Hz..100 kHz, 20 points a decade


# ---------------------------------------------------------------- integration

def test_white_density_gives_root_of_s_times_bandwidth():
    s = 4e-16  # V^2/Hz
    for f1, f2 in [(0.1, 10), (10, 10e3), (10, 100e3)]:
        got = noise.band_rms(GRID, np.full(GRID.size, math.sqrt(s)), f1, f2)
        assert got == pytest.approx(math.sqrt(s * (f2 - f1)), rel=1e-9)


def test_one_over_f_density_gives_root_of_s1_ln_ratio():
    s1 = 3e-12  # V^2 (S = s1/f)
    for f1, f2 in [(0.1, 10), (10, 10e3)]:
        got = noise.band_rms(GRID, np.sqrt(s1 / GRID), f1, f2)
        assert got == pytest.approx(math.sqrt(s1 * math.log(f2 / f1)), rel=1e-9)


def test_band_edges_between_points():
    s = 1e-14
    got = noise.band_rms(GRID, np.full(GRID.size, math.sqrt(s)), 15.0, 1234.0)
    assert got == pytest.approx(math.sqrt(s * (1234.0 - 15.0)), rel=1e-9)
    got = noise.band_rms(GRID, np.sqrt(s / GRID), 15.0, 1234.0)
    assert got == pytest.approx(math.sqrt(s * math.log(1234.0 / 15.0)), rel=1e-9)


def test_pole_density_against_arctangent():
    fp, s0 = 2e3, 1e-15
    dens = np.sqrt(s0 / (1 + (GRID / fp) ** 2))
    want = math.sqrt(s0 * fp * (math.atan(1e5 / fp) - math.atan(0.1 / fp)))
    assert noise.band_rms(GRID, dens, 0.1, 1e5) == pytest.approx(want, rel=2e-3)


def test_factor_of_two_is_seen():
    s = 1e-14
    one = noise.band_rms(GRID, np.full(GRID.size, math.sqrt(s)), 10, 10e3)
    two = noise.band_rms(GRID, np.full(GRID.size, math.sqrt(2 * s)), 10, 10e3)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)


def test_band_outside_the_sweep_or_bad_density_fails():
    d = np.full(GRID.size, 1e-8)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(GRID, d, 0.01, 10)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(GRID, d, 10, 1e6)
    bad = d.copy()
    bad[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.band_rms(GRID, bad, 10, 1e3)
    bad[40] = -1e-8
    with pytest.raises(noise.NoiseError):
        noise.band_power(GRID, bad, 10, 1e3)


def test_density_at_interpolates_log_log():
    d = np.sqrt(1e-12 / GRID)
    assert noise.density_at(GRID, d, 1e3) == pytest.approx(math.sqrt(1e-15), rel=1e-9)
    assert noise.density_at(GRID, d, 1234.0) == pytest.approx(math.sqrt(1e-12 / 1234.0), rel=1e-9)


def test_worst_in_both_orders():
    assert noise.worst({"tt": 1.0, "fast_hot": 2.0}) == ("fast_hot", 2.0)
    assert noise.worst({"tt": 2.0, "fast_hot": 1.0}) == ("tt", 2.0)
    with pytest.raises(noise.NoiseError):
        noise.worst({})


def test_negative_or_nan_density_fails():
    data = np.ones((4, 3))
    noise.check_densities(data, data[:, 1], "case")
    for bad in (-1.0, np.nan):
        d = data.copy()
        d[2, 2] = bad
        with pytest.raises(noise.NoiseError):
            noise.check_densities(d, d[:, 1], "case")
    with pytest.raises(noise.NoiseError):
        noise.check_densities(data, np.array([1.0, 0.0, 1.0, 1.0]), "case")


def test_ratio_to_4ktr():
    r, t = 10e3, 27.0
    d = math.sqrt(4 * K * 300.15 * r)
    assert noise.ratio_to_4ktr(d, r, t) == pytest.approx(1.0, rel=1e-12)
    assert noise.ratio_to_4ktr(d * math.sqrt(2), r, t) == pytest.approx(2.0, rel=1e-12)


# ---------------------------------------------------------------- ngspice's output

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found"
    d = tmp_path_factory.mktemp("rc")
    out = subprocess.run([exe, "-b", str(CASES / "rc_noise.sp")], cwd=d, capture_output=True, text=True,
                         timeout=60)
    (d / "run.log").write_text(out.stdout + out.stderr)
    assert (d / "rc_noise.raw").exists(), out.stdout + out.stderr
    return d


def test_rc_noise_known_answer(rc_run):
    """10 kOhm with 1 nF: 4kTR / (1 + (f/fp)^2), integrated as the arctangent; ngspice's own total too."""
    raw = noise.read_raw(rc_run / "rc_noise.raw")
    assert raw["plotname"].startswith("Noise Spectral Density")
    col = {n: k for k, n in enumerate(raw["names"])}
    f, d = raw["data"][:, col["frequency"]], raw["data"][:, col["onoise_spectrum"]]
    r, c = 10e3, 1e-9
    fp = 1 / (2 * math.pi * r * c)
    s0 = 4 * K * 300.15 * r
    assert noise.density_at(f, d, 1.0) == pytest.approx(math.sqrt(s0), rel=1e-4)
    want = math.sqrt(s0 * fp * (math.atan(1e5 / fp) - math.atan(0.1 / fp)))
    got = noise.band_rms(f, d, 0.1, 1e5)
    assert got == pytest.approx(want, rel=2e-3)
    total = noise.read_figures(rc_run / "run.log")["total_0p1hz_100khz_uvrms"] * 1e-6
    assert got == pytest.approx(total, rel=1e-3)
    devices = noise.split_devices(raw["names"])
    assert list(devices) == ["onoise_r1"]
    assert devices["onoise_r1"] == ("r", ["r1"])


def test_garbled_raw_fails(rc_run, tmp_path):
    blob = (rc_run / "rc_noise.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "nobin.raw").write_bytes(blob.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "nobin.raw")
    (tmp_path / "count.raw").write_bytes(blob.replace(b"No. Variables: ", b"No. Variables: 1"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "count.raw")
    with pytest.raises(OSError):
        noise.read_raw(tmp_path / "missing.raw")


def test_garbled_wrdata_fails(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text(" 1.0 2.0\n 2.0 3.0\n")
    f, y = noise.read_wrdata(p)
    assert list(f) == [1.0, 2.0] and list(y) == [2.0, 3.0]
    for text in [" 1.0 2.0\n 2.0 x\n", " 1.0 2.0 3.0\n 2.0 3.0 4.0\n", " 1.0 2.0\n", " 2.0 2.0\n 1.0 3.0\n"]:
        p.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_wrdata(p)


def test_run_off_the_right_branch_fails(tmp_path):
    shutil.copy(CASES / "noise_off_branch.log", tmp_path / "run.log")
    with pytest.raises(noise.NoiseError, match="noise_ok"):
        noise.ip_run(tmp_path)


def test_missing_runs_exit_non_zero(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise.py"), str(tmp_path / "sim"),
                          str(tmp_path / "out")], capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert not (tmp_path / "out" / "summary.json").exists()


def test_split_devices_keeps_totals_only():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xdut.xvref.xcore.x1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xdut.xvref.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.xdut.xvref.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.1overf",
             "onoise_r.xdut.xvref.xout.xr4[0].x0.rbody", "onoise_r.xdut.xvref.xout.xr4[0].x0.rbody_thermal",
             "onoise_q.xdut.xvref.xcomp.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
             "onoise_q.xdut.xvref.xcomp.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ib",
             "onoise_rt5", "onoise_rt5_thermal"]
    dev = noise.split_devices(names)
    assert sorted(dev) == sorted([names[3], names[6], names[8], names[10]])
    assert dev[names[3]][0] == "m" and dev[names[3]][1][3] == "x1"
    assert dev[names[6]] == ("r", ["xdut", "xvref", "xout", "xr4[0]", "x0", "rbody"])
    assert dev["onoise_rt5"] == ("r", ["rt5"])


def test_core_labels_by_connectivity():
    subs = noise.parse_subckts((CASES / "core_small.spice").read_text())
    lab = noise.core_labels(subs["vref_core"])
    assert lab["xm1"] == "M1" and lab["xm4"] == "M4" and lab["xmd"] == "bank dummy"
    assert lab["xmp2[0]"] == "M2" and lab["xrs2[0]"] == "RS2"  # quoted parameters with spaces
    assert lab["xrs1a"] == lab["xrs1b"] == "RS1"
    assert lab["xrs4a"] == lab["xrs4b"] == "RS4"  # the coupling capacitor C1 does not cut the strings
    assert lab["xr2a"] == lab["xr2b"] == "R2a"
    assert lab["xr1"] == "R1" and lab["xrd"] == "R dummy"
    assert lab["xq1"] == "Q1" and lab["xq2"] == "Q2"
    assert lab["xn1"] == "MN1" and lab["xn2"] == "MN2"


def test_unknown_core_device_fails():
    text = (CASES / "core_small.spice").read_text().replace("XR1 B E2", "XR1 B SENSE")
    with pytest.raises(noise.NoiseError):
        noise.core_labels(noise.parse_subckts(text)["vref_core"])


def test_deck_counts_against_the_netlist():
    good = {"n4": 8, "n1": 2, "n2": 2, "r1_units": 20, "r2a_units": 126, "r2b_units": 126,
            "r3a_units": 18, "r3b_units": 18, "rs4_units": 360}
    assert noise.deck_params(ROOT / "benches" / "blocks" / "noise_pnp.sp")["r2_units"] == 126
    noise.check_deck_counts(ROOT, good)
    for key, val in [("n4", 4), ("r2a_units", 125), ("rs4_units", 8 * 44)]:
        with pytest.raises(noise.NoiseError):
            noise.check_deck_counts(ROOT, {**good, key: val})


# ---------------------------------------------------------------- the model

def core_params(**over):
    p = {"r1": 88e3, "rd": 1.0e6, "r2": 557e3, "r3": 80e3, "r4": 128e3, "tap_a": 0.88, "iq1": 0.9e-6,
         "iq2": 0.8e-6, "iq3": 1.6e-6, "temp_c": 27.0, "n1": 2, "n2": 2, "n3": 2, "n4": 8, "fp": 96e3}
    p.update(over)
    return p


def test_core_gains_with_ideal_pnps():
    """re -> 0 and R3 -> infinity: G_vos = -(N4/N1) R4 (1/R2 + 1/R1 + 1/Rd)/a = -G_Q1,
    G_Q2 = -(N4/N1) R4 ((1 - a)/R2 + 1/R1 + 1/Rd)/a, G_iB = -(N4/N1) R4."""
    p = core_params(iq1=1e3, iq2=1e3, iq3=1e3, r3=1e18)
    g = model.core_gains(p)
    want = -4 * p["r4"] * (1 / p["r2"] + 1 / p["r1"] + 1 / p["rd"]) / p["tap_a"]
    assert g["vos"] == pytest.approx(want, rel=1e-6)
    assert g["iB"] == pytest.approx(-4 * p["r4"], rel=1e-6)
    assert g["e1"] == pytest.approx(-g["vos"], rel=1e-6)
    a = p["tap_a"]
    want_e2 = -4 * p["r4"] * ((1 - a) / p["r2"] + 1 / p["r1"] + 1 / p["rd"]) / a
    assert g["e2"] == pytest.approx(want_e2, rel=1e-6)


def test_core_gains_keep_their_signs_and_size():
    g = model.core_gains(core_params())
    assert 10 < abs(g["vos"]) < 40 and g["vos"] < 0
    assert g["e1"] > 0 > g["e2"]


def test_r4_term_integrates_to_its_arctangent():
    p = core_params()
    zero = np.zeros(GRID.size)
    t = model.model_terms(GRID, p, zero, zero, zero, zero, zero)
    assert np.all(t["amplifier"] == 0) and np.all(t["q1"] == 0)
    kt4r = 4 * K * 300.15 * p["r4"]
    want = kt4r * p["fp"] * (math.atan(1e5 / p["fp"]) - math.atan(0.1 / p["fp"]))
    assert noise.band_power(GRID, t["r4"], 0.1, 1e5) == pytest.approx(want, rel=2e-3)


def test_amplifier_term_is_offset_gain_squared():
    p = core_params()
    s_amp = 1e-14 / GRID + 4e-15
    zero = np.zeros(GRID.size)
    t = model.model_terms(GRID, p, zero, s_amp, zero, zero, zero)
    g = model.core_gains(p)["vos"]
    assert np.allclose(t["amplifier"], g ** 2 * s_amp * model.output_filter_sq(GRID, p["fp"]), rtol=1e-12)
    assert t["bank_m4"] == pytest.approx(np.zeros(GRID.size))
