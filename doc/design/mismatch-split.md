# Trimmed-TC spread at slow_cold, split by source

Row `mc_tc_yield`: at least 0.9 of the 50 mismatch samples at slow_cold (ss, 1.62 V, -40 C, res and cap
high) with a trimmed box TC of 35 ppm/C or less. Review findings R2, R3 and L2 ask which sources make the
spread.

Every figure here is from the **schematic** (xschem netlists of the six cells, kit models), through the
block deck `benches/blocks/mm_split.sp`, not from the extracted core that the sign-off's mc bench uses,
unless a figure says "extracted core". The drawn core carries the pair that was kept, W=50 L=20 (section 5).

## 1. Method

`make mm-split` (scripts `scripts/mm_switch.py`, `scripts/mm_split.py`, tests `tests/test_mm_split.py`):

- `mm_switch.py` writes a copy of the kit in which every device subcircuit takes a switch on its mismatch
  draws, and one cells file in which each kit device passes its group's switch. Every AGAUSS call stays in
  place, so seed n gives each device the same draws as the sign-off's mc sample n; only the switched-off
  groups' draws are multiplied by zero.
- `mm_split.py run` runs, for each seed and each set of groups, one deck with only that set on: the mc
  bench's trim search (binary, MSB first) with `.op` points at 27 C, then a `.dc` temperature sweep
  -40..125 C. Each sample gives the box TC and the signed end-point slope (VREF(125) - VREF(-40)) /
  (VREF(27) 165 C). The box TC does not add by source; the slope does, so the split is read in slope sigma.
- Groups: `q1` (Q1's IS/XTI draw), `q2` (the eight Q2), `q3` (Q3), `bf` (BF of all ten pnp), `pair`
  (MN1, MN2), `load` (MP3, MP4), `bank` (M1..M5 and their degeneration strings), `res` (R1, R2a, R2b, R3,
  R4 and the trim divider), `rest` (every other device).

Within the window that the row sets, the trimmed box TC is a function of the slope (section 4): TC = |slope|
for a negative slope and slope + 3..8 ppm/C for a positive one (about + 4 near the limit), with a floor of
9..12 ppm/C from the curvature (50 samples of section 2). A sample passes when its slope lies between about
-35 and +31 ppm/C.

## 2. Split of the design as it stands

Design: input pair MN1/MN2 nfet_01v8_lvt W=300 L=5 nf=15; load MP3/MP4 pfet_01v8 W=160 L=10 nf=8; CC 4 x
26 x 26 um; RZ 40 units: a work copy of the design at 2ef0819 with the pair W=300 L=5 in place of the landed
W=50 L=20 nf=5. Commands (schematic, slow_cold):

    make mm-split MM_CORNER=slow_cold MM_SEEDS=1-50 MM_SETS="all pair load q1"
    make mm-split MM_CORNER=slow_cold MM_SEEDS=1-20 MM_SETS="q2 q3 bf"
    make mm-split MM_CORNER=slow_cold MM_SEEDS=1-10 MM_SETS="bank=m12+m3+m4+m5+rdeg res"

(MM_JOBS 1..2; the three lines write the one results file build/mmsplit/split_slow_cold.csv, and the table
below is `scripts/mm_split.py table` of it. Only the first line ran on the 50 seeds: the others were cut to
20 and 10 seeds to leave room for the attempts in the time of the run, so their sigmas carry about 16% and
24% of statistical error at one sigma. The set `rest` was not run on this design; on the earlier design
(pair W=50 L=20) it was 0.9 ppm/C.)

TC figures in ppm/C (box TC after the trim; slope = signed end-point slope), VREF(32) untrimmed at 27 C,
vos = v(A) - v(SENSE) at code 32:

| set | samples (failed) | TC mean | TC sigma | TC median | TC 90th pct | TC largest | share <= 35 | slope mean | slope sigma | VREF(32) mean | VREF(32) sigma | vos mean | vos sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| all | 50 (0) | 21.51 | 10.95 | 19.82 | 33.85 | 69.53 | 0.94 | +0.54 | 21.15 | 0.99519 V | 0.510% | 0.0449 mV | 0.2231 mV |
| pair | 50 (0) | 15.31 | 7.40 | 13.27 | 22.49 | 48.05 | 0.98 | -0.17 | 13.15 | 0.99517 V | 0.406% | 0.0494 mV | 0.1976 mV |
| load | 50 (0) | 12.61 | 3.13 | 10.72 | 16.51 | 22.67 | 1.00 | -1.59 | 7.71 | 0.99546 V | 0.223% | 0.0356 mV | 0.1089 mV |
| q1 | 50 (0) | 17.87 | 7.36 | 16.34 | 28.04 | 42.15 | 0.96 | -0.27 | 15.93 | 0.99535 V | 0.083% | 0.0414 mV | 0.0000 mV |
| q2 | 20 (0) | 10.37 | 0.83 | 10.13 | 11.63 | 12.34 | 1.00 | -0.24 | 2.36 | 0.99533 V | 0.021% | 0.0414 mV | 0.0000 mV |
| q3 | 20 (0) | 11.15 | 1.83 | 10.62 | 12.23 | 17.47 | 1.00 | +0.71 | 3.82 | 0.99536 V | 0.020% | 0.0414 mV | 0.0000 mV |
| bf | 20 (0) | 10.04 | 0.66 | 9.76 | 11.20 | 11.52 | 1.00 | -0.81 | 2.57 | 0.99541 V | 0.035% | 0.0414 mV | 0.0000 mV |
| bank | 10 (0) | 12.53 | 3.24 | 11.33 | 15.73 | 20.12 | 1.00 | -0.36 | 7.19 | 0.99530 V | 0.199% | 0.0414 mV | 0.0000 mV |
| res | 10 (0) | 10.99 | 1.19 | 10.73 | 12.21 | 13.85 | 1.00 | -1.41 | 3.84 | 0.99526 V | 0.105% | 0.0414 mV | 0.0000 mV |

Read in slope sigma (ppm/C), largest first: **q1 15.9**, **input pair 13.2**, load 7.7, bank 7.2 (10
seeds), resistors 3.8 (10 seeds), q3 3.8, BF 2.6, q2 2.4; all together 21.2. The terms' squares add to
24.1^2, about 30% more variance than the run with all of them on: the sigmas of 50 samples carry about 10%
of error each (20% in variance), those of 20 and 10 samples more, and the terms do not add exactly (the
trim code is an integer and the box TC bends at small slopes). The split ranks the terms; it does not sum
to the total to better than that.

Against the split of the earlier design (pair W=50 L=20, 1000 um2; figures from doc/plan-changes.md and
signoff/pending, that run's outputs are lost): the pair
went from 14.7 to 13.2 (1500 um2, 12.0 expected from the area alone), the load from 12.2 to 7.7 (the
wider pair's larger gm takes a smaller share of the load's VT mismatch), q1 from 11.9 to 15.9 (not
explained here: the earlier run's design also differed in M4 and R4, and its outputs are lost), and the
total from 24.4 to 21.2. The yield went from 0.80 to 0.94 (47 of 50), median 18.4 to 19.8, 90th
percentile 39.2 to 33.9 ppm/C.

## 3. Three attempts

Each attempt was run as a variant: copies of the six cells' netlists under build/ with the named devices
changed by a scratch script (not committed), switched by `scripts/mm_switch.py` and run by
`scripts/mm_split.py run DIR slow_cold 1-50 all`, the same deck and seeds as section 2. Attempts 1 and 2
keep every instance, so each seed has the same draws as in section 2; attempt 3 changes resistor and bank
counts, which shifts the draws, so its samples are not the same ones. The checks that each attempt must keep were run on the same variant, schematic,
with the block decks: `benches/blocks/amp_loop.sp` (phase and gain margin of the loop broken at PG) at
slow_cold and fast_hot, 1.62 and 1.98 V; `benches/blocks/amp_sat.sp` (least |VDS| - |VDSAT| of the
amplifier's devices and of the input pair) at slow_cold 1.62 V; `benches/blocks/startup_ramp_ss.sp` (10 us
supply ramp, slow_cold kit, 1.62 and 1.98 V, -40 and 125 C; settling time to 0.1%). Rows: loop_pm >= 45
deg, loop_gm >= 10 dB, amp_saturation >= 0 mV, startup <= 50 us.

The design as it stands, on the same decks: PM 50.5 / 56.6 / 57.0 / 57.9 deg and GM 15.3 / 19.5 / 19.8 /
19.5 dB (slow_cold 1.62, 1.98 V; fast_hot 1.62, 1.98 V), UGB 74 kHz and SENSE pole 163 kHz at slow_cold
1.62 V; least saturation margin 123 mV (MN1) at slow_cold 1.62 V.

The offset's gain was measured first, with every mismatch off (set `none`) and a 0.30 mV source in series
with MN2's gate (a what-if copy): at slow_cold the residual offset v(A) - v(SENSE) goes from 0.04 to
0.34 mV, the trimmed slope from +0.11 to +17.47 ppm/C and VREF at code 32 by -0.61%: **51 ppm/C of trimmed
slope per mV of offset** (1.8% of VREF per mV). The pair's 0.198 mV of offset sigma would give 10 ppm/C
by that gain alone; the split gives 13.2 (not run down; a drift of the pair's offset with temperature
would add to it).

### Attempt 1: input pair area and inversion level

- **Changed:** MN1, MN2 W=300 L=5 nf=15 (1500 um2) to W=480 L=5 nf=16 (2400 um2, W/L = 96); CC 4 to 8
  units of 26 x 26 um (about 11 pF); RZ unchanged at 40 units.
- **Why:** the pair is the largest term that the design controls (13.2 ppm/C). Its offset is the VT
  mismatch (the pair is in weak inversion already, gm/ID near its ceiling), so only area cuts it:
  sigma goes as 1/sqrt(WL), 13.2 x sqrt(1500/2400) = 10.4 ppm/C expected. The area is bounded by the
  SENSE pole (the tap's 0.18 MOhm into MN2's gate): with CC = 6 units, 2400 um2 gave PM 48.1 deg and GM
  9.1 dB at slow_cold 1.62 V (W=320 nf=16, 1600 um2, with CC = 4: 47.8 deg); CC = 8 lowers the UGB to 45 kHz under the SENSE pole
  of 111 kHz. RZ of 20 or 28 units with CC = 8 lost margin (PM 47.1 and 53.2 deg), 3000 um2 with CC = 8 gave
  PM 51.5 deg and GM 8.2 dB (under the 10 dB row).
- **Gave (50 seeds, slow_cold):** yield **0.94** (47 of 50), median **19.27**, 90th percentile **29.49**,
  largest 58.82 ppm/C; slope sigma 19.27 (against 21.15); offset sigma 0.187 mV (against 0.223). Seed by
  seed against the design as it stands (same draws), the slope moved by 3.2 ppm/C sigma; the same three
  seeds (20, 24, 34) fail in both.
- **Checks:** PM 61.2 / 67.5 / 63.7 / 64.5 deg, GM **11.0** / 13.0 / 19.1 / 21.2 dB (slow_cold 1.62, 1.98;
  fast_hot 1.62, 1.98 V); UGB 45 kHz, SENSE pole 111 kHz at slow_cold 1.62 V; saturation margin 112 mV (MN1;
  MT 319, MN5 141); start-up 35.6 / 37.3 / 29.1 / 33.3 us (1.62 V -40 C, 1.62 V 125 C, 1.98 V -40 C,
  1.98 V 125 C). All rows kept, but GM at slow_cold 1.62 V is 1 dB over its row.
- **Area:** +1800 um2 of gate in the drawn core (two devices of 2400 against 1500 um2); +2700 um2 of MIM in
  vref_amp (not drawn).

### Attempt 2: a larger load

- **Changed:** attempt 1, and MP3, MP4 W=160 L=10 nf=8 (1600 um2) to W=240 L=15 nf=12 (3600 um2), the
  same W/L = 16, so MP5's density still matches and D2 = D1 at balance.
- **Why:** the load's share of the offset is its VT mismatch times gm_load/gm_pair (14.2/22.9 = 0.62 at
  slow_cold): 7.7 ppm/C, expected 7.7 x sqrt(1600/3600) = 5.1. The ratio itself was not attacked (reasoned,
  not run): at 1.62 V a strong-inversion load needs more VSG than the pair's 112 mV of margin leaves, and a degenerated
  load would need the same degeneration on MP5 (to keep D2 = D1 over temperature), which divides the second
  stage's gm, and with it the PG pole, by the same factor. Area is the lever left; the slower mirror pole
  is what CC = 8 makes room for.
- **Gave (50 seeds):** yield **0.92** (46 of 50), median **19.24**, 90th percentile **29.39**, largest 58.35;
  slope sigma 19.50; offset sigma 0.170 mV (against 0.187 in attempt 1). The smaller offset did not show in
  the slope: seed by seed against attempt 1 the slopes moved by 2.3 ppm/C sigma, within the spread of
  the other terms, and seed 5 went from 30.5 to 36.0 ppm/C.
- **Checks:** PM 66.6 / 72.4 / 71.7 / 72.4 deg, GM 17.9 / 16.7 / 18.3 / 18.0 dB; saturation margin 112 mV;
  start-up **44.6** / 40.3 / 32.7 / 38.7 us: with 2.25 x the mirror's gate area the settling is 9 us
  slower than attempt 1's, 5.4 us under the row at slow_cold 1.62 V.
- **Area:** +4000 um2 of gate in vref_amp (not drawn) over attempt 1.

### Attempt 3: the offset gain of the Kelvin tap

- **Changed:** the bank's M1 2u to 3u and M2 2u to 1u (each unit keeps its own 45-unit degeneration
  string); R2a 126 to 85 units, R2b 126 to 254 (about 3 R2a); in vref_comp R3a 18 to 12 and R3b 18 to 36;
  R1 20 to 95 units. Input pair, load and CC as the design stands (1500 um2, 1600 um2, 4 units).
- **Why:** the amplifier holds A = SENSE, so VT ln(8 IQ1/IQ2) = a R1' IQ2 - vos: an offset, and any VEB
  error of Q1 or Q2, counts against dVEB = VT ln(8 IQ1/IQ2), whatever the tap fraction a. The trim acts on
  a, so its authority does not depend on dVEB; the offset gain falls as dVEB rises. M1:M2 = 3:1 with the
  B side's resistors three times the A side's makes IQ1/IQ2 = 3 at every temperature, dVEB = VT ln 24
  (1.53 x), and R1' is raised to keep the PTAT current; R2a, R2b and R1 were then set by whole units for
  a trimmed slope near zero at slow_cold and a code near 32. A first try that raised IQ1/IQ2 with a shorter
  R2b alone (M1 = M2, R2b 92, R1 61 units) does not hold the ratio over temperature: its nominal sample
  falls off the trim's range (VREF 1.055 V at code 32, 1.008 V at code 0) with a box TC of 1820 ppm/C.
- **Gave, deterministic (every mismatch off, slow_cold):** trimmed slope -10.8 ppm/C, box TC 15.1 ppm/C
  (design as it stands: +0.1 and 9.5). The offset gain, with 0.34 mV injected as above (on the neighbour
  with R2b = 255 units): 41.7 ppm/C per mV against 51, **18% less**, not the 35% that ln 24 / ln 8 alone
  would give. One unit of R2b moves the trimmed slope by 23 ppm/C (R2b 253 / 254 / 255: -33.9 / -10.8 /
  +12.3), so whole units cannot centre it better than about 11 ppm/C; by the same reasoning (not split) the
  mismatch of R2b and of M2 reaches VREF with a larger gain: IQ2 is now the small difference of M2's current and R2b's.
- **Gave (50 seeds, slow_cold):** yield **0.86** (43 of 50), median **17.40**, 90th percentile **37.69**,
  largest 61.55 ppm/C; slope mean -10.94, sigma 19.71 (21.15 as the design stands, other draws); offset
  sigma 0.223 mV, unchanged; codes 23..32. The spread is 7% narrower, but the nominal slope of -11 ppm/C
  that whole units leave puts the lower tail over the limit: by the model of section 4 the same sigma
  centred would give 0.90.
- **Checks:** PM **29.9** / 36.0 / 39.4 / 40.4 deg and GM **6.3** / 8.0 / 13.2 / 14.6 dB (slow_cold 1.62,
  1.98; fast_hot 1.62, 1.98 V): the UGB rises to 88..93 kHz (74..77 as the design stands) against the
  SENSE pole's 121..166 kHz, and loop_pm and loop_gm are missed; saturation margin 117 mV; start-up
  **56.0** / 46.3 / 39.5 / 38.8 us, over the 50 us row at slow_cold 1.62 V. Not kept.
- **Area:** +174 unit resistors in the drawn core (R1 +75, R2a -41, R2b +128, R3 +12), about +4400 um2 of
  resistor body, and the bank's order and buses change.


## 4. What the kit's pnp terms leave

The kit ties each pnp's XTI to its IS draw, so the `q1`, `q2`, `q3` terms are the kit's; the design could
cut them only with more pnp area (several Q1 in parallel, a larger array), which the drawn core does not
have room for. Their slope sigmas from section 2: q1 15.93 (50 seeds), q2 2.36 and q3 3.82 (20 seeds).
Independent terms add in variance:

    sigma_pnp = sqrt(15.93^2 + 2.36^2 + 3.82^2) = sqrt(253.8 + 5.6 + 14.6) = 16.55 ppm/C

Yield model: the slope is normal with the nominal slope as its mean (+0.1 ppm/C at slow_cold, set `none`)
and sample passes when its slope lies in -35..+31 ppm/C (section 1: TC = |slope| below zero, about slope
+ 4 above it near the limit), so

    yield(sigma) = Phi((31 - 0.1)/sigma) - Phi((-35 - 0.1)/sigma)

The model checks against the runs: the q1 set alone (sigma 15.93) gives 0.960 by the formula and 0.96
(48 of 50) measured; attempt 1 (19.27) 0.911 against 0.94; the design as it stands (21.15) 0.879 against
0.94 (the measured slope's tails are lighter than normal but for one sample at -69.5).

- **With every other term zero**, the kit's pnp terms alone give yield(16.55) = Phi(1.867) - Phi(-2.121) =
  0.969 - 0.017 = **0.95**. The kit's term alone does not keep the yield under 0.9.
- **What the row needs:** yield(sigma) = 0.9 at sigma = 19.95 ppm/C, so every other term together (input
  pair, load, bank, resistors, BF, rest) may take at most sqrt(19.95^2 - 16.55^2) = **11.1 ppm/C** of slope
  sigma. Now they take sqrt(21.15^2 - 16.55^2) = 13.2 ppm/C (design as it stands) and sqrt(19.27^2 -
  16.55^2) = 9.9 ppm/C with attempt 1's pair, from the measured totals.
- q1 alone is 15.9 of the 16.55: the one Q1 against eight Q2 carries it. Its IS/XTI error is a VEB error of
  Q1, which by the loop's equation (section 3, attempt 3) reaches VREF through the same gain as the
  amplifier's offset, so a lower offset gain would cut it too (reasoned, not run as a split).


## 5. Kept, and why not attempt 1's pair

Attempt 1's pair was first carried into the schematics, and the whole reference then missed its PSRR
row: `benches/blocks/codes_psrr_loop.sp` (schematic, slow_cold 1.62 V, -40 C, code 32, trim pins carrying
the supply's ripple) gave 37.0 dB against the 40 dB row. A sweep of one change at a time on the same deck
(variant netlists of the six cells, code 32 unless named):

| input pair (L=20 unless named) | CC | load | PSRR at 1 kHz | PM | UGB |
|---|---|---|---|---|---|
| W=480 L=5 (2400 um2) | 8 | W=200 L=12.5 | 37.0 dB (41.8 dB at 100 Hz) | 63.6 deg | 43 kHz |
| W=480 L=5 | 4 | W=200 L=12.5 | 36.7 dB | 35.0 deg | 68 kHz |
| W=480 L=5 | 8 | W=160 L=10 | 37.0 dB | 61.2 deg | 45 kHz |
| W=240 L=10 (2400 um2) | 8 | W=200 L=12.5 | 38.7 dB | 63.3 deg | 38 kHz |
| W=120 (2400 um2) | 8 | W=200 L=12.5 | 39.7 dB | 62.5 deg | 34 kHz |
| W=100 (2000 um2) | 8 | W=200 L=12.5 | 40.5 dB | 68.8 deg | 34 kHz |
| W=80 (1600 um2) | 8 | W=200 L=12.5 | 41.4 dB; 40.3 dB at code 63 | 75.3 deg | 33 kHz |
| W=50 (1000 um2) | 8 | W=200 L=12.5 | 43.0 dB; 42.0 dB at code 63 | 85.4 deg | 32 kHz |
| W=50 (1000 um2) | 4 | W=200 L=12.5 | 42.2 dB; 41.3 dB at code 63 | 70.0 deg | 57 kHz |

The loss follows the pair's width, not its area, the load or the loop gain (CC moves it by under 1 dB),
and it grows with frequency (4.8 dB better at 100 Hz): a capacitive path that scales with W, the gate-drain
overlap of MN2. D2 follows VDD (MP5 holds its VSG), and MN2's overlap puts that ripple into SENSE, the
divider's tap of about 0.18 MOhm, where it acts as an input offset and reaches VREF through the offset gain
(about 18 mV a mV). The lvt model has no bin over L = 20 um (L = 25, 30 and 40 found no model), so area can
be added only by width. The trimmed-TC spread and PSRR therefore trade through the pair's width in this
input stage; a cascoded pair (drains held off VDD) or a low-impedance SENSE would break the trade, and
both are changes of the architecture not made in this step.

Kept:

| device | was | now | why |
|---|---|---|---|
| MN1, MN2 (vref_core) | nfet_01v8_lvt W=50 L=20 nf=5 | **W=50 L=20 nf=4** | PSRR (above); nf = 4 is what is drawn (two halves of two fingers) |
| MP3, MP4 (vref_amp) | pfet_01v8 W=160 L=10 nf=8 | **W=200 L=12.5 nf=10** | 2500 um2, W/L = 16 kept (MP5's density): a smaller load term by area; 3600 um2 (attempt 2) cost 9 us of start-up for no measured yield |
| CC (vref_amp) | 4 x 26 x 26 um | **4 x 26 x 26 um** | 8 units gave 0.8 dB more PSRR and 85 deg of phase margin, but slowed the start-up at ss, 125 C to 53.1 us, past its row (`doc/notes/amp-cc-startup-hot.md`) |

Figures of the kept sizes, schematic (block decks): loop PM 70.0..75.0 deg, GM 15.5..16.7 dB, UGB 57..66 kHz
at slow_cold and fast_hot, both supplies (`benches/blocks/amp_loop.sp`); start-up 35.7 / 39.3 / 30.7 /
35.3 us at 1.62 V -40 C, 1.62 V 125 C, 1.98 V -40 C, 1.98 V 125 C (`benches/blocks/startup_ramp_ss.sp`);
the pair 192 / 195 mV over VDSAT at slow_cold 1.62 V (`benches/blocks/amp_sat.sp`). The sign-off figures
with the extracted core, the mc row's yield among them, are in the README. Before these attempts, the
extracted core with the first landing's load and CC gave 0.72 (36 of 50; median 25.2, 90th percentile
47.8, largest 73.7 ppm/C; `signoff sim signoff/goolev.toml mc --corner slow_cold`).

The row stays open: three attempts are recorded above; the one that reaches the row (attempt 1, 0.94 on
the schematic) costs the PSRR row, and the kit's pnp terms alone would allow 0.95 (section 4), so the
miss is the input stage's, not the kit's.

## 6. Not run, open

- The split by source on the kept sizes (only the design before the attempts was split).
- The split's small terms ran on 20 or 10 seeds, and `rest` not at all (section 2).
- Attempt 3's sizes are not in the schematics; a larger dVEB would need the loop compensated again and the
  trim law checked (the R1 : Rd ratio changes) before it could be weighed.
- A cascoded input pair or a low-impedance SENSE (section 5): not designed.

## 7. The split on the landed sizes (review M2)

Review M2 found the split stale: its pair and load terms were run on the W=300 L=5 design, while the landed
pair (W=50 L=20 nf=4) sits in moderate inversion (gm/ID 25.7 /V at slow_cold, VGS - VT = -10 mV), where the
load's share is larger (gm_load/gm_pair 0.85, not 0.62). "Weak inversion" in section 3 describes the W=300 and
W=480 pairs of attempt 1, not the landed one. Rerun on the design as it stands (schematic, the mm_split deck,
seeds 1..50, slow_cold):

    make mm-split MM_SETS="all pair load" MM_JOBS=6

| set | samples (failed) | TC mean | TC sigma | TC median | TC 90th pct | TC largest | share <= 35 | slope mean | slope sigma | VREF(32) mean | VREF(32) sigma | vos mean | vos sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| all | 50 (1) | 22.15 | 12.54 | 19.86 | 38.75 | 75.60 | 0.82 | +2.18 | 23.09 | 0.99532 V | 0.595% | 0.0378 mV | 0.2668 mV |
| pair | 50 (0) | 16.14 | 9.66 | 14.00 | 28.77 | 59.16 | 0.94 | +1.10 | 15.98 | 0.99529 V | 0.497% | 0.0430 mV | 0.2418 mV |
| load | 50 (0) | 12.57 | 3.98 | 11.08 | 17.11 | 24.76 | 1.00 | -0.41 | 9.03 | 0.99562 V | 0.232% | 0.0272 mV | 0.1131 mV |

(One sample of the set `all` gave no figure and is left out of its statistics; the table is
`scripts/mm_split.py table` of build/mmsplit/split_slow_cold.csv.)

- The pair's term is 15.98 ppm/C (the area-scaled estimate used before was 16.11) and the load's 9.03 (7.71
  on the W=300 design; the review's estimate 9.4): the load refers 0.113 mV sigma to the input.
- All together 23.09 ppm/C, a yield of 0.82 on the schematic (41 of 49), beside 0.78 with the extracted core
  (sign-off of b22e383, before the trim tree's deep n-well bias). By section 4's formula the terms other than the pnps' now take sqrt(23.09^2 - 16.55^2) = 16.1
  ppm/C against the 11.1 that the row allows.
- `make model-yield` with these two terms: 0.802 (doc/design/model.md).
- Not rerun on the landed sizes: q1, q2, q3, bf, bank, res, rest (section 2's figures stand for them; they do
  not depend on the amplifier's sizes).
