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
   startup    M1 2u │       M2 2u │      M3 2u │      M4 4u │      M5 1u │   (gates PG, degenerated)
       │PG          A             B            E3           OUT=VREF      IB ─> amplifier bias
       │       Q1 ‖ R2a   R1 ‖ Rd(taps) ‖ R2b    Q3          R4 ‖ Cmim
       │            │             E2 ── Q2 x8    A ─R3a─ E3 ─R3b─ B
       └── amplifier: (+) SENSE = tree(taps of Rd, TRIM[5:0]),  (-) A,  out PG ──┘
```

RESULTS_TABLE

## Commands

    make sim     # the tc bench at typical: VREF against temperature after the one-point trim, and the TC
    make test    # everything CI checks: netlists from source, the project's own tests, signoff run, pending list

`make test` is what `.ci/run` calls. One target per bench runs it at one corner through the sign-off
command: `make psrr CORNER=slow_cold` (benches tc mc spread psrr startup idd trim loop amp_op line).
Design runs outside CI: `make veb` (VEB(T) of the pnp candidates and the fitted XTI), `make core-sizing`
(the ratios with an ideal amplifier and mirror), `make tc-codes` (TC and VREF of chosen codes at tt).

## Tools this project needs

- `signoff`, the machine's sign-off command, is the project's sign-off: `make test` runs
  `signoff run signoff/goolev.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means every failing item stands in `signoff/pending`, which `make test` prints.
- ngspice (45), xschem (3.4) and the SKY130 kit under `$PDK_ROOT` (sky130A: device models, xschem symbols).
- Python 3 with NumPy and pytest, for the project's own measurement script and its tests.

The specification asks for no logic: the trim pins drive the switch tree through six transistor
inverters inside `vref_trim`. The check's logic items (a self-checking bench around the model, a reset
test in Icarus, the OpenROAD flow and its slack, a planted fault in logic) therefore have nothing to
judge here.

## Architecture

ARCH_SECTION

## Layout of the project

| path | what |
|---|---|
| `xschem/*.sch` | the six leaf cells (netlisted by `make netlist` into `build/netlist/`) |
| `cells/goolev_vref.spice` | the top cell (hand-written SPICE), and its open-loop form for the loop bench |
| `benches/*.sp` | the sign-off benches, plain ngspice decks; `benches/include/` what they share |
| `benches/blocks/` | block decks run outside CI (plain ngspice with `build/kit/` headers) |
| `signoff/goolev.toml` | the sign-off configuration; `goolev.limits.toml` is the locked copy; `pending` the open items |
| `scripts/`, `tests/` | the project's own measurement script (VEB fit) and its tests |
| `docs/review.md` | the review table, one row a finding, with the test or run that closes it |
| `docs/design/` | design notes of the blocks; `docs/notes/` one note a design failure met |
| `doc/design_review.rst` | cases of the second review of the plan |
