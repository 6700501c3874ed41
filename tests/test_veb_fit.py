import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import veb_fit  # noqa: E402

K = veb_fit.K_OVER_Q


def law(temp_c, xti, vg0=1.125, veb0=0.68, t0=300.15):
    t = np.asarray(temp_c) + 273.15
    return vg0 - (vg0 - veb0) * t / t0 - xti * K * t * np.log(t / t0)


def test_known_xti_and_vg0():
    temp = np.arange(-40, 126, 5.0)
    f = veb_fit.fit_veb(temp, law(temp, 4.0))
    assert f["xti"] == pytest.approx(4.0, abs=1e-6)
    assert f["vg0"] == pytest.approx(1.125, abs=1e-6)
    assert f["residual"] < 1e-9


def test_factor_of_two_and_sign_are_seen():
    temp = np.arange(-40, 126, 5.0)
    assert veb_fit.fit_veb(temp, law(temp, 2.0))["xti"] == pytest.approx(2.0, abs=1e-6)
    assert veb_fit.fit_veb(temp, law(temp, -4.0))["xti"] == pytest.approx(-4.0, abs=1e-6)


def test_v27_is_read_at_27c():
    temp = np.array([-40.0, 0.0, 27.0, 80.0, 125.0])
    v = np.array([0.8, 0.7, 0.65, 0.6, 0.5])
    assert veb_fit.fit_veb(temp, v)["v27"] == pytest.approx(0.65)


def test_reads_wrdata_pairs(tmp_path):
    temp = np.arange(-40, 126, 5.0)
    p = tmp_path / "w.txt"
    p.write_text("".join(f" {t:e} {a:e} {t:e} {b:e}\n" for t, a, b in zip(temp, law(temp, 4), law(temp, 3))))
    t, cols = veb_fit.read_wrdata(str(p))
    assert len(cols) == 2
    assert veb_fit.fit_veb(t, cols[1])["xti"] == pytest.approx(3.0, abs=1e-5)


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2 3\n4 5 6\n", "1 2\n2 3\n"])
def test_garbled_input_fails(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        veb_fit.read_wrdata(str(p))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        veb_fit.read_wrdata(str(tmp_path / "none.txt"))
