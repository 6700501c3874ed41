# Goolev: a 1.0 V curvature-compensated current-mode voltage reference on SKY130

Goolev is analog IP for a SKY130 microcontroller's ADC and comparators: a 1.0 V reference, 1.62..1.98 V
supply, -40..125 C, with a 6-bit trim of the PTAT weight set by static pins. It is a Banba current-mode
core with VT lnT compensation: an error amplifier holds the emitter of one pnp (A) and a tap of a divider
above eight pnps (SENSE) at one voltage; R2 from each amplifier input to ground adds the CTAT current; a
third pnp, biased by a copy of the (nearly constant) leg current, returns VEB(PTAT) - VEB(const), close to
VT ln T, through R3 into both inputs and cancels the bow of the CTAT term. A PMOS bank copies the summed
current into R4, filtered by a MIM capacitor. Every resistor is built of one res_high_po unit, so VREF
rests on ratios.

```
 VDD ──┬───────────┬────────────┬────────────┬────────────┬────────────┐
   startup    M1 2u │       M2 2u │      M3 2u │      M4 8u │      M5 1u │   (gates PG, degenerated)
       │PG          A             B            E3           OUT=VREF      IB ─> amplifier bias
       │       Q1 ‖ R2a   R1 ‖ Rd(taps) ‖ R2b    Q3          R4 ‖ Cmim
       │            │             E2 ── Q2 x8    A ─R3a─ E3 ─R3b─ B
       └── amplifier: (+) SENSE = tree(taps of Rd, TRIM[5:0]),  (-) A,  out PG ──┘
```

## Results

Every figure below comes from `signoff run signoff/goolev.toml` in `.ci/run` on a clean clone with an
empty HOME (commit 5d0341b: 35 min 38 s in all, 1888 s of it the spec check and 190 s the planted faults,
8 cores, over the 30 minutes CI aims at: the mc bench's 50 samples took 1697 s), with the **extracted core**: vref_core's drawn layout, extracted, in place of its schematic, and
the schematics of the other five cells (xschem netlists with the kit's models), through the bench named in
each row. Corners: tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C), fast_hot (ff, low R and
C, 1.98 V, 125 C); rows marked "both supplies" run each corner at 1.62 and 1.98 V. Six crossings of these
ranges (ss_hot, ff_cold, ff_hot_low, ss_low_rc, ff_high_rc, ff_high_rc_cold; `make crossings`, outside CI,
extracted core) are in `doc/crossings.md`: every row that `make crossings` runs is met at those six. The
datasheet is `doc/datasheet.md`.

| row | limit | figure (extracted core) | where (bench) | status |
|---|---|---|---|---|
| TC at typical, trimmed | <= 15 ppm/C | 9.72 ppm/C | tt (tc) | met |
| TC at every corner and supply, trimmed | <= 25 ppm/C | 9.35..15.69 ppm/C, worst fast_hot 1.62 V | all, both supplies (tc) | met |
| trimmed VREF at 27 C, typical | 0.999..1.001 V | 0.99964 V | tt (tc) | met |
| trimmed VREF at 27 C, every corner and supply | 0.999..1.001 V | 0.99929..1.00060 V | all, both supplies (tc) | met |
| every mismatch sample starts at -40 C | 1 | 1 in all 50 samples | slow_cold, 50 seeds (mc) | met |
| share of samples with trimmed TC <= 35 ppm/C | >= 0.9 | **0.76** (38 of 50) | slow_cold, 50 seeds (mc) | missed, pending |
| untrimmed VREF at 27 C, mean +-3 sigma | 0.96..1.04 V | 0.9763..1.0128 V | tt, 50 seeds (spread) | met |
| PSRR at 1 kHz, trim pins carrying the ripple, worst of the trimmed code and codes 0 and 63 | >= 40 dB | 43.49..50.64 dB, worst slow_cold 1.62 V at code 63 | all, both supplies (psrr) | met |
| start-up to 0.1% from a 10 us ramp, code 32 | <= 50 us | 28.2..35.9 us, worst slow_cold 1.62 V | all, both supplies (startup) | met |
| supply current | <= 40 uA | 20.31 uA | tt (idd) | met |
| trim span up (code 63 over 32) | >= 5% | 5.311..5.328% | all, at 27 C (trim) | met |
| trim span down (code 0 under 32) | >= 5% | 5.478..5.491% | all, at 27 C (trim) | met |
| largest trim step | <= 0.2% | 0.1751..0.1756% | all, at 27 C (trim) | met |
| loop phase margin | >= 45 deg | 70.2..75.7 deg, worst slow_cold 1.62 V | all, both supplies (loop) | met |
| loop gain margin | >= 10 dB | 15.4..16.9 dB | all, both supplies (loop) | met |
| amplifier saturation margin | >= 0 mV | 136.7 mV | slow_cold (amp_op) | met |
| model against transistors, VREF(T) at codes 0, 16, 32, 48, 63 | <= 0.5 mV | 0.0192..0.0329 mV (model and extracted core) | all three corners (model) | met |
| the model's code from one reading at code 32 (project row) | <= 0.1% from 1.0 V | 0.0364..0.055% (codes 35, 35, 36) | all three corners (model) | met |
| output noise, 0.1..10 Hz / 10 Hz..10 kHz (no limit) | | 143.0 / 241.2 uV rms at tt; 129.7..152.3 / 240.4..248.6 over the corners | `make noise` (.noise, extracted core, circuit of 5d0341b) | printed |
| stretch: TC at typical | <= 8 ppm/C | 9.72 ppm/C | tt (tc) | missed (stretch) |
| stretch: line regulation | <= 1 mV/V | 1.47..1.92 mV/V | all (line) | missed (stretch) |

**The drawn core** (`signoff run signoff/vref_core.toml`, same CI run): DRC clean in the kit's KLayout deck
and in Magic, LVS 973 devices and 13 ports matched, 3718 fF of extracted wiring, 194.8 x 342.3 um
(66,693 um2, over the plan's 200 x 200 um, in `signoff/pending`); R1 runs as a third lane in R2's three rows,
its centroid 0.03 um from R2's (review M4); its row core_loop_pm, the loop with the extracted core,
70.2..75.7 deg at its three corners (met; the check stays open because the other five
cells are not drawn). The three planted faults were caught: a Q2 emitter wired to A, Q1's emitter,
instead of E2 (lvs); the start-up's kick driven from the wrong phase (spec:startup); R3a and R3b drawn with
9 units instead of 18, which fails spec:tc_typ (tc bench: code 22, 237 ppm/C) and moves the model's code
from 35 to 22 and its TC from 9.7 to 237 ppm/C (doc/design/model.md).

**The principal risk, measured.** The trimmed TC over mismatch at slow_cold (mc, 50 fixed seeds,
extracted core): median 20.0 ppm/C, mean 25.3, standard deviation 15.1, 90th percentile 46.4, largest
70.4; 38 of the 50 samples are within 35 ppm/C, with codes 26 to 42. The three devices of the trim tree's
deep n-well bias (doc/plan-trim-well.md) moved the mismatch draws of the devices after them in the
netlist, so these are not the draws of the run before them (39 of 50): untrimmed VREF at -40 C moved by
0.73 mV rms a sample against a run without them (the deep n-well on VREF, an attempt of
doc/notes/psrr-crossing-trim-well.md; `signoff sim`, extracted core). A split by source (`doc/design/mismatch-split.md`,
schematic) puts the amplifier's input pair first on the landed sizes (16.0 ppm/C of slope sigma, section 7
there), Q1's IS/XTI draw next (15.9) and the load third (9.0); the kit's pnp terms alone would allow 0.95. Of three recorded
attempts, the pair that reaches 0.94 (W=480 L=5) costs the PSRR row through its gate-drain overlap into
SENSE (37.0 dB), so the row stays open in `signoff/pending` with this figure. The model, over 10,000
draws from the split's sigmas on its slow_cold curve (`make model-yield`, the pair's and the load's terms
split again on the landed sizes), gives 0.802.

**The chopped amplifier (section 6.1 of the plan) is not in the product.** A chopped variant (small input pair
with its input chopper, the load's diode and the output moved between the first stage's sides, two phases
from a CHOP pin) was built at transistor level and measured (`make chop-proto`, schematic,
`doc/design/chopper.md`): it cuts the pair's offset from 20 mV to 15..20 uV of VREF a mV, but leaves a residual
of 0.9..3.6 mV at VREF that moves 1..3 mV over -40..125 C, charge pumped into the two high-impedance nodes
SENSE (0.14 MOhm) and the first stage's output, and with the clock stopped its small pair would leave about
1.9 mV of offset sigma. The plan's review of it (C1..C11) is in `doc/design_review.rst`; the item stands in
`signoff/pending` (chopper).

**The model** (`model/`, `doc/design/model.md`) solves equations (1) and (2) of the plan at each
temperature from block runs at the same corner (pnp VEB fits, unit counts and a simulated unit, the
bank's ratios, the amplifier's offset with its load, the trim cell's tap error and leakage, the start-up's
current into A); its command bench compares it with the transistors at five codes and picks the trim code
from one 27 C reading.

The sign-off's verdict is SIGNOFF OPEN for both configurations: every failing item stands in
`signoff/pending`.

## Commands

    make sim     # the tc bench at typical, extracted core (it builds the netlists and the drawn core first):
                 # VREF against temperature after the one-point trim, and the TC
    make test    # everything CI checks: netlists and the drawn core from source, the project's own tests,
                 # signoff run on each configuration, pending list

`make test` is what `.ci/run` calls. `make layout` draws the core (layout/vref_core.tcl in Magic, into
build/layout/vref_core.gds). One target per bench runs it at one corner through the sign-off command: `make
psrr CORNER=slow_cold` (benches tc mc spread psrr startup idd trim loop amp_op line). Outside CI: `make
noise` (the whole IP's .noise at three corners and the model's sum, `doc/design/noise.md`), `make
model-yield` (the model's 10,000-draw yield), `make plots` (the datasheet's PNGs in `doc/plots/`, from runs
it makes: `make plots MODEL_DIR=build/signoff/goolev/spec/model` reads the model and mc runs of a `make
test`). `make layout-png` redraws `doc/plots/vref_core_layout.png`. Design runs outside CI: `make veb`
(VEB(T) of the pnp candidates and the fitted XTI), `make core-sizing` (the ratios with an ideal amplifier
and mirror), `make tc-codes` (TC and VREF of chosen codes at tt), `make crossings` (each block's shortest bench at
the crossings of the specification's ranges, `crossings/goolev.toml`; results in `doc/crossings.md`; `make
-j3 crossings` runs three benches side by side), `make mm-split` (the trimmed-TC spread split by source on
the mc seeds, `doc/design/mismatch-split.md`), `make chop-proto` (the chopped variant's static phases,
chopped mean, residual, ripple and clock current at three corners, `doc/design/chopper.md`). Block decks under `benches/blocks/` run in plain ngspice after
`make netlist kit` (each names its command in its first lines), except the noise's, which `make noise`
runs through `signoff sim`.

## Tools this project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: `make test` runs
  `signoff run signoff/goolev.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means every failing item stands in `signoff/pending`, which `make test` prints.
- ngspice (45), xschem (3.4) and the SKY130 kit under `$PDK_ROOT` (sky130A: device models, xschem symbols,
  Magic's device generators and technology).
- Magic (8.3), for `make layout`; `$PYTHON_EXE` with KLayout's Python module for `make layout-png`.
- Python 3 with NumPy and pytest, for the model, the project's own measurement scripts (VEB fit,
  mismatch split, noise) and their tests, and the known-answer checks of the block decks' figure lines
  (`tests/test_block_checks.py`); matplotlib for `make plots` only.

The specification asks for no logic: the trim pins drive the switch tree through six transistor
inverters inside `vref_trim`. The check's logic items (a self-checking bench around the model, a reset
test in Icarus, the OpenROAD flow and its slack, a planted fault in logic) therefore have nothing to
judge here.

## Architecture

The cells follow the plan's cut (the matched devices that will be drawn live in `vref_core`):

| cell | contents | ports |
|---|---|---|
| `vref_core` | Q1, Q2 x 8 (pnp_05v5_W3p40L3p40), R1, R2a, R2b, the degenerated PMOS bank M1..M5, the amplifier's input pair MN1/MN2 (nfet_01v8_lvt) | VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB |
| `vref_amp` | the rest of the two-stage Miller amplifier: tail, PMOS load mirror, current-limited PMOS second stage, NMOS sink, CC with RZ, a clamp that keeps MP5 off without bias | VDD VSS D1 D2 TAIL IB PG |
| `vref_startup` | triode bias; a zero-state kick released on a copy of the amplifier's bias IB, which pulls PG low, pulls the load mirror's gate line D1 down and ties D2 to D1; a comparator (VREF against VA + about 5 kT/q) that injects into A while the core is below it | VDD VSS PG A **VREF IB D1 D2** |
| `vref_comp` | Q3, R3a (A to E3), R3b (B to E3) | VSS A B E3 |
| `vref_trim` | Kelvin divider Rd across R1 (193 units below, 63 graded segments in five groups, 18 above; 229.4 units), a 6-level tree of nfet_01v8_lvt switches in an isolated p-well, six inverters; the p-well's deep n-well on a quiet bias of its own (a PG-gated PMOS into two lvt diodes) | VDD VSS B E2 SENSE T0..T5 **PG** |
| `vref_out` | R4 (29 units) and cap_mim_m3_1 (about 2.9 pF) | VSS OUT |

Port change: `vref_startup` has the ports VREF, IB, D1 and D2 beside those of the plan. Its core-tracking
release must follow the core current; with PG and A alone that needs a copy of the bank current into a
resistor matched to R2, about 1000..2400 unit resistors at the start-up's 0.5 uA budget
(doc/notes/startup-copy-resistor-area.md). VREF is that signal already (4 R4 I, R4 of the same unit as R2),
and the start-up puts only a gate on it. IB (a gate) gives the zero-state kick a release that does not
wait for the output filter; D1 and D2 let the kick bias the amplifier's load mirror, so the amplifier is
not wound up when the kick ends (doc/design/vref_startup.md, doc/plan-changes.md). Port change:
`vref_trim` has PG beside the ports of the plan. It gates MW, which biases the switch tree's deep n-well
from the bank's gate line, so the well's capacitance couples no supply ripple into the taps (on VDD it put
PSRR under its row at ff with high R and C, 1.62 V, -40 C; doc/plan-trim-well.md).

Estimated parasitics in the schematics: every cell but `vref_core` has wire-load estimates (ideal C) on
its nets, and the top cell on the nets between cells. `vref_core` is drawn (`layout/vref_core.tcl`), and
every sign-off row simulates its extracted netlist in its place (below, "The drawn core"). `vref_trim` also has one estimated diode, the junction of the switch
tree's isolated p-well to its deep n-well (500 um2), until the cell is drawn and extracted.

Every resistor is one `res_high_po_1p41` unit, L = 18 um (about 4.4 kOhm), in series and parallel. Sizes
and the reasons for them stand beside each device in the schematics; the design notes are in
`doc/design/` (core, amplifier, start-up, trim, pnp choice).

The top cell `cells/goolev_vref.spice` also defines `goolev_vref_open`, the same circuit with the gate line
split at the amplifier's output into PGA and PGB; `goolev_vref` is that with PGA and PGB joined, and the
loop bench injects between them (Tian's method).

**Benches.** Every bench drives the top cell through 1 Ohm of supply, trim pins behind 1 kOhm, and the rated
10 pF on VREF (`benches/include/dut.spice`). A figure is printed only on the right branch: VREF within
1.0 V +-6% (+-12% for trial trim codes), settled (under 0.5 mV peak to peak over 90..100 us of a transient
from a 10 us supply ramp), and the supply current within +-30% of nominal; startup settles against the
.op's value and must end there; psrr, loop and amp_op check that their .op agrees with the transient (psrr's trim
search decides a bit from the supply ramp's transient where an .op falls on a false solution). tc
and mc trim at 27 C by a binary search on the pins (set with `alter`), then sweep -40..125 C.

**The drawn core.** `make layout` draws `vref_core` in Magic from `layout/vref_core.tcl` (the kit's
devices, straight wires; the counts and sizes of the schematic are variables at its top, and the drawn
finger counts equal the schematic's nf) into `build/layout/vref_core.gds`; `signoff/vref_core.toml` judges
it (kind analog: DRC in the kit's KLayout deck and in Magic, LVS, extraction, and its row core_loop_pm), and
`signoff/goolev.toml` names its layout, so every row above simulates the extracted core. Floor plan and
matching: `doc/design/vref_core_layout.md`; picture: `doc/plots/vref_core_layout.png` (`make layout-png`). All
sign-off runs solve with KLU (the extracted core's coupling capacitors made the default solver about 8
times slower, doc/notes/layout-extracted-solver-time.md).

## Layout of the project

| path | what |
|---|---|
| `xschem/*.sch` | the six leaf cells (netlisted by `make netlist` into `build/netlist/`), and `vref_chop.sch`, the phase generator of the chopped variant (not in the product) |
| `cells/goolev_vref.spice` | the top cell (hand-written SPICE), and its open-loop form for the loop bench |
| `layout/vref_core.tcl` | the drawn core (Magic Tcl), built by `make layout` into `build/layout/` |
| `benches/*.sp` | the benches, plain ngspice decks: those of `signoff/goolev.toml`, and those that `noise/` and `plots/` name; `benches/include/` what they share |
| `benches/blocks/` | block decks run outside CI (plain ngspice with `build/kit/` headers) |
| `signoff/goolev.toml` | the sign-off configuration; `goolev.limits.toml` is the locked copy; `pending` the open items |
| `model/` | the model of VREF(T, code) and its noise, its command bench and block decks, the trim search, the yield of many draws |
| `noise/`, `plots/`, `crossings/` | configurations run outside CI: `make noise`, `make plots`, `make crossings` |
| `doc/datasheet.md`, `doc/plots/` | the datasheet and its plots (made by `make plots`, `scripts/plots.py`) |
| `scripts/`, `tests/` | the project's own measurement scripts (VEB fit, mismatch split: `mm_switch.py`, `mm_split.py`), the chopped variant's netlists (`chop_variant.py`) and their tests; `scripts/layout_png.py` and `scripts/plots.py` draw `doc/plots/` (`make plots`); `tests/faults/` the planted faults |
| `doc/design_review.rst` | the review table: one row a finding, with its severity, fix and the run that covers it |
| `doc/design/` | design notes of the blocks; `doc/notes/` one note a design failure met |
