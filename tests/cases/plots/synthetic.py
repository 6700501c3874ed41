# Synthetic cases of tests/test_plots.py: python3 tests/cases/plots/synthetic.py
import json
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
NOTE = "synthetic test case, written by tests/cases/plots/synthetic.py"
TEMPS = [-40 + 5 * k for k in range(34)]
MODEL_TEMPS = [-40 + 15 * k for k in range(12)]
CODES = [0, 16, 32, 48, 63]


def write(rel, text):
    path = os.path.join(HERE, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


# tc log: VREF = 1 + 10 uV/C (T - 27), box TC 10 ppm/C, code 17
def tc_linear():
    rows = "".join(f"{k}\t{t:.9e}\t{1 + 10e-6 * (t - 27):.10e}\t\n" for k, t in enumerate(TEMPS))
    write("tc_linear/tt/run.log",
          NOTE + "\nCircuit: * run at tt, 1.8 v, 27 c\n"
          "trim code 17 VREF at 27 C 1 V\n"
          "--------------------------------------------------------------------------------\n"
          "Index   temp-sweep      v(vref)         \n"
          "--------------------------------------------------------------------------------\n"
          + rows + "code = 17\nvref27_v = 1\ntc_ppm = 10\ntc_ok = 1\n")
    write("tc_linear/tt/cells.spice", f"* {NOTE}\n* vref_core\n.subckt vref_core VDD VSS\n.ends\n")


# model: transistors 1 + 0.05 (code - 32)/32 - 0.1 uV/C2 (T - 40)^2; model 0.1 mV T/125 above them
def model(corner, process, vdd):
    tr = [[1 + 0.05 * (c - 32) / 32 - 1e-7 * (t - 40) ** 2 for t in MODEL_TEMPS] for c in CODES]
    mo = [[v + 1e-4 * t / 125 for v, t in zip(row, MODEL_TEMPS)] for row in tr]
    fine = [1 - 1e-7 * (t - 40) ** 2 + 1e-4 * t / 125 for t in TEMPS]
    m = {"note": NOTE,
         "corner": corner, "process": process, "vdd": vdd, "temps_c": MODEL_TEMPS, "codes": CODES,
         "vref_model_v": mo, "vref_transistors_v": tr, "vref_err_mv": 0.1, "v32_27c_v": tr[2][4],
         "code_pick": 32, "vref_pick_v": 1.0, "fine_temps_c": TEMPS, "vref_pick_model_v": fine, "tc_model_ppm": 5.0}
    write(f"model/{corner}/model.json", json.dumps(m, indent=1) + "\n")


# yield: 20 draws at 5, 10, .. 100 ppm/C; 7 of them within 35
def yield_json():
    tc = [5.0 * (k + 1) for k in range(20)]
    lim = [10.0 * k for k in range(11)]
    y = {"note": NOTE,
         "draws": 20, "seed": 1, "limit_ppm": 35, "yield": 0.35, "tc_ppm": tc,
         "curve": {"limit_ppm": lim, "share": [sum(t <= x for t in tc) / 20 for x in lim]}}
    write("yield_slow_cold.json", json.dumps(y, indent=1) + "\n")


# noise: 100 nV/rtHz white with a 10 Hz flicker corner, 5 points a decade
def noise():
    rows = ["freq_hz,onoise_v_per_rthz"]
    for k in range(31):
        f = 0.1 * 10 ** (k / 5)
        rows.append(f"{f:.6e},{100e-9 * math.sqrt(1 + 10 / f):.6e}")
    write("noise/tt.csv", "\n".join(rows) + "\n")


# start-up: VREF = 0.995 (1 - exp(-t/5 us)) every 0.5 us; last outside 0.1% at 34.5 us
def startup_wave():
    lines = [" time              v(vref)           v(vdd)           "]
    for k in range(201):
        t = k * 0.5e-6
        lines.append(f" {t:.10e}  {0.995 * (1 - math.exp(-t / 5e-6)):.10e}  {1.62 * min(t / 10e-6, 1):.10e} ")
    write("startup_wave/slow_cold_vdd_1.62/startup_wave.txt", "\n".join(lines) + "\n")
    write("startup_wave/slow_cold_vdd_1.62/run.log",
          NOTE + "\nCircuit: * run at ss, 1.62 v, -40 c, res high, cap high\n"
          "expected 0.995 V, end of transient 0.995 V, last outside 0.1% at 34.5 us\n"
          "vexp_v = 0.995\nt_settle_us = 34.5\n")
    write("startup_wave/slow_cold_vdd_1.62/cells.spice", f"* {NOTE}\n"
          "* vref_core, extracted by Magic\n.subckt vref_core VDD VSS\n.ends\n")


if __name__ == "__main__":
    tc_linear()
    for args in (("tt", "tt", 1.8), ("slow_cold", "ss", 1.62), ("fast_hot", "ff", 1.98)):
        model(*args)
    yield_json()
    noise()
    startup_wave()
