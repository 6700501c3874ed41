# Cases: tests/cases/plots/, run excerpts (each says its run) and synthetic.py's closed-form inputs
import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402


def copy_case(tmp_path, rel):
    dst = tmp_path / rel
    shutil.copytree(CASES / rel, dst)
    return dst


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---- tc log ----

def test_tc_real_run():
    r = plots.parse_tc_log(str(CASES / "tc" / "tt" / "run.log"))
    assert (r["corner"], r["process"], r["vdd"], r["code"]) == ("tt", "tt", 1.8, 35)
    assert r["vref27_v"] == pytest.approx(0.999634, abs=1e-9)
    assert r["tc_ppm"] == pytest.approx(9.71275, abs=1e-9)
    assert len(r["temps_c"]) == 34 and r["temps_c"][0] == -40 and r["temps_c"][-1] == 125
    assert r["vref_v"][25] == pytest.approx(1.0001257033, abs=1e-12)
    assert plots.netlist_kind(str(CASES / "tc" / "tt")) == "extracted core"


def test_tc_linear_known_answer():
    r = plots.parse_tc_log(str(CASES / "tc_linear" / "tt" / "run.log"))
    assert r["code"] == 17
    assert plots.box_tc_ppm(r["vref_v"], r["vref27_v"]) == pytest.approx(10.0, abs=1e-6)
    assert plots.netlist_kind(str(CASES / "tc_linear" / "tt")) == "schematic"


def test_box_tc_counts_27c_reading():
    v = np.full(34, 1.0)
    assert plots.box_tc_ppm(v, 1.00165) == pytest.approx(0.00165 / (1.00165 * 165) * 1e6)
    assert plots.box_tc_ppm(v, 0.99835) == pytest.approx(0.00165 / (0.99835 * 165) * 1e6)


def test_tc_missing(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.parse_tc_log(str(tmp_path / "run.log"))


@pytest.mark.parametrize("old,new,why", [
    ("tc_ppm = 9.71275", "tc_ppm = 19.4255", "differs from the sweep"),
    ("tc_ppm = 9.71275", "tc_ppm = 9.7x", "not a number"),
    ("code = 35", "code = 35.5", "not an integer"),
    ("code = 35\n", "", "no line 'code = "),
    ("25\t8.5000000000e+01\t1.0001257033e+00", "25\t8.5000000000e+01\t1.00012x", "unparsed line"),
    ("33\t1.2500000000e+02\t9.9893417218e-01\t\n", "", "not -40..125"),
    ("Circuit: * run at tt, 1.8 v, 27 c", "Circuit: tt", "run at"),
    ("code = 35", "no figures: 1 readings off the right branch\ncode = 35", "no figure"),
])
def test_tc_garbled(tmp_path, old, new, why):
    d = copy_case(tmp_path, "tc/tt")
    edit(d / "run.log", old, new)
    with pytest.raises(plots.InputError, match=why):
        plots.parse_tc_log(str(d / "run.log"))


def test_netlist_kind_unknown(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench tc\n")
    with pytest.raises(plots.InputError, match="netlist kind"):
        plots.netlist_kind(str(tmp_path))


def test_one_run_needs_exactly_one(tmp_path):
    with pytest.raises(plots.InputError, match="0 run folders"):
        plots.one_run(str(tmp_path))
    copy_case(tmp_path, "psrr")
    with pytest.raises(plots.InputError, match="6 run folders"):
        plots.one_run(str(tmp_path / "psrr"))


# ---- psrr and its sweep ----

def test_psrr_real_runs_and_worst():
    runs = [plots.parse_psrr_log(str(p)) for p in sorted((CASES / "psrr").glob("*/run.log"))]
    worst = plots.worst_psrr(runs)
    assert (worst["corner"], worst["vdd"], worst["psrr_db"]) == ("slow_cold", 1.62, 41.2129)
    assert plots.worst_psrr(runs[::-1]) is worst


def test_worst_psrr_both_orders():
    a, b = {"psrr_db": 41.0}, {"psrr_db": 45.0}
    assert plots.worst_psrr([a, b]) is a
    assert plots.worst_psrr([b, a]) is a


def test_psrr_folder_supply_must_match(tmp_path):
    d = copy_case(tmp_path, "psrr")
    edit(d / "tt_vdd_1.62" / "run.log", "1.62 v", "1.98 v")
    with pytest.raises(plots.InputError, match="not at the log's 1.98 V"):
        plots.parse_psrr_log(str(d / "tt_vdd_1.62" / "run.log"))


def test_psrr_sweep_real_run():
    s = plots.parse_psrr_sweep(str(CASES / "psrr_sweep" / "tt_vdd_1.8"))
    assert s["psrr_1k_db"] == pytest.approx(50.3485)
    assert len(s["freq_hz"]) == 101 and s["freq_hz"][40] == pytest.approx(1e3)
    assert s["psrr_db"][0] == pytest.approx(56.128141218)
    b = plots.parse_psrr_log(str(CASES / "psrr_tt" / "tt_vdd_1.8" / "run.log"))
    assert plots.matching_run(s, [b], "psrr bench") is b
    # the bench judges the worst of its three codes and prints the sweep's code 32 apart
    assert (b["psrr_db"], b["sweep_code_db"]) == (49.1223, 50.3485)


@pytest.mark.parametrize("rel,old,new,why", [
    ("psrr_sweep.txt", " 1.0000000000e+03  5.0348519413e+01", " 1.0000000000e+03  5.1348519413e+01",
     "differs from the log"),
    ("psrr_sweep.txt", " frequency         psrr", " frequency", "header"),
    ("psrr_sweep.txt", " 1.1220184543e+03  4.9591315858e+01", " 1.1220184543e+03", "unparsed line"),
    ("run.log", "psrr_1k_db = 50.3485", "psrr_1k_db = nan", "not a finite number"),
])
def test_psrr_sweep_garbled(tmp_path, rel, old, new, why):
    d = copy_case(tmp_path, "psrr_sweep/tt_vdd_1.8")
    edit(d / rel, old, new)
    with pytest.raises(plots.InputError, match=why):
        plots.parse_psrr_sweep(str(d))


def test_psrr_sweep_missing(tmp_path):
    d = copy_case(tmp_path, "psrr_sweep/tt_vdd_1.8")
    (d / "psrr_sweep.txt").unlink()
    with pytest.raises(plots.InputError, match="psrr_sweep.txt: missing"):
        plots.parse_psrr_sweep(str(d))


def test_psrr_sweep_against_bench(tmp_path):
    sweep = copy_case(tmp_path, "psrr_sweep")
    bench = copy_case(tmp_path, "psrr_tt")
    log = bench / "tt_vdd_1.8" / "run.log"
    edit(log, "code 32 (not judged): PSRR 50.3485 dB", "code 32 (not judged): PSRR 50.5485 dB")
    with pytest.raises(plots.InputError, match="against 50.5485 dB of the psrr bench at code 32"):
        plots.plot_psrr_freq(str(tmp_path / "p.png"), [str(sweep)], [str(bench)])
    edit(log, "code 32 (not judged): PSRR 50.5485 dB\n", "")
    with pytest.raises(plots.InputError, match="no figure at code 32"):
        plots.plot_psrr_freq(str(tmp_path / "p.png"), [str(sweep)], [str(bench)])
    with pytest.raises(plots.InputError, match="no psrr bench run at tt"):
        plots.plot_psrr_freq(str(tmp_path / "p.png"), [str(sweep)], [str(CASES / "psrr")])


def test_psrr_code_line_garbled(tmp_path):
    bench = copy_case(tmp_path, "psrr_tt")
    log = bench / "tt_vdd_1.8" / "run.log"
    edit(log, "code 32 (not judged): PSRR 50.3485 dB", "code 32 (not judged): PSRR fifty dB")
    with pytest.raises(plots.InputError, match="not a"):
        plots.parse_psrr_log(str(log))


# ---- start-up ----

def test_startup_real_runs_and_slowest():
    runs = [plots.parse_startup_log(str(p)) for p in sorted((CASES / "startup").glob("*/run.log"))]
    slow = plots.slowest_startup(runs)
    assert (slow["corner"], slow["vdd"], slow["t_settle_us"]) == ("slow_cold", 1.62, 35.4864)
    assert plots.slowest_startup(runs[::-1]) is slow
    assert [r["t_settle_us"] for r in runs] == [35.4864, 30.5559]


def test_slowest_both_orders():
    a, b = {"t_settle_us": 30.0}, {"t_settle_us": 35.0}
    assert plots.slowest_startup([a, b]) is b
    assert plots.slowest_startup([b, a]) is b


def test_startup_wave_known_answer():
    w = plots.parse_startup_wave(str(CASES / "startup_wave" / "slow_cold_vdd_1.62"))
    assert w["t_settle_us"] == 34.5
    assert plots.settle_time_us(w["time_s"], w["vref_v"], w["vexp_v"]) == pytest.approx(34.5)
    assert w["kind"] == "extracted core"


def test_settle_time_edge():
    t = np.array([0, 1e-6, 2e-6, 3e-6])
    assert plots.settle_time_us(t, np.array([0, 1.0, 0.9, 1.0]), 1.0) == pytest.approx(2.0)
    assert plots.settle_time_us(t, np.array([0, 0.9, 1.0, 1.0]), 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("rel,old,new,why", [
    ("run.log", "t_settle_us = 34.5", "t_settle_us = 69", "against t_settle_us 69"),
    ("run.log", "vexp_v = 0.995\n", "", "no line 'vexp_v"),
    ("startup_wave.txt", " time              v(vref)           v(vdd)", " time v(vref)", "header"),
])
def test_startup_wave_garbled(tmp_path, rel, old, new, why):
    d = copy_case(tmp_path, "startup_wave/slow_cold_vdd_1.62")
    edit(d / rel, old, new)
    with pytest.raises(plots.InputError, match=why):
        plots.parse_startup_wave(str(d))


def test_startup_missing(tmp_path):
    with pytest.raises(plots.InputError, match="no run folder"):
        plots.all_runs(str(tmp_path))


# ---- model, yield, mc, noise ----

def test_model_json_known_answer():
    m = plots.parse_model_json(str(CASES / "model" / "slow_cold" / "model.json"))
    assert (m["corner"], m["process"], m["vdd"]) == ("slow_cold", "ss", 1.62)
    assert m["vref_err_mv"] == 0.1
    assert m["transistors"][4][6] == pytest.approx(1 + 0.05 * 31 / 32 - 1e-7 * 10 ** 2)
    assert (m["model"] - m["transistors"])[0][-1] == pytest.approx(1e-4)


@pytest.mark.parametrize("key,value,why", [
    ("vref_err_mv", 0.2, "differs from the grids"),
    ("codes", [0, 16, 32, 48, 62], "'codes'"),
    ("temps_c", list(range(12)), "temps_c"),
    ("fine_temps_c", list(range(34)), "fine_temps_c"),
    ("code_pick", 64, "0..63"),
    ("corner", 3, "not a string"),
])
def test_model_json_garbled(tmp_path, key, value, why):
    m = json.loads((CASES / "model" / "tt" / "model.json").read_text())
    m[key] = value
    p = tmp_path / "model.json"
    p.write_text(json.dumps(m))
    with pytest.raises(plots.InputError, match=why):
        plots.parse_model_json(str(p))


def test_model_json_short_row_and_missing(tmp_path):
    m = json.loads((CASES / "model" / "tt" / "model.json").read_text())
    m["vref_model_v"][3] = m["vref_model_v"][3][:11]
    p = tmp_path / "model.json"
    p.write_text(json.dumps(m))
    with pytest.raises(plots.InputError, match="list of 12"):
        plots.parse_model_json(str(p))
    p.write_text("{\"corner\": ")
    with pytest.raises(plots.InputError, match="not JSON"):
        plots.parse_model_json(str(p))
    with pytest.raises(plots.InputError, match="missing"):
        plots.parse_model_json(str(tmp_path / "none.json"))


def test_yield_json_known_answer():
    y = plots.parse_yield_json(str(CASES / "yield_slow_cold.json"))
    assert (y["draws"], y["limit_ppm"], y["yield"]) == (20, 35, 0.35)
    assert list(y["curve_share"][:5]) == [0.0, 0.1, 0.2, 0.3, 0.4]


@pytest.mark.parametrize("edit_fn,why", [
    (lambda y: y.update({"yield": 0.7}), "differs from the share"),
    (lambda y: y.update({"draws": 21}), "list of 21"),
    (lambda y: y["curve"]["share"].reverse(), "rising share"),
    (lambda y: y["curve"].pop("limit_ppm"), "no 'limit_ppm'"),
])
def test_yield_json_garbled(tmp_path, edit_fn, why):
    y = json.loads((CASES / "yield_slow_cold.json").read_text())
    edit_fn(y)
    p = tmp_path / "y.json"
    p.write_text(json.dumps(y))
    with pytest.raises(plots.InputError, match=why):
        plots.parse_yield_json(str(p))


# code and TC of mc samples 1 and 2 at slow_cold (signoff sim ... mc --samples 2, extracted core)
MC_SAMPLES = [(32, 24.927), (38, 32.5899)]


def test_mc_samples_known():
    runs = plots.parse_mc_logs(str(CASES / "mc" / "*" / "run.log"), 2)
    assert [(r["code"], r["tc_ppm"]) for r in runs] == MC_SAMPLES


def test_mc_count_and_missing(tmp_path):
    with pytest.raises(plots.InputError, match="2 samples, expected 50"):
        plots.parse_mc_logs(str(CASES / "mc" / "*" / "run.log"), 50)
    with pytest.raises(plots.InputError, match="no mc run.log"):
        plots.parse_mc_logs(str(tmp_path / "*" / "run.log"), 50)


def test_mc_sample_garbled(tmp_path):
    d = copy_case(tmp_path, "mc")
    log = sorted(d.glob("*/run.log"))[1]
    text = log.read_text()
    log.write_text(text.replace("tc_ppm = ", "tc_ppm = x", 1))
    with pytest.raises(plots.InputError, match=str(log.parent.name)):
        plots.parse_mc_logs(str(d / "*" / "run.log"), 2)


def test_noise_csv_known_answer():
    n = plots.parse_noise_csv(str(CASES / "noise" / "tt.csv"))
    assert len(n["freq_hz"]) == 31
    k = int(np.argmin(np.abs(n["freq_hz"] - 1e3)))
    assert n["density"][k] == pytest.approx(100e-9 * np.sqrt(1.01), rel=1e-5)
    assert n["density"][0] == pytest.approx(100e-9 * np.sqrt(101), rel=1e-5)


@pytest.mark.parametrize("old,new,why", [
    ("freq_hz,onoise_v_per_rthz", "freq,onoise", "header"),
    ("1.000000e+03,", "1.000000e+03;", "unparsed line"),
    ("1.000000e+03,", "1.000000e+02,", "not increasing"),
    ("1.000000e-01,", "1.000000e-02,", "not 0.1 Hz..100 kHz"),
])
def test_noise_csv_garbled(tmp_path, old, new, why):
    p = tmp_path / "tt.csv"
    shutil.copy(CASES / "noise" / "tt.csv", p)
    edit(p, old, new)
    with pytest.raises(plots.InputError, match=why):
        plots.parse_noise_csv(str(p))


def test_layout_note():
    n = plots.parse_layout_note_text("doc/plots/x.png: vref_core, 194.8 x 342.3 um, 600 x 1054 px\n")
    assert (n["cell"], n["w_um"], n["h_um"], n["w_px"], n["h_px"]) == ("vref_core", 194.8, 342.3, 600, 1054)
    with pytest.raises(plots.InputError, match="no 'OUT"):
        plots.parse_layout_note_text("vref_core 194.8 x 342.3\n")


def test_corner_vdd():
    limits = str(ROOT / "signoff" / "goolev.limits.toml")
    assert [plots.corner_vdd(limits, c) for c in ("tt", "slow_cold", "fast_hot")] == [1.8, 1.62, 1.98]
    with pytest.raises(plots.InputError, match="no corner nocorner"):
        plots.corner_vdd(limits, "nocorner")
