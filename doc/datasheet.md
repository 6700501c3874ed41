# Goolev: 1.0 V curvature-compensated voltage reference, SKY130

Goolev delivers 1.000 V from a 1.62..1.98 V supply over -40..125 C for a SKY130 microcontroller's ADC and
comparators. It is a current-mode (Banba) bandgap core with VT lnT compensation: a third pnp, biased by a
copy of the nearly constant leg current, returns VEB(PTAT) - VEB(constant), close to VT ln T, through R3
into both amplifier inputs and cancels the bow of the CTAT term. A 6-bit trim of the PTAT weight, set by
static pins, brings VREF to 1.000 V at 27 C. Every resistor is one res_high_po unit, so VREF rests on
ratios of unit counts. The output is the mirrored leg current into R4, filtered by a MIM capacitor; it is
not buffered.

## Block diagram

```
 VDD ──┬───────────┬────────────┬────────────┬────────────┬────────────┐
   startup    M1 2u │       M2 2u │      M3 2u │      M4 8u │      M5 1u │   (gates PG, degenerated)
       │PG          A             B            E3           OUT=VREF      IB ─> amplifier bias
       │       Q1 ‖ R2a   R1 ‖ Rd(taps) ‖ R2b    Q3          R4 ‖ Cmim
       │            │             E2 ── Q2 x8    A ─R3a─ E3 ─R3b─ B
       └── amplifier: (+) SENSE = tree(taps of Rd, TRIM[5:0]),  (-) A,  out PG ──┘
```

Cells: vref_core (Q1, Q2 x 8, R1, R2a, R2b, the degenerated PMOS bank, the amplifier's input pair; drawn),
vref_amp (the rest of the two-stage Miller amplifier), vref_startup, vref_comp (Q3, R3a, R3b), vref_trim
(the Kelvin divider Rd across R1 and its 6-level switch tree), vref_out (R4 and the MIM capacitor).

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62..1.98 V; about 20 uA |
| VSS | ground | also the substrate tie |
| VREF | output | 1.000 V after trim; source resistance 127 kOhm at tt (R4); rated load 10 pF; DC load at most about 7 nA for 0.1% |
| TRIM0..TRIM5 | input | static CMOS levels (0 or VDD), binary, TRIM5 the MSB; gates only; code 32 is the untrimmed value, VREF rises with the code |

## Electrical characteristics

Source of each figure: **X** the extracted core (vref_core's drawn layout, extracted, with the other five
cells' schematics), **M** the model (`model/`), **S** the schematic. Runs: **CI**, `signoff run
signoff/goolev.toml` in `.ci/run` on a clean clone of commit 5d0341b (the run the README names); **N**,
`make noise` on the circuit of 5d0341b; **P**, `make plots`: `psrr_freq.png` and `startup.png` on the circuit
of 5d0341b, the other plots (and the model and mc run folders that fed them) of commit 99b4290, before R1
was interleaved over R2, before psrr judged three codes and before the trim tree's deep n-well bias; **A**, the output runs of doc/design/vref_output.md (`signoff sim plots/goolev.toml vref_zout` and `vref_loadstep`). Corners: tt (1.8 V, 27 C), slow_cold (ss,
high R and C, 1.62 V, -40 C), fast_hot (ff, low R and C, 1.98 V, 125 C); "both supplies" runs each corner
at 1.62 and 1.98 V. Minimum and maximum are over those points unless a row says mismatch.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| supply voltage | | 1.62 | 1.8 | 1.98 | V | |
| temperature | | -40 | | 125 | C | |
| VREF, trimmed, 27 C | every corner, both supplies | 0.99929 | 0.99964 | 1.00060 | V | X, CI (tc) |
| TC, box, trimmed at 27 C | tt, 1.8 V | | 9.72 | | ppm/C | X, CI (tc) |
| TC, box, trimmed at 27 C | every corner, both supplies | 9.35 | | 15.69 | ppm/C | X, CI (tc) |
| TC over mismatch, trimmed | slow_cold, 50 seeds: median / 90th percentile / largest | | 20.0 | 46.4 / 70.4 | ppm/C | X, CI (mc) |
| share of parts with TC <= 35 ppm/C | slow_cold, 50 seeds | | 0.76 | | | X, CI (mc) |
| share of parts with TC <= 35 ppm/C | slow_cold, 10,000 draws of the split sigmas | | 0.802 | | | M, `make model-yield` |
| VREF untrimmed (code 32), 27 C | tt, mismatch, mean -+ 3 sigma | 0.9763 | 0.9946 | 1.0128 | V | X, CI (spread) |
| supply current | tt | | 20.31 | | uA | X, CI (idd) |
| supply current | slow_cold / fast_hot, code 32 | 18.31 | | 22.40 | uA | X, N (operating point) |
| PSRR at 1 kHz | trim pins carrying the ripple, every corner, both supplies, worst of the trimmed code and codes 0 and 63 | 43.49 | | 50.64 | dB | X, CI (psrr); the least at code 63 |
| PSRR, least over 10 Hz..1 MHz | code 32, tt 1.8 V / slow_cold 1.62 V (near the loop's crossover) | 16.0 | 19.4 | | dB | X, P (psrr_sweep) |
| line regulation | 1.62..1.98 V | 1.47 | | 1.92 | mV/V | X, CI (line) |
| start-up to 0.1% from a 10 us supply ramp | every corner, both supplies, code 32 | 28.2 | | 35.9 | us | X, CI (startup) |
| trim span up, code 63 over 32 | 27 C, every corner | 5.311 | | 5.328 | % | X, CI (trim) |
| trim span down, code 0 under 32 | 27 C, every corner | 5.478 | | 5.491 | % | X, CI (trim) |
| largest trim step | 27 C, every corner | 0.1751 | | 0.1756 | % | X, CI (trim) |
| output noise, 0.1..10 Hz | code 32, 10 pF | 129.7 | 143.0 | 152.3 | uV rms | X, N |
| output noise, 10 Hz..10 kHz | code 32, 10 pF | 240.4 | 241.2 | 248.6 | uV rms | X, N |
| output noise density at 1 kHz | code 32, 10 pF | 2673 | | 2699 | nV/rtHz | X, N |
| output resistance at DC | code 32, tt / slow_cold / fast_hot | 115.6 | 126.9 | 139.3 | kOhm | X, A (vref_zout) |
| output pole with 10 pF | code 32 | 86.6 | 96.2 | 107.1 | kHz | X, A (vref_zout) |
| loop phase margin | every corner, both supplies | 70.2 | | 75.7 | deg | X, CI (loop) |
| loop gain margin | every corner, both supplies | 15.4 | | 16.9 | dB | X, CI (loop) |
| model against transistors, VREF(T) at codes 0, 16, 32, 48, 63 | tt, slow_cold, fast_hot | | | 0.033 | mV | M and X, CI (model) |

The TC row over mismatch misses the specification's 0.9 (listed as unmet in `signoff/pending`, with its
analysis): Q1's IS/XTI draw and the amplifier's input pair set most of the spread.

## Trim

- **Law.** Code c selects tap 63 - c of the Kelvin divider Rd (229.4 units) across R1 (20 units); the tap
  fraction a, counted from E2, falls from 0.921 (code 0) to 0.841 (code 63) in 63 graded segments (five
  groups of bypassed unit strings). VREF goes as (1/a)(1 + x/Rp)(1 + ln(1 + x/Rp)/ln 8), x the lift of B
  over A: about +0.17% a code (doc/design/vref_trim.md).
- **Span and step.** -5.48..-5.49% (code 0) and +5.31..+5.33% (code 63) about code 32, the largest step
  0.1756% (X, CI). A part whose untrimmed VREF lies within 0.95..1.05 V can be trimmed to within half a
  step of 1.000 V.
- **Code search.** Either a binary search on the pins at 27 C (MSB first: a bit stays set while VREF <=
  1.000 V, then the nearer of that code and the next; what the sign-off benches do), or one reading at code
  32 and the model's law: the code whose predicted VREF lies nearest 1.000 V. From one reading the model
  picks codes 35, 35 and 36 at tt, slow_cold and fast_hot, the codes of the binary search, and VREF there
  is within 0.036..0.055% of 1.000 V (M and X, CI (model), row model_code, at most 0.1%); on 10 mismatch
  samples at slow_cold the pick is within 0.008..0.082% (M and X, doc/design/model.md).
- The pins carry no current and may switch at any time; VREF follows within the output's settling time.

## Application notes

**The output is a resistor, not a buffer.** VREF is M4's current into R4: a source resistance of
126.9 kOhm at tt (139.3 kOhm slow_cold, 115.6 kOhm fast_hot; R4 in parallel with M4's output
resistance), with C1 (2.96 pF at tt) and the load across it (X, A: `vref_zout`). A DC load of I moves VREF
by I x 127 kOhm: 2 nA is 0.254 mV (0.026%), 10 nA is 1.27 mV (0.13%); to stay within 0.1% a load may
draw at most about 7 nA. Loads that draw DC current need a buffer; the specification's later buffered
low-noise output is that part.

**Capacitive loads.** Comparator inputs and a sampling ADC's input gate: the pin is rated for 10 pF. The
output pole R4 (C1 + 10 pF) lies at 96.2 kHz at tt (86.6 kHz slow_cold, 107.1 kHz fast_hot; X, A). More
capacitance lowers the noise bandwidth and slows settling and start-up; the start-up row (50 us) is met
with 10 pF.

**Settling after a load step** (X, A: `vref_loadstep`, tt 1.8 V / slow_cold 1.62 V, code 32):

| load event | dip or shift | back within 0.1% | back within 0.01% |
|---|---|---|---|
| 10 nA DC load switched on (10 ns edge), and off | 1.27 / 1.39 mV | 0.41 / 0.63 us | 4.13 / 4.71 us |
| 1 pF sampling capacitor from 0 V, 1 kOhm switch, 1 us | 69.3 / 67.6 mV | 6.96 / 7.64 us | 9.70 / 10.24 us |

A sampling capacitor charged from VREF takes its charge from C1 + 10 pF and is then replenished through
R4 alone: a 1 pF sample taken in 1 us ends about 40 mV (4%) low, and the pin needs about 10 us to recover
to 0.01%. Used directly as a sampling ADC's reference, VREF therefore needs an acquisition time of tens of
microseconds or a large external capacitor on the pin; a sampled load also draws Cs VREF fs on average
(1 pF at 10 kS/s is 10 nA, past the 0.1% load above). Comparator thresholds, whose inputs draw no charge,
are the load this pin is for.

**Noise.** 143 uV rms over 0.1..10 Hz at tt (about 0.9 mV peak to peak), nearly all below the output
pole and most of it the kit pnps' flicker noise through the core's gain (Q1 70%): filtering VREF does not
remove it. A 12-bit ADC at 1 V full scale (244 uV a code) sees it as about 0.6 LSB rms
(doc/design/noise.md).

**Supply.** PSRR is 43.5..50.6 dB at 1 kHz with the trim pins driven from VDD (a CMOS output on VDD carries
the ripple), the worst of the trimmed code and codes 0 and 63 (code 63 is the worst: 43.5 dB at slow_cold
1.62 V; 44.6 dB at the trimmed code there), falling to 16.0..19.4 dB near 60..70 kHz, the loop's crossover,
at code 32; higher codes reject less there. Keep supply ripple in that band low, or filter VDD.

**Start-up.** From a 10 us supply ramp VREF is within 0.1% in 28.2..35.9 us at code 32; higher codes settle
later. On the way it overshoots
(to about 1.34 V at slow_cold 1.62 V; to 1.34..1.71 V on 1..10 us ramps, schematic) before it settles.
Inputs that cannot take 1.7 V during power-up should be held off until the reference has settled.

## Plots

Made by `make plots` (`scripts/plots.py`) from the runs it makes; each names its run in its title.

- `doc/plots/vref_temp.png`: VREF(T) after trim at tt, slow_cold and fast_hot (X).
- `doc/plots/model_codes.png`: the model against the transistors at codes 0, 16, 32, 48, 63 (M and X).
- `doc/plots/mc_tc_hist.png`: the trimmed-TC histogram of the 50-sample mc run with the model's yield curve (X and M).
- `doc/plots/psrr_freq.png`: PSRR against frequency at tt and at the worst point (X).
- `doc/plots/startup.png`: the start-up at the slowest point, slow_cold 1.62 V (X).
- `doc/plots/noise_density.png`: the output noise density (X).
- `doc/plots/vref_core_layout.png`: the drawn core, 194.8 x 342.3 um.

## Layout

vref_core (Q1 and Q2 x 8 common-centroid with a dummy ring, R1 interleaved over R2's three rows with its
centroid on R2's, the input pair and the PMOS bank common-centroid with their degeneration, dummies) is
drawn in Magic (`layout/vref_core.tcl`): DRC clean, LVS matched (973 devices, 13 ports), 194.8 x 342.3 um.
The other five cells are schematics with estimated wire loads.
