import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_deck(name):
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found"
    out = subprocess.run([exe, "-b", str(ROOT / "benches" / "blocks" / name)], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    return out.stdout + out.stderr


def figure(text, key):
    m = re.search(rf"^{key} = (\S+)", text, re.M)
    assert m, f"{key} not printed"
    return float(m.group(1))


def test_codes_psrr_loop_lines():
    text = run_deck("codes_psrr_loop_check.sp")
    assert figure(text, "pm_deg") == pytest.approx(63.373, abs=0.1)
    assert figure(text, "psrr_db") == pytest.approx(40.0, abs=0.01)
    assert "check passed" in text


def test_amp_loop_lines():
    text = run_deck("amp_loop_check.sp")
    assert figure(text, "loop_formula_err") < 1e-6
    assert figure(text, "swapped_runs_err") > 0.1


def test_figure_missing_fails():
    with pytest.raises(AssertionError):
        figure("pm_deg is not here\n", "pm_deg")
