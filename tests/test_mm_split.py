import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mm_split  # noqa: E402
import mm_switch  # noqa: E402

LINE = "mmsplit v32 0.997639 vos 1.0973E-05 code 33 v27 0.999329 tc_ppm 25.8281 slope_ppm -20.5 nbad 0\n"


def rows(tcs, v32s=None, nbad=None, name="s"):
    v32s = v32s or [1.0] * len(tcs)
    nbad = nbad or [0] * len(tcs)
    return [{"set": name, "seed": k + 1, "v32": v, "vos": 1e-4 * (k % 3 - 1), "code": 32, "v27": 1.0,
             "tc_ppm": t, "slope_ppm": -t if k % 2 else t, "nbad": b} for k, (t, v, b) in enumerate(zip(tcs, v32s, nbad))]


def test_parse_known_line():
    r = mm_split.parse_result("noise\n" + LINE + "more\n")
    assert r == {"v32": 0.997639, "vos": 1.0973e-05, "code": 33, "v27": 0.999329, "tc_ppm": 25.8281,
                 "slope_ppm": -20.5, "nbad": 0}


@pytest.mark.parametrize("text", ["", "no result here\n", LINE.replace("25.8281", "abc"), LINE + LINE,
                                  LINE.replace("tc_ppm 25.8281 ", ""), LINE.replace("25.8281", "nan"),
                                  LINE.replace("slope_ppm -20.5 ", "")])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(ValueError):
        mm_split.parse_result(text)


def test_stats_known_answer():
    # TC 10, 20, 30, 40: mean 25, sample sigma 12.91, two of four within 25, median 25, largest 40
    f = mm_split.stats(rows([10, 20, 30, 40], v32s=[0.99, 1.01, 0.99, 1.01]), tc_max=25)
    assert f["tc_mean"] == pytest.approx(25)
    assert f["tc_sd"] == pytest.approx(math.sqrt(500 / 3))
    assert f["yield"] == pytest.approx(0.5)
    assert f["tc_median"] == pytest.approx(25)
    assert f["tc_p90"] == pytest.approx(37)
    assert f["v32_sd_pct"] == pytest.approx(100 * math.sqrt(4e-4 / 3), rel=1e-9)
    # slopes +10, -20, +30, -40: mean -5, the sign kept
    assert f["slope_mean"] == pytest.approx(-5)
    assert f["slope_sd"] == pytest.approx(math.sqrt((15**2 + 15**2 + 35**2 + 35**2) / 3))


def test_largest_in_both_orders():
    assert mm_split.stats(rows([5, 50, 7]))["tc_max"] == 50
    assert mm_split.stats(rows([50, 5, 7]))["tc_max"] == 50
    assert mm_split.stats(rows([7, 5, 50]))["tc_max"] == 50


def test_failed_sample_counts_against_yield():
    f = mm_split.stats(rows([5, 5, 5, 5], nbad=[0, 0, 1, 0]))
    assert f["failed"] == 1
    assert f["yield"] == pytest.approx(0.75)


def test_rerun_replaces_failed_row():
    r = rows([5, 99]) + rows([6], name="s")
    r[-1]["seed"] = 2
    assert mm_split.stats(mm_split.latest(r))["tc_max"] == 6


def test_no_samples_fails():
    with pytest.raises(ValueError):
        mm_split.stats([])


def test_csv_round_trip_and_garbled(tmp_path):
    p = tmp_path / "r.csv"
    p.write_text(",".join(mm_split.FIELDS) + "\nq1,1,0.99,1e-5,33,1.0,12.5,-3,0\n")
    assert mm_split.read_csv(p)[0]["tc_ppm"] == 12.5
    p.write_text(",".join(mm_split.FIELDS) + "\nq1,1,0.99,1e-5,33,1.0,twelve,-3,0\n")
    with pytest.raises(ValueError):
        mm_split.read_csv(p)
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        mm_split.read_csv(p)
    with pytest.raises(OSError):
        mm_split.read_csv(tmp_path / "none.csv")


def test_sets_and_seeds():
    g = ["q1", "q2", "pair"]
    assert mm_split.parse_set("q1", g) == ("q1", ["q1"])
    assert mm_split.parse_set("pnp=q1+q2", g) == ("pnp", ["q1", "q2"])
    assert mm_split.parse_set("all", g) == ("all", g)
    assert mm_split.parse_set("none", g) == ("none", [])
    with pytest.raises(ValueError):
        mm_split.parse_set("bank", g)
    assert mm_split.parse_seeds("1-3,7") == [1, 2, 3, 7]
    with pytest.raises(ValueError):
        mm_split.parse_seeds("0-2")


MODEL = """* a kit file
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
+ delvto = {0.1+sw*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
+ mm_bf = {0.45*s*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*s*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends
"""


def test_switch_models_keeps_every_draw():
    text, draws = mm_switch.switch_models(MODEL)
    assert draws == 3
    assert text.count("AGAUSS") == MODEL.count("AGAUSS")
    assert "MC_MM_SWITCH*mmsw*AGAUSS" in text
    assert "mm_bf = {0.45*s*MC_MM_SWITCH*mmbf*" in text
    assert "mm_is = {0.13*s*MC_MM_SWITCH*mmis*" in text
    assert ".subckt sky130_fd_pr__pfet_01v8 d g s b mult=1 mmsw=1\n" in text
    assert "mult=1 mmsw=1 mmis=1 mmbf=1" in text


def test_switch_models_refuses_a_draw_outside_a_subckt():
    with pytest.raises(ValueError):
        mm_switch.switch_models(".param x = {MC_MM_SWITCH*AGAUSS(0,1,1)}\n")
    with pytest.raises(ValueError):
        mm_switch.switch_models(".subckt a b\n+ x = {1}\n")  # no .ends


CELLS = """.subckt vref_core VDD VSS A
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XMN1 D1 A TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=50
+ nf=5 mult=1 m=1
XMP4[3] OUT PG s4 VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=4
Xsub a b other_cell
.ends
"""


def test_switch_cells_groups():
    text, count = mm_switch.switch_cells([("core.spice", CELLS)])
    assert "XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1 mmis={sw_q1} mmbf={sw_bf}" in text
    assert "nf=5 mult=1 m=1 mmsw={sw_pair}" in text
    assert "nf=4 mmsw={sw_m4}" in text
    assert "Xsub a b other_cell\n" in text
    assert count == {"q1": 1, "bf": 1, "pair": 1, "m4": 1}


def test_switch_cells_refuses_device_outside_a_cell():
    with pytest.raises(ValueError):
        mm_switch.switch_cells([("x.spice", "XM1 a b c d sky130_fd_pr__pfet_01v8 L=1 W=1\n")])
