"""Goolev's output noise: the model's sum of the main sources.

The noise density at VREF is the sum of the main sources, each carried to VREF by its small-signal gain,
and filtered by the output pole, |H(f)|^2 = 1 / (1 + (f/fp)^2), fp = 1 / (2 pi R4 (C1 + 10 pF)):

    S_VREF(f) = |H(f)|^2 [ 4 k T R4                                  R4's thermal noise
                         + (N4 R4^2 + N1 G_A^2 + N2 G_B^2 + N3 G_E3^2) S_u(f)
                                                                     the PMOS bank: units of M4, M1, M2, M3
                         + G_os^2 S_amp(f)                           the amplifier, input-referred
                         + G_Q1^2 S_Q1(f) + G_Q2^2 S_Q2(f) + G_Q3^2 S_Q3(f)
                                                                     the pnps' VEB noise
                         + sum over R1 R2a R2b R3a R3b and Rd's two parts of G_R^2 4 k T / R ]
                                                                     the core's resistors

S_u is one degenerated bank unit's drain current noise, S_amp the amplifier's input-referred noise, S_Qk
a pnp's VEB noise at its current (block runs, benches/blocks/noise_*.sp). The gains are those of the
architecture's equation (1) linearised about the operating point (core_gains). Sources left out: M5 and
the amplifier's bias, the start-up and the trim tree's switches.

NumPy only. Densities are V^2/Hz (A^2/Hz for currents); frequencies Hz; resistances Ohm.
"""
import numpy as np

K_BOLTZ = 1.380649e-23  # J/K
Q_E = 1.602176634e-19  # C


def thermal_voltage(temp_c):
    """VT = k T / q."""
    return K_BOLTZ * (temp_c + 273.15) / Q_E


def output_filter_sq(f, fp):
    """|H(f)|^2 of the output pole R4 (C1 + Cload)."""
    f = np.asarray(f, dtype=float)
    return 1.0 / (1.0 + (f / fp) ** 2)


def core_gains(p):
    """Small-signal gains to VREF of the core's sources, from equation (1) linearised.

    Unknowns x = (I, VA, VB, VE2, VE3, VT, IQ1, IQ2, IQ3), with I the current of each leg (M1 = M2 =
    M3), VT the trim divider's tap (SENSE), and VREF = (N4/N1) R4 I. The divider Rd is its two parts,
    Rhi = (1 - a) Rd from B to the tap and Rlo = a Rd from the tap to E2. Rows:
        A:   I + iA  = VA/R2 + IQ1 + (VA - VE3)/R3
        B:   I + iB  = VB/R2 + (VB - VE2)/R1 + (VB - VT)/Rhi + (VB - VE3)/R3
        E2:  IQ2     = (VB - VE2)/R1 + (VT - VE2)/Rlo + iE2
        T:   0       = (VB - VT)/Rhi - (VT - VE2)/Rlo + iT       (the tap carries no current)
        E3:  I + iE3 = IQ3 + (VE3 - VA)/R3 + (VE3 - VB)/R3
        amp: VA - VT = vos                                        (the loop holds A at SENSE)
        pnp: VA = re1 IQ1 + e1,  VE2 = re2 IQ2 + e2,  VE3 = re3 IQ3 + e3,   re = VT/IQ (thermal voltage)
    p: dict with r1, rd, r2, r3, r4, tap_a, iq1, iq2, iq3, temp_c, n1, n4.
    Returns dVREF/d(source): vos, e1, e2, e3 in V/V; iA, iB, iE2, iE3, iT (currents into a node) in V/A.
    """
    vt = thermal_voltage(p["temp_c"])
    r1, r2, r3 = p["r1"], p["r2"], p["r3"]
    rhi, rlo = (1 - p["tap_a"]) * p["rd"], p["tap_a"] * p["rd"]
    re1, re2, re3 = vt / p["iq1"], vt / p["iq2"], vt / p["iq3"]
    #              I  VA               VB                           VE2              VE3      VT                 IQ1   IQ2   IQ3
    m = np.array([
        [1, -1 / r2 - 1 / r3, 0, 0, 1 / r3, 0, -1, 0, 0],
        [1, 0, -1 / r2 - 1 / r1 - 1 / rhi - 1 / r3, 1 / r1, 1 / r3, 1 / rhi, 0, 0, 0],
        [0, 0, 1 / r1, -1 / r1 - 1 / rlo, 0, 1 / rlo, 0, -1, 0],
        [0, 0, 1 / rhi, 1 / rlo, 0, -1 / rhi - 1 / rlo, 0, 0, 0],
        [1, 1 / r3, 1 / r3, 0, -2 / r3, 0, 0, 0, -1],
        [0, 1, 0, 0, 0, -1, 0, 0, 0],
        [0, 1, 0, 0, 0, 0, -re1, 0, 0],
        [0, 0, 0, 1, 0, 0, 0, -re2, 0],
        [0, 0, 0, 0, 1, 0, 0, 0, -re3],
    ], dtype=float)
    # right-hand side of a unit source, by row
    rhs = {"iA": (0, -1.0), "iB": (1, -1.0), "iE2": (2, -1.0), "iT": (3, -1.0), "iE3": (4, -1.0),
           "vos": (5, 1.0), "e1": (6, 1.0), "e2": (7, 1.0), "e3": (8, 1.0)}
    vref_per_i = p["n4"] / p["n1"] * p["r4"]
    gains = {}
    for name, (row, val) in rhs.items():
        b = np.zeros(9)
        b[row] = val
        gains[name] = vref_per_i * np.linalg.solve(m, b)[0]
    return gains


def offset_gain_budget(p):
    """The architecture's error-budget gain of an offset: (N4/N1) R4 (1/R1' + (1 + 1/ln 8)/Rp), with
    R1' = R1 || Rd and Rp = R2 || R3."""
    r1p = 1.0 / (1.0 / p["r1"] + 1.0 / p["rd"])
    rp = 1.0 / (1.0 / p["r2"] + 1.0 / p["r3"])
    return p["n4"] / p["n1"] * p["r4"] * (1.0 / r1p + (1.0 + 1.0 / np.log(8.0)) / rp)


def model_terms(f, p, s_unit, s_amp, s_q1, s_q2, s_q3):
    """Each main source's density at VREF (V^2/Hz), on the grid f, filtered by the output pole.

    p: the dict of core_gains, plus n2, n3 and fp (the output pole, Hz); s_*: block densities on f
    (s_unit a bank unit's drain current, s_amp the amplifier's input, s_qk the pnps' VEB).
    """
    g = core_gains(p)
    kt4 = 4.0 * K_BOLTZ * (p["temp_c"] + 273.15)
    h2 = output_filter_sq(f, p["fp"])
    r2, r3, r4 = p["r2"], p["r3"], p["r4"]
    resistors = {  # (resistance, gain): a resistor's noise current enters one node and leaves the other
        "R2a": (r2, g["iA"]), "R2b": (r2, g["iB"]),
        "R3a": (r3, g["iA"] - g["iE3"]), "R3b": (r3, g["iB"] - g["iE3"]),
        "R1": (p["r1"], g["iB"] - g["iE2"]),
        "Rd above the tap": ((1 - p["tap_a"]) * p["rd"], g["iB"] - g["iT"]),
        "Rd below the tap": (p["tap_a"] * p["rd"], g["iT"] - g["iE2"]),
    }
    terms = {
        "r4": kt4 * r4 * np.ones_like(f),
        "bank_m4": p["n4"] * r4 ** 2 * s_unit,
        "bank_m1": p["n1"] * g["iA"] ** 2 * s_unit,
        "bank_m2": p["n2"] * g["iB"] ** 2 * s_unit,
        "bank_m3": p["n3"] * g["iE3"] ** 2 * s_unit,
        "amplifier": g["vos"] ** 2 * s_amp,
        "q1": g["e1"] ** 2 * s_q1,
        "q2": g["e2"] ** 2 * s_q2,
        "q3": g["e3"] ** 2 * s_q3,
        "core_resistors": sum(gr ** 2 * kt4 / r for r, gr in resistors.values()) * np.ones_like(f),
    }
    return {k: h2 * v for k, v in terms.items()}


# The terms grouped as the whole-IP .noise is grouped (scripts/noise.py, TERM_GROUPS)
TERM_GROUPS = {
    "R4": ["r4"],
    "bank M1-M4": ["bank_m4", "bank_m1", "bank_m2", "bank_m3"],
    "amplifier": ["amplifier"],
    "pnp Q1-Q3": ["q1", "q2", "q3"],
    "core resistors": ["core_resistors"],
}


def model_density(f, p, s_unit, s_amp, s_q1, s_q2, s_q3):
    """The model's density at VREF, V/sqrt(Hz): the root of the sum of model_terms."""
    terms = model_terms(f, p, s_unit, s_amp, s_q1, s_q2, s_q3)
    return np.sqrt(sum(terms.values()))


def three_term_density(f, p, s_unit, s_amp):
    """The first estimate, V/sqrt(Hz): R4, M4 with M1's noise mirrored by N4/N1, and the amplifier at the
    error budget's offset gain, filtered by the output pole:
        S = |H|^2 [4 k T R4 + (N4 + (N4/N1)^2 N1) R4^2 S_u + G_budget^2 S_amp]
    """
    kt4 = 4.0 * K_BOLTZ * (p["temp_c"] + 273.15)
    bank = (p["n4"] + (p["n4"] / p["n1"]) ** 2 * p["n1"]) * p["r4"] ** 2 * s_unit
    s = kt4 * p["r4"] + bank + offset_gain_budget(p) ** 2 * s_amp
    return np.sqrt(output_filter_sq(f, p["fp"]) * s)
