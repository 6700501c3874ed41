# The model: VREF(T, code) from block runs

`model/` (Python, NumPy) predicts the reference's VREF(T) at every trim code from equations (1) and (2)
of the architecture, with every parameter taken from block runs at the same corner. Its command bench
(`model/bench.py`, bench `model` in `signoff/goolev.toml`) makes those block runs, solves the model, runs
the transistors at five codes, and picks the trim code from one reading.

## Equations (`model/core.py`)

Nodes A (Q1, R2a, R3a, M1), B (R2b, R3b, R1' = R1 || Rd, M2), E2 (the eight Q2), E3 (Q3, M3), OUT (M4,
R4); the bank's currents I1, I2 = k2 I1, I3 = k3 I1, I4 = k4 I1:

    VA  = VEB1(T, I1 + Isu - VA/R2a - (VA - VE3)/R3a)
    VE2 = VEB2(T, (VB - VE2)/R1' + Ie)
    I2  = VB/R2b + (VB - VE3)/R3b + (VB - VE2)/R1' + Ib
    VE3 = VEB3(T, I3 + (VA - VE3)/R3a + (VB - VE3)/R3b)
    VE2 + a (VB - VE2) + dtree = VA + Vos
    VREF = k4 R4 I1

a is the tap's fraction of Rd from E2 (code c selects tap 63 - c). The six unknowns (I1, VA, VB, VE2, VE3,
VREF) are solved by Newton's method at each temperature.

## Parameters and the block runs that give them (`model/blocks.py`)

Every deck includes the sign-off's header and cells (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`: the extracted
core and the other cells' schematics) and sweeps -40..125 C in 15 C steps.

| parameter | from | block run |
|---|---|---|
| R1, R2a, R2b, R3a, R3b, R4, Rd in units; the 64 tap fractions | unit counts of the netlists (`model/netlist.py`: each unit a conductance of one, Kirchhoff on the unit graph; any other resistor fails) | none |
| the unit's value Ru(T) | one res_high_po_1p41, l = 18 | `block_pnp` |
| VEB1, VEB2, VEB3 (T, IE) | Q1 (one device), the eight Q2, Q3 (one), each forced at 0.5..2 x its nominal emitter current; at each current the fit of `scripts/veb_fit.py`: VEB = VG0 - (VG0 - V27) T/T27 - eta VT ln(T/T27); between currents a cubic in ln IE | `block_pnp` |
| Vos(T), the amplifier's offset V(SENSE) - V(A) | vref_core, vref_amp and vref_startup with their real load (the bank's gates, the start-up), SENSE on B, the loop closed through M2 and the core's own B side; A, E3 and OUT held at the first pass's values | `block_amp` |
| k2, k3, k4 (T, I1, VOUT) | the bank of vref_core alone (its PG-gated devices and degeneration strings, cut from the netlist), the gate swept +-0.1 V about the amplifier block's PG, drains held at the first pass's node voltages of codes 0, 32 and 63 | `block_bank` |
| dtree, Ib, Ie (T, code) | vref_trim at codes 0, 16, 32, 48, 63 with B and E2 held at the first pass's values and PG, the gate of its deep n-well's bias, at the amplifier block's: the error of V(SENSE) against the ideal tap, and the cell's currents at B and E2 beyond (VB - VE2)/Rd (the tree's isolated p-well leaks into the divider when hot); linear in the code between | `block_trim` |
| Isu(T), the start-up's current into A | vref_startup alone, every port held at the running circuit's voltages | `block_startup` |

The first pass solves the model with unit-count bank ratios and no offset or leakage; its node voltages
bias the later blocks; the second pass is the model.

## The comparison (row model_match) and the trim search (row model_code)

The transistors: the whole IP (`cells/goolev_vref.spice` with `benches/include/dut.spice`), a `.dc temp`
sweep -40..125 C in 15 C steps at codes 0, 16, 32, 48 and 63 (pins set with `alter`; the sweeps come before
any transient), each checked on the right branch, then one transient reading at 27 C and code 32. The
figure `vref_err_mv` is the largest |model - transistors| over the 60 points.

The trim search (`model/trim.py`) scales the model's VREF(27 C, c) / VREF(27 C, 32) by that one reading,
picks the code nearest 1.000 V, and a second transient reads the transistors there; `pick_err_pct` is
|VREF - 1 V| in %, held to 0.1% by the project's row model_code.

Figures (`signoff sim signoff/goolev.toml model --corner C --out build/model_C`, extracted core, before
the CI run that the README names):

| corner | vref_err_mv | worst at | code picked | VREF there | model's TC at that code | tc bench (same corner, extracted) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 0.0251 | code 0, 125 C | 35 | +0.0366% | 9.69 ppm/C | code 35, 9.71 ppm/C |
| slow_cold, 1.62 V | 0.0329 | code 0 | 35 | +0.055% | 9.56 ppm/C | code 35, 9.55 ppm/C |
| fast_hot, 1.98 V | 0.0192 | code 0 | 36 | +0.045% | 14.49 ppm/C | code 36, 14.48 ppm/C |

Parameters read at tt: unit 4423.7 Ohm at 27 C; Q1 VG0 1.1095 V, eta 5.633, VEB 0.6768 V at 0.9 uA and
27 C (fit residual 2.6 uV); offset -22..-35 uV over temperature; k4 = 3.9868 at 20 C (unit counts: 4);
the trim cell's p-well leakage takes 0.33 nA from B and gives 0.05 nA to E2 at 125 C and moves SENSE by
46 uV; the start-up puts 1..9 pA into A.

How each term earned its place (tt, the same transistor runs; doc/notes/model-first-cut.md): with the
bank's ratios read at one gate voltage and one OUT level the model was off by 0.605 mV (code 0, 100 C);
reading them at the model's own I1 and VOUT brought it to 0.393 mV, all of it above 100 C; the trim
cell's leakage currents at B and E2 and the start-up's current into A brought it to 0.027 mV.

On 10 mismatch samples at slow_cold (`signoff sim signoff/goolev.toml model --corner slow_cold --samples 10
-j 3 --out build/model_mc`, extracted core; the block runs draw their own devices' mismatch, so the model
does not know the sample's, and only the trim search is read) the picked codes 32..39 bring the
transistors within 0.008..0.082% of 1.0 V: the one reading carries the sample's error and the law's ratios
hardly move.

Under the planted fault tests/faults/r3_half_units.patch (R3a and R3b with 9 units, a patched copy, tt,
extracted core) the model reads R3a = R3b = 9 units from the netlist and predicts VREF(27 C, 32) = 1.0264 V,
code 22 and a TC of 237.3 ppm/C (`model.bench.build_model` on the copy's block runs, its own VREF at code
32 taken as the reading), against code 35 and 9.69 ppm/C without it; the tc bench on the same copy gives
code 22 and 237.25 ppm/C. The model bench itself gives no value on that copy: the transistors' sweep at
code 48 leaves the +-12% window of the right branch.

## Yield over 10,000 draws (`make model-yield`)

`model/yield_mc.py` adds to the model's trimmed curve at slow_cold a straight slope drawn from the split of
the trimmed slope by source (doc/design/mismatch-split.md: the pair 15.98 and the load 9.03 from section 7,
run on the landed sizes (review M2); q1 15.93, bank 7.19, resistors 3.84, q3 3.82, BF 2.57, q2 2.36 from
section 2; 26.2 ppm/C together) and reads each draw's box TC. 10,000 draws, seed 1, on the slow_cold model
(signoff sim, schematic of the other cells, extracted core): **0.802** within 35 ppm/C (median 20.5, 90th
percentile 43.9 ppm/C), beside the 50-sample mc row on the extracted core, 0.76 (38 of 50; median 20.0, 90th
percentile 46.4; the sign-off run the README names). Before section 7 the pair's term was the W=300 L=5 design's scaled by area (16.11) and the
load's that design's (7.71), which gave 0.806. The terms do not add exactly (section 2 there), so this figure
ranks the design against the row; it does not replace the mc row.

## Tests

`tests/test_model.py`: a synthetic VEB(T) with known VG0 and eta recovered (and a factor of 2 and a sign of
eta seen); the current law between the fitted currents; the box TC of a line and of a bow; the trim search
on a synthetic law with a known code (and twice the step); a worst pick given in both orders; unit counts
of series and parallel strings and a tapped divider, and a foreign resistor refused; the equations met at
the solution and VREF rising with the code; the offset gain's size; a flat curve's yield against the
normal share; missing and garbled block results, readings off the right branch, and garbled reading lines,
which fail.
