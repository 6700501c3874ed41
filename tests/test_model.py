import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)

from model import blocks, netlist  # noqa: E402
from model.core import Model, Table, box_tc_ppm, constant  # noqa: E402
from model.trim import pick_code, worst  # noqa: E402
from model.veb import VebFamily, law  # noqa: E402
from scripts.veb_fit import K_OVER_Q  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
TEMPS = np.arange(-40.0, 125.1, 15.0)


def trim_text(extra=""):
    """A divider of 65 units from E2 to B with taps tp[0..63], and one unit across the top one."""
    nodes = ["E2"] + [f"tp[{k}]" for k in range(64)] + ["B"]
    lines = [".subckt vref_trim VDD VSS B E2 SENSE T0 T1 T2 T3 T4 T5"]
    lines += [f"XRD{k} {nodes[k]} {nodes[k + 1]} VSS sky130_fd_pr__res_high_po_1p41 L=18" for k in range(65)]
    lines += ["XRP tp[63] B VSS sky130_fd_pr__res_high_po_1p41 L=18", extra, ".ends"]
    return "\n".join(lines) + "\n"


def counts_case():
    return netlist.name_counts(open(os.path.join(CASES, "divider.spice")).read() + trim_text())


# ---- VEB fit and its current law -------------------------------------------------------------------

def diode(temp_c, ie, vg0=1.11, eta=4.0, v27=0.65, i0=1e-6):
    t = np.asarray(temp_c) + 273.15
    return law(temp_c, vg0, eta, v27) + K_OVER_Q * t * np.log(ie / i0)


def family(vg0=1.11, eta=4.0):
    ie = [0.5e-6, 0.71e-6, 1e-6, 1.41e-6, 2e-6]
    return VebFamily.from_sweep(TEMPS, ie, [diode(TEMPS, i, vg0, eta) for i in ie])


def test_fit_recovers_vg0_and_eta():
    f = family(vg0=1.13, eta=3.5)
    mid = f.fits[2]
    assert mid["vg0"] == pytest.approx(1.13, abs=1e-6)
    assert mid["xti"] == pytest.approx(3.5, abs=1e-4)
    assert mid["v27_fit"] == pytest.approx(0.65, abs=1e-9)


def test_fit_sees_factor_two_and_sign_of_eta():
    assert family(eta=8.0).fits[2]["xti"] == pytest.approx(8.0, abs=1e-4)
    assert family(eta=-4.0).fits[2]["xti"] == pytest.approx(-4.0, abs=1e-4)


def test_current_law_between_the_currents_is_vt_ln_i():
    f = family()
    for t in (-40.0, 27.0, 125.0):
        for ie in (0.6e-6, 1.2e-6, 1.9e-6):
            assert f(t, ie) == pytest.approx(float(diode(t, ie)), abs=2e-7)


def test_current_far_outside_the_fit_fails():
    with pytest.raises(ValueError):
        family()(27.0, 50e-6)
    with pytest.raises(ValueError):
        family()(27.0, -1e-9)


# ---- box TC, trim search, worst ---------------------------------------------------------------------

def test_box_tc_of_a_line_and_a_bow():
    t = np.arange(-40.0, 125.1, 5.0)
    assert box_tc_ppm(t, 1.0 + 10e-6 * (t - 27.0)) == pytest.approx(10.0, rel=1e-9)
    assert box_tc_ppm(t, 1.0 - 10e-6 * (t - 27.0)) == pytest.approx(10.0, rel=1e-9)
    bow = 1.0 - 1e-7 * (t - 42.5) ** 2
    ref = 1.0 - 1e-7 * (27.0 - 42.5) ** 2
    assert box_tc_ppm(t, bow, v27=ref) == pytest.approx((82.5 ** 2 - 2.5 ** 2) * 1e-7 / (ref * 165) * 1e6, rel=1e-9)


def test_trim_search_known_code():
    law64 = 1.0 + 0.0017 * (np.arange(64) - 32)
    assert pick_code(0.99, law64)[0] == 38
    assert pick_code(0.99, 1.0 + 0.0034 * (np.arange(64) - 32))[0] == 35
    assert pick_code(1.01, law64)[0] == 26


def test_trim_search_refuses_bad_law():
    with pytest.raises(ValueError):
        pick_code(0.99, np.ones(64))
    with pytest.raises(ValueError):
        pick_code(0.99, np.linspace(1.0, 1.1, 63))
    with pytest.raises(ValueError):
        pick_code(float("nan"), 1.0 + 0.0017 * np.arange(64))


def test_worst_in_both_orders():
    assert worst([0.1, -0.3]) == (pytest.approx(0.3), 1)
    assert worst([-0.3, 0.1]) == (pytest.approx(0.3), 0)
    with pytest.raises(ValueError):
        worst([])


# ---- unit counts --------------------------------------------------------------------------------------

def test_unit_counts_of_series_and_parallel():
    c = counts_case()
    assert c["r1"] == pytest.approx(3.0)
    assert c["r2a"] == pytest.approx(1.0)
    assert c["r2b"] == pytest.approx(0.5)
    assert c["r3a"] == pytest.approx(1.0) and c["r3b"] == pytest.approx(1.0)
    assert c["r4"] == pytest.approx(2.0)
    assert c["rd"] == pytest.approx(64.5)
    assert c["taps"][0] == pytest.approx(1 / 64.5)
    assert c["taps"][63] == pytest.approx(64 / 64.5)
    assert c["bank_units"]["A"] == 1.0 and c["bank_units"]["OUT"] == 4.0


def test_other_resistor_fails():
    text = open(os.path.join(CASES, "divider.spice")).read()
    bad = trim_text("XRX tp[3] tp[4] VSS sky130_fd_pr__res_high_po_0p69 L=18")
    with pytest.raises(ValueError):
        netlist.name_counts(text + bad)
    with pytest.raises(ValueError):
        netlist.name_counts(text + trim_text("XRY tp[3] tp[4] VSS sky130_fd_pr__res_high_po_1p41 L=9"))
    with pytest.raises(ValueError):
        netlist.name_counts(text)


# ---- the equations -----------------------------------------------------------------------------------

def core_model(**kw):
    c = counts_case()
    c.update(r1=20.0, r2a=126.0, r2b=126.0, r3a=18.0, r3b=18.0, r4=29.0, rd=229.4)
    c["taps"] = list(np.linspace(0.84, 0.92, 64))
    c["bank_units"] = {"A": 2.0, "B": 2.0, "E3": 2.0, "OUT": 8.0, "IB": 1.0}
    q = family(vg0=1.109, eta=5.6)
    q8 = VebFamily.from_sweep(TEMPS, q.ie, [diode(TEMPS, i / 8, 1.109, 5.6) for i in q.ie])
    ru = Table(TEMPS, 4423.0 * (1 + 5e-4 * (TEMPS - 27)), "ru")
    return Model(c, ru, q, q8, q, **kw)


def test_solution_meets_equations_and_rises_with_code():
    m = core_model()
    s = m.solve(27.0, 32)
    assert 0.8 < s["vref"] < 1.2
    assert s["vref"] == pytest.approx(4 * 29 * 4423.0 * s["i1"], rel=1e-9)
    assert s["va"] == pytest.approx(s["ve2"] + m.tap(32) * (s["vb"] - s["ve2"]), abs=1e-10)
    v = [m.solve(27.0, c)["vref"] for c in (0, 32, 63)]
    assert v[0] < v[1] < v[2]


def test_offset_moves_vref_by_the_offset_gain():
    base = core_model().solve(27.0, 32)["vref"]
    up = core_model(vos=constant(1e-3, "vos")).solve(27.0, 32)["vref"]
    gain = (up - base) / 1e-3
    assert 8 < abs(gain) < 40


def test_table_refuses_garbage():
    with pytest.raises(ValueError):
        Table([0, 1], [1.0, float("nan")], "x")
    with pytest.raises(ValueError):
        Table([1, 0], [1.0, 2.0], "x")
    with pytest.raises(ValueError):
        Table([0, 1], [1.0, 2.0], "x")(5.0)


# ---- block results that are missing or garbled ------------------------------------------------------

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.wr(str(tmp_path), "pnp.txt", 15)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "pnp.txt").write_text(" -40 0.8\n -25 x\n")
    with pytest.raises(ValueError):
        blocks.wr(str(tmp_path), "pnp.txt", 1)
    (tmp_path / "two.txt").write_text("".join(f" {t} 0.1 {t} 0.2\n" for t in TEMPS))
    with pytest.raises(blocks.RunError):
        blocks.wr(str(tmp_path), "two.txt", 1)


def test_reading_lines():
    assert blocks.parse_reading("x\nreading 32 0.9951 1e-9 -1.98e-05 1\n", 32) == pytest.approx(0.9951)
    with pytest.raises(blocks.RunError):
        blocks.parse_reading("reading 32 0.9951 1e-9 -1.98e-05 0\n", 32)
    with pytest.raises(blocks.RunError):
        blocks.parse_reading("reading 32 0.99x 1e-9 -1.98e-05 1\n", 32)
    with pytest.raises(blocks.RunError):
        blocks.parse_reading("reading 16 0.9951 1e-9 -1.98e-05 1\n", 32)


# ---- the yield of many draws -------------------------------------------------------------------------

def test_yield_of_a_flat_curve_is_the_normal_share():
    from math import erf, sqrt

    from model.yield_mc import draws_tc
    t = np.arange(-40.0, 125.1, 5.0)
    tc = draws_tc(t, np.ones_like(t), {"a": 10.0}, 10000, 3)
    assert np.mean(tc <= 10.0) == pytest.approx(erf(1 / sqrt(2)), abs=0.02)
    tc2 = draws_tc(t, np.ones_like(t), {"a": 6.0, "b": 8.0}, 10000, 3)
    assert np.mean(tc2 <= 10.0) == pytest.approx(erf(1 / sqrt(2)), abs=0.02)
    assert np.all(draws_tc(t, 1 + 1e-5 * (t - 27), {"a": 0.0}, 10, 1) == pytest.approx(10.0))


def test_yield_refuses_bad_input(tmp_path):
    from model.yield_mc import draws_tc, main
    t = np.arange(-40.0, 125.1, 5.0)
    with pytest.raises(ValueError):
        draws_tc(t, np.ones(5), {"a": 1.0}, 10, 1)
    with pytest.raises(ValueError):
        draws_tc(t, np.ones_like(t), {"a": -1.0}, 10, 1)
    p = tmp_path / "m.json"
    p.write_text('{"corner": "slow_cold"}')
    with pytest.raises(ValueError):
        main([str(p), str(tmp_path / "y.json")])
    with pytest.raises(OSError):
        main([str(tmp_path / "none.json"), str(tmp_path / "y.json")])
