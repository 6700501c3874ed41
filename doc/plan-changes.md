# Goolev architecture: changes of plan for the start-up, the amplifier's large-signal path and the output scale

Review findings L1 (start-up 60.7 us at slow_cold 1.62 V) and L3 (PSRR margin) are answered by the
changes below against `architecture.md`, listed under its headings alone, for review before they land;
they also carry R7's owed runs. Figures are from the schematic, through the benches and decks named; the design
notes are `doc/design/vref_startup.md` and `doc/design/vref_amp.md`, the failures met on the way are in
`doc/notes/`.

## 1. Principle

Unchanged, except the output scale: M4 = 8u (four times M1 = 2u) drives R4 of half the resistance, so
equation (2) reads VREF = 4 R4 I with the same product (M4/M1) R4. R4/R2 becomes 29/126 (was 58/126 with
M4 = 4u); the bracket, the ratios and the trim are untouched.

## 2. Blocks, cells and ports

| cell | change | ports |
|---|---|---|
| vref_core | M4 8u (eight units, each with its own 45-unit degeneration string) instead of 4u | unchanged |
| vref_amp | RZ 40 units instead of 36; nothing else (MP3/MP4, MPL, MPD, MNL, MP5 and MN5 keep their sizes) | unchanged |
| vref_startup | new circuit (below); 36 MOS instances and one MIM, instead of 41 and one | VDD VSS PG A VREF **IB D1 D2** (was VDD VSS PG A VREF) |
| vref_out | R4 29 units instead of 58; C1 unchanged | unchanged |
| goolev_vref (top) | `Xstart VDD VSS PGB A VREF IB D1 D2 vref_startup` (PGB is the bank's side of the gate line in goolev_vref_open, where the loop bench breaks it; in the closed cell PGA and PGB are one net, PG); wire-load estimates of the start-up's branches of IB, D1 and D2 (10 fF each) | unchanged |

**vref_startup.** The plan's "long-L PMOS kick on PG released by a sense of the core" becomes a start-up
that acts through the amplifier:
- *Zero-state kick, released on the core current:* a copy of the amplifier's bias IB (IB/21) against Ib/4
  of the triode bias. While IB is under 5.3 Ib (0.21..0.64 of nominal at DC; 4 Ib in the first version
  left a 10 ms ramp stuck before the input pair conducts, `doc/notes/startup-slow-ramp-stall.md`), three devices act: MNK (W=0.42 L=8, 2.6..8.8 uA, the
  size of the previous weak kick) pulls PG low, MNDK pulls the load mirror's gate line D1 down to where the mirror conducts, and
  MNSW ties D2 to D1 so that MP5 sits at its balanced bias (limited by MPL to 24 IB). A 50 fF MIM lifts the
  detector with the ramp, so the kick acts before the bias exists.
- *Core-tracking release of the false region:* the VREF against VA + n VT ln 24 comparator is kept; while
  the core is below it (0.63..0.91 of nominal), Ib is injected into A (MPJ1 four units; Ib/4 in the
  first version), which lifts A 2.2..3.0 mV over SENSE in the false region (`benches/blocks/startup_lift.sp`,
  50 seeds at slow_cold; Ib/4 gave 0.51..0.86 mV, under the offset's 3 sigma) and nothing once released.
- The start-up's PMOS mirror runs at Ib (MNP 4 units, copies W=1 L=4), so its line settles within about
  2 us of the bias and the kick and the injection can come back at any time after the ramp.
- Removed: the strong kick MNKS and its detector on A (MPL already keeps MP5 off while IB is zero), the
  bias boost MPBB, the 50 fF MIM on the comparator node.

R7's runs for this cell (`doc/design/vref_startup.md`): DC release points over {ss, tt, ff} x {1.62,
1.98 V} x {-40, 125 C}; after start, MNK's current into PG at most 0.0032 nA, and all the start-up's
devices on PG together at most 0.011 nA; and 200 fixed seeds at slow_cold,
-40 C, at each supply: 200 of 200 started at 1.62 V and 200 of 200 at 1.98 V, t_settle at most 36.9 us.

Reasons, in the review's terms: the kick no longer waits for the output filter (IB follows the bank
current; VREF lags it by R4 (C1 + 10 pF)); the amplifier's large-signal state is set while the kick is on
(D1 slews 10..20 us on the tail current alone, and D2 would wind up), so there is nothing to recover at
the release; the core-tracking threshold still guards the false region (R7).

## 3. Budgets (design targets at tt, 27 C unless named)

| quantity | plan | now | reason |
|---|---|---|---|
| supply current | about 22 uA typ | 19.8 uA at tt and 22.0 uA at fast_hot (idd bench); 15.9 uA at tt with M4 = 4u (the benches' right-branch window was then still centred on 16.4 uA, an earlier idd figure) | M4 = 8u adds four bank units of about 1 uA each |
| start-up circuit | kick until the core passes 60% of nominal, release tracking the core; off <= 1 nA into PG; <= 0.5 uA static | zero-state kick ends on IB at 0.21..0.64 of nominal (a bias ratio, spread 3x); the injection into A ends on the core-tracking threshold at 0.63..0.91; off state into PG 0.011 nA, D1 0.051 nA, D2 0.025 nA, A 0.009 nA at most; static 0.13..0.38 uA | the kick's threshold only ends the zero state; the false region is left by the amplifier with the injection |
| output and start-up time | M4 = 4u, R4 about 0.23 MOhm, Cmim about 3 pF, tau <= 3.5 us at slow_cold, 0.1% in 25 us | M4 = 8u, R4 0.128 MOhm at tt (29 units; the 58 units drawn for M4 = 4u were 0.256 MOhm, not the plan's 0.23), C1 unchanged: tau about 1.7 us at tt (R4 (C1 + 10 pF) = 0.128 MOhm x 12.9 pF), about 2 us at slow_cold by estimate; 0.1% in 7 tau = 14 us | start-up 26.2..32.5 us at the six points, 22.8..37.9 us at trim codes 0 and 63 (limit 50, goal 40); integrated noise at VREF unchanged by hand: R4's is kT/(C1 + 10 pF), and M4's, i_n^2 R4 / (4 (C1 + 10 pF)), keeps its value with twice the units into half the resistance; the pin's output resistance halves; at 100 kHz the filter passes more (psrr 12.5 dB at tt against 16.7) |
| loop | PM >= 60 deg, GM >= 15 dB | PM 65.0..69.7 deg, GM 17.4..18.8 dB at the six points; crossings PM 57.5 deg (ss fets, low R and C, 1.62 V, -40 C) | M4 = 8u puts about 3 pF more on PG (2 deg of PM); RZ 40 gives it back. The bank and start-up side of PG loads the amplifier with 11.1 pF at 10 kHz at slow_cold 1.62 V (`benches/blocks/amp_loop.sp`, schematic), not the plan's 20..30 pF: the degeneration cuts the gates' Miller share |
| PSRR at 1 kHz | >= 55 dB | 42.4..47.4 dB (unchanged); the largest path found is in vref_trim | see below |

**PSRR.** A split of the 1 kHz path by device group (`doc/notes/amp-psrr-trim-path.md`, slow_cold 1.62 V):
the bank and the amplifier cancel to 3.5 - 1.3j mV/V; vref_trim adds -5.4j mV/V at SENSE (its estimated
deep n-well junction DPW 3.4, its inverters MIP 2.0). SENSE is the amplifier's (+) input, so what the
trim cell puts there acts as an input offset: the loop holds SENSE - A at it and VREF carries it times the
offset gain of about 15, so the loop does not reject it. With DPW removed
(a what-if copy), psrr is 46.1..54.0 dB over the six points. Removing DPW by putting the switch bodies on
VSS was measured and refused: the switches' own source and drain junctions then leak into the divider and
the trimmed TC at fast_hot goes from 14.4 / 15.6 to 73.0 / 79.2 ppm/C
(`doc/notes/trim-tree-junction-leakage.md`). The trim cell therefore keeps its isolated p-well, and the
row keeps its 2.4 dB margin at the worst point; the 55 dB of the plan stays a target, listed as open.
The p-well's deep n-well has since moved off VDD onto a quiet bias of its own (`doc/plan-trim-well.md`).

**Amplifier offset and the PMOS bank (in work, answering L2 and L5).** A split of the trimmed TC's spread
by source (50 seeds at slow_cold, one group's mismatch on at a time) puts the amplifier's input pair and
its load first (14.7 and 12.2 ppm/C sigma of the signed slope), Q1's IS/XTI draw second (11.9), the
bank 6.2, everything else under 4. The amplifier's offset is a constant voltage between A and SENSE that
the one-point PTAT trim turns into a slope error. The changes being made: a larger input pair (W=300 L=5,
weak inversion, 1500 um2 each, against W=50 L=20) within what the SENSE pole allows; a load whose
input-referred VT mismatch is smaller than the present weak-inversion mirror's near one-to-one; a smaller
bank (fewer degeneration units), which lightens PG and shrinks the drawn core. Budgets: amplifier offset
with its load 0.25 mV sigma in the plan, to be brought down to what the split needs for 0.9 of samples
within 35 ppm/C.
The split run again on the pair W=300 L=5, and three attempts (pair area with CC, a larger load, a larger
dVEB against the offset gain), are in `doc/design/mismatch-split.md` (schematic, 50 seeds at slow_cold): the
pair W=480 L=5 (2400 um2) with CC 8 units reached 0.94 on the schematic but put PSRR at 37.0 dB, under its
row (the pair's gate-drain overlap couples the supply into SENSE). The design keeps the pair W=50 L=20 and
CC of 4 units (8 units slowed the start-up at ss, 125 C past its row) and takes the load W=200 L=12.5; the
yield row stays open. With the kit's pnp terms alone the
split gives 0.95, and the row needs the other terms under 11 ppm/C of slope sigma together.

## 4. Benches, corners and CI

- `benches/include/dut.spice`: `idd_nom` 19.8 uA (was 16.4): the right-branch window of every bench
  (+-30%) follows the new supply current; the amplifier's block decks use 14..27 uA.
- Block decks of the start-up rewritten for the new cell: `benches/blocks/startup_dut.sp` (observer copy
  with the new ports), `startup_ramp_*.sp` (twelve points), `startup_release_*.sp` (DC release points),
  `startup_mc.sp` (fixed seeds, both supplies).
- `make crossings` runs the start-up's and the amplifier's shortest benches at the specification's
  crossings (plain ngspice, outside CI).
- A planted fault, a `[[fault]]` of `signoff/goolev.toml` that must fail spec:startup:
  `tests/faults/startup_kick_phase.patch` (MNK driven from QB instead of QK); in a copy, the start-up
  bench gives no figure at tt and slow_cold (the core stays in its zero state). The second circuit fault,
  the one that moves a model figure, comes with the model.

## 5. Steps

No change of steps. The layout of vref_core (step 2) must carry M4 = 8u (eight units, 360 degeneration
units instead of 180).
