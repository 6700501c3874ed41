# vref_startup: start-up of the core

## What it has to do

A Banba core with its own amplifier has a zero-current state and, with R2 at both inputs, a false region:
below about 0.4 of the nominal current at slow_cold (pnps off), the core's error SENSE - A is zero whatever
the current, so nothing but the amplifier's offset moves it (`doc/notes/startup-sense-lag.md`). The
amplifier is biased by the core (IB is the bank's M5), so in the zero state it has no bias at all.

The cell that this one replaces held PG down until VREF passed a threshold. VREF lags the core current by
the output filter, the amplifier stayed unbiased and then wound up under the kick, and the loop collapsed
once after the release: 60.7 us at slow_cold 1.62 V (review L1). Two findings shaped this cell
(`doc/notes/amp-mirror-gate-line.md`): the load mirror's gate line D1 (the gates of MP3 and MP4, about
25 pF) slews from VDD for 10..20 us on the tail current alone and holds MP5 on meanwhile; and D2, left to
itself during a kick, winds up.

Schematic `xschem/vref_startup.sch`. Ports, in order: `VDD VSS PG A VREF IB D1 D2`. Every figure here comes
from the schematic (xschem netlists of the six cells, kit models), from the deck or bench named beside it.
Block decks run in plain ngspice from the project root after `make netlist kit`.

## Circuit

Two parts, each acting through the amplifier rather than against it.

**Zero-state kick, released on the core current.** Q compares MNQ, a copy of the amplifier's bias IB
(IB/21 of the diode MB), with MPQ's pull-up Ib/4. While IB is under about 5.3 Ib, that is 0.21..0.64 of the
nominal 1 uA at DC (table below), Q is high; a 50 fF MIM (CQ) from Q to VDD lifts Q with the ramp, so it
acts before Ib exists. Two inverters make QK full swing. While QK is high:
- MNK (W=0.42 L=8, 2.6..8.8 uA) pulls PG low: it holds PG through the ramp against the bank's gate
  capacitance to VDD, and it is weak so that PG falls slowly and the core overshoots less;
- MNDK (W=1 L=2) pulls D1 down to where the mirror conducts;
- MNSW (nfet_01v8_lvt W=2 L=0.5) ties D2 to D1, so MP5 sits at its balanced VSG. MPL limits it to 24 IB,
  nothing while IB is near zero, so it does not fight the kick.

IB is the bank's M5 current, with none of the output filter's lag that VREF has, and when the kick ends it
leaves the amplifier biased and balanced: there is no wind-up to recover from.

**Core-tracking release of the false region.** The comparator of the cell this one replaces is kept: an
NMOS pair in weak inversion, MNA on A (48 units) against MNB on VREF (1 unit), with MNB's current mirrored
onto X against the pull-up Ib/4. X falls once VREF = 4 R4 I passes VA + n VT ln(48/(3 - 1)), about
VA + 5 VT: both sides follow the core (R4 is the unit of R2, VA is Q1's VEB), so this threshold tracks the
core over process and temperature (review R7), at 0.63..0.91 of the nominal current. While X is high, MPJ
feeds Ib into A. In the false region A is held by R2 and, through R3 and the trim divider, partly by SENSE,
so A - SENSE rises 2.2..3.0 mV at slow_cold, -40 C, 1.62 V (review cases, below), above the amplifier's
offset, and the amplifier itself drives the core up; once Q1 conducts, the core's own A - SENSE (about
11 mV at 0.6 of nominal, 1.62 V) outweighs it, so its end at the release is a small step. The kick lasts until the amplifier's input pair
conducts: with the kick ended at 4 Ib, a 10 ms ramp left the core stuck at about 0.2 of nominal
(`doc/notes/startup-slow-ramp-stall.md`).

**Bias.** MPB, 12 pfet W=0.42 L=16 in series with their gates at VSS, is the triode device, with its diode
MND unchanged from the cell this one replaces, whose runs gave Ib = 32..97 nA over corners, supplies and
temperatures; every current of the cell is a ratio of it.

## Sizes and why (the schematic carries the same reasons)

| device | size | why |
|---|---|---|
| MPB[11:0] | pfet 0.42/16, 12 in series | Ib 32..97 nA. L=16, not 20: the ss card fails at W=0.42 L=20 (`doc/notes/startup-pfet-l20-ss.md`) |
| MND, MNP | nfet 1/8, 4 : 4 units | Ib, and Ib into the PMOS mirror, so its line PP settles within about 2 us of Ib (`doc/notes/startup-pp-slew.md`); L=8 for matching |
| MPP | pfet 1/4, 4 units | diode of the PMOS mirror (Ib) |
| MPQ, MPU | pfet 1/4 | Ib/4 each: pull-ups of Q and X; sigma Vt 2.9 mV, so G = It/Ipu has about 8% sigma and the threshold about 0.5% |
| MPJ1 | pfet 1/4, 4 units | injection Ib: one unit lifted A - SENSE by 0.5..0.9 mV, under some samples' offset (`doc/notes/startup-slow-ramp-stall.md`) |
| MNQ | nfet 3/4, gate on IB | IB/21 of MB (2 x W=32 L=4): Q falls at IB = 5.3 Ib; W=4 (4 Ib) ended the kick on a 10 ms ramp before the amplifier's pair conducts |
| CQ | MIM 5 x 5 um (about 50 fF) | Q rides the supply ramp: the kick acts before Ib exists (`doc/notes/startup-ib-bias-injection.md`) |
| MPI5/MNI5, MPI6/MNI6 | pfet 0.84/1, nfet 0.42/1 | QB and QK full swing: each kick device is on, or off at VGS = 0 |
| MNK | nfet 0.42/8 | PG kick, 2.6..8.8 uA: holds PG through the ramp (the bank's gates need about 1.3 uA by estimate, 8 pF at 0.16 V/us), above MP5 while MPL limits it; W=1 L=2 overshot more and gave 44 us at code 0, slow_cold 1.98 V |
| MNDK | nfet 1/2 | pulls D1 from near VDD to where the mirror conducts within about 1 us (waveforms at slow_cold 1.62 V) |
| MNSW | nfet_01v8_lvt 2/0.5 | D2 to D1 while kicking; off, VGS = -D1 |
| MNT | nfet 1/8, 3 units | comparator tail It = 3/4 Ib |
| MNA, MNB | nfet 1/4, 48 : 1 | threshold VA + n VT ln 24, weak inversion; MNB sigma Vt 1.7 mV (0.2% of the threshold) |
| MPD, MPO / MNZ, MNO | pfet 2/8 / nfet 1/8 | MNB's current into a sink on X |
| MPI1, MNI1 | pfet 0.84/1, nfet 0.42/1 | XB for the injection switch |
| MPJ2 | pfet 0.42/1, gate XB | injection switch; off: 9 pA into A at 125 C |

The cell has 36 MOS instances (41 before) and one MIM, and no resistors. Its kick was first drawn
stronger (MNK W=1 L=2) with the previous cell's mirror (MNP Ib/4, copies W=2 L=8): 22.8..33.4 us at code 32,
but 44.4 us at code 0, slow_cold 1.98 V, where the loop collapsed once and the start-up's own mirror was
too slow to catch it (`doc/notes/startup-pp-slew.md`).

## Measured (schematic)

The figures of this section come from the cell before the review-case change (MPJ1 one unit, MNQ W=4),
except for the sign-off bench (three corners) and the DC release points, which were run again after it.
The rest (codes 0 and 63 on the bench, the ramp table, the static currents, the 200 seeds) was not run
again; the section "Review cases of the changed plan" gives the runs made after the change.

**Sign-off start-up bench** (`signoff sim signoff/goolev.toml startup --corner C`, limit 50 us, goal 40 us):

| corner | 1.62 V | 1.98 V |
|---|---|---|
| tt | 30.3 us | 26.9 us |
| slow_cold | 32.5 us | 30.1 us |
| tt, after the change | 29.8 us | 26.3 us |
| slow_cold, after the change | 35.5 us | 30.0 us |
| fast_hot, after the change | 28.2 us | 25.7 us |
| fast_hot | 28.6 us | 26.2 us |

At the trim codes 0 and 63 (work-folder copies of the same deck with the code changed; at code 0 the
deck's right-branch window was widened to 0.90 V, since VREF there is 0.92..0.95 V):

| corner | code 0, 1.62 V | code 0, 1.98 V | code 63, 1.62 V | code 63, 1.98 V |
|---|---|---|---|---|
| tt | 31.1 us | 26.8 us | 34.0 us | 26.2 us |
| slow_cold | 33.2 us | 37.9 us | 37.0 us | 22.8 us |
| fast_hot | 29.5 us | 27.1 us | 32.4 us | 29.1 us |

**DC release points**, PG forced, loop open, code 32 (`benches/blocks/startup_release_{tt,ss,ff}.sp`): the
core current, as a share of nominal, where QK falls (zero-state kick ends) and where X falls (injection
into A ends), on the way up; on the way down they come back at the same points (the sweep shows no
hysteresis).

| kit corner | point | kick (QK) | injection (X) | kick current at nominal (nA) | injection at nominal (nA) |
|---|---|---|---|---|---|
| tt | 1.62 V, -40 C | 0.237 | 0.902 | 8e-8 | 9e-13 |
| tt | 1.62 V, 125 C | 0.240 | 0.636 | 0.0020 | 1.0e-4 |
| tt | 1.98 V, -40 C | 0.595 | 0.909 | 8e-8 | 9e-13 |
| tt | 1.98 V, 125 C | 0.489 | 0.645 | 0.0021 | 1.1e-4 |
| slow_cold kit | 1.62 V, -40 C | 0.254 | 0.902 | 4e-8 | 9e-13 |
| slow_cold kit | 1.62 V, 125 C | 0.240 | 0.636 | 0.0013 | 8e-5 |
| slow_cold kit | 1.98 V, -40 C | 0.637 | 0.909 | 4e-8 | 9e-13 |
| slow_cold kit | 1.98 V, 125 C | 0.501 | 0.644 | 0.0014 | 8e-5 |
| fast_hot kit | 1.62 V, -40 C | 0.213 | 0.902 | 1.6e-7 | 1.0e-12 |
| fast_hot kit | 1.62 V, 125 C | 0.228 | 0.635 | 0.0031 | 1.4e-4 |
| fast_hot kit | 1.98 V, -40 C | 0.537 | 0.909 | 1.7e-7 | 1.0e-12 |
| fast_hot kit | 1.98 V, 125 C | 0.457 | 0.644 | 0.0032 | 1.4e-4 |

These are the runs after the change; before it (MNQ W=4) the kick ended at 0.146..0.428 and the injection
within 0.003 of the same points. On the way down, the injection now comes back on up to 0.3% lower
(0.907 against 0.909 at slow_cold, 1.98 V, -40 C): the larger injection lifts A, and with it the
threshold, while it acts, a small hysteresis.

The kick's threshold is a bare bias ratio (5.3 Ib against IB) and spreads 3x; it only has to end the zero
state and lie under the nominal current with margin (1.57 times or more, at slow_cold, 1.98 V, -40 C). The
release that R7 asks to track the core is the injection's, 0.63..0.91 (the false region ends near 0.45 at
slow_cold). The threshold is fixed in volts while the trim moves VREF by +-5.3%; its margin at codes 0 and
63 is in the review cases below.

**Start-up from the 10 us ramp at twelve points** (`benches/blocks/startup_ramp_{tt,ss,ff}.sp`): t_q, the
kick's end (QK under vdd/2); share_q, the core current then, as a share of nominal, and pk_q the largest
share until then; t_x and share_x, the injection's end; t_settle, the last time VREF is outside 0.1% of the
.op value.

| kit | VDD, temp | t_q (us) | share_q | pk_q | t_x (us) | share_x | t_settle (us) |
|---|---|---|---|---|---|---|---|
| tt | 1.62, -40 | 13.77 | 1.40 | 1.48 | 13.84 | 1.27 | 32.6 |
| tt | 1.62, 125 | 13.15 | 1.58 | 1.64 | 13.22 | 1.48 | 33.2 |
| tt | 1.98, -40 | 11.06 | 2.35 | 2.50 | 11.13 | 2.13 | 23.6 |
| tt | 1.98, 125 | 11.15 | 2.29 | 2.36 | 11.22 | 2.14 | 30.4 |
| slow_cold | 1.62, -40 | 14.93 | 1.41 | 1.47 | 15.00 | 1.29 | 32.6 |
| slow_cold | 1.62, 125 | 14.15 | 1.63 | 1.67 | 14.22 | 1.53 | 37.7 |
| slow_cold | 1.98, -40 | 11.75 | 2.35 | 2.49 | 11.82 | 2.15 | 26.2 |
| slow_cold | 1.98, 125 | 11.85 | 2.38 | 2.44 | 11.92 | 2.24 | 34.3 |
| fast_hot | 1.62, -40 | 12.78 | 1.37 | 1.47 | 12.85 | 1.22 | 29.8 |
| fast_hot | 1.62, 125 | 12.25 | 1.47 | 1.54 | 12.32 | 1.35 | 28.6 |
| fast_hot | 1.98, -40 | 10.55 | 2.32 | 2.48 | 10.62 | 2.08 | 23.9 |
| fast_hot | 1.98, 125 | 10.55 | 2.14 | 2.21 | 10.62 | 1.97 | 26.2 |

The kick starts at 3.2..6.4 us, during the ramp. During the ramp the kick holds PG low and the core runs
at what the rising supply allows; the kick ends with the core at 1.4..2.4 times nominal, because the IB
node (the gates of MB, MT, MNL and MNQ, about 5 pF by estimate) has to charge before IB follows the bank
current. The loop takes the core back without collapse: the
amplifier is balanced at the release (`doc/notes/amp-mirror-gate-line.md`). VREF peaks at 1.33..1.69 V
(`benches/blocks/amp_startup.sp`, seven points) before it settles.

**Static and off state**, from the .op at the running point (observer copy Xsu in the same decks): static
current of the cell 0.13..0.38 uA (largest at ff, 1.98 V, -40 C; at most 0.5 uA budgeted). Currents the
released cell draws from the IP's nodes: PG at most 0.011 nA (ff, 1.98 V, 125 C; at most 1 nA budgeted),
D1 at most 0.051 nA, D2 at most 0.025 nA; into A at most 0.009 nA (fed, 125 C); IB none (a gate). The
kick current after start, MNK's mean over 90..100 us of the ramp runs: at most 0.0032 nA (ff, 1.98 V,
125 C).

**Crossings** (`make crossings`, the sign-off start-up deck in plain ngspice): ss 1.98 V 125 C 34.3 us;
ff 1.62 V -40 C 29.7 us; ff 1.62 V 125 C 28.6 us; ss fets with low R and C at -40 C 31.6 / 25.1 us (1.62 /
1.98 V); ff fets with high R and C at 125 C 36.0 / 33.0 us.

**VREF with and without the start-up** (`benches/blocks/startup_dctemp.sp`, tt, 1.8 V, an .op each 5 C
from -40 to 125 C, reltol 1e-6): the deck gives no figure, because its run without a start-up lands in the
false region at -35..-20 C (that circuit has no start-up and is steered only by .nodeset). At the 30
temperatures where both runs lie on the right branch, the released start-up moves VREF by 1.0..2.1 uV up to
65 C and by 38 uV at 125 C: MNDK's off-state leakage into D1 (0.046 nA at tt, 125 C) is about 2.5 uV of
input offset, which the offset gain of about 15 takes to VREF.

**Mismatch** (`benches/blocks/startup_mc.sp`, slow_cold kit with the kit's mismatch on, -40 C, fixed
seeds 1..200, one run at each supply, run once outside CI): every sample started, 200 of 200 at 1.62 V and
200 of 200 at 1.98 V (the .op on the right branch and the end of the transient within 0.1% of it). VREF of
the .op 0.9725..1.0144 V (sigma 7.0 mV, untrimmed) at 1.62 V, 0.9731..1.0152 V at 1.98 V. The kick ended
at 14.8..15.1 us with the core at 1.30..1.45 of the sample's nominal current (1.62 V), at 11.7..11.8 us and
2.16..2.40 (1.98 V); the injection into A ended 0.07 us later. t_settle 32.2..36.9 us, median 32.6
(1.62 V); 24.8..31.9 us, median 26.5 (1.98 V). Those figures are of the cell before the review-case change.
Run again on the design as it stands (MPJ1 four units, MNQ W=3, the amplifier's load W=200 L=12.5, CC of
4 units; same deck and seeds): 200 of 200 started at 1.62 V and 200 of 200 at 1.98 V; VREF of the .op
0.9728..1.0119 V and 0.9735..1.0126 V; the kick ended with the core at 1.34..1.51 (1.62 V) and 2.26..2.36
(1.98 V) of the sample's nominal current; t_settle 34.4..36.3 us, median 35.7 (1.62 V), and 30.1..31.3
us, median 30.7 (1.98 V).

**A planted fault** (`tests/faults/startup_kick_phase.patch`, not in signoff/goolev.toml): MNK driven from
QB instead of QK. In a copy with the patch applied, the start-up bench gives no figure at tt and
slow_cold, both supplies: the core stays in its zero state (VREF near 0 V at the end of the transient)
and the .op lies off the right branch.

## Review cases of the changed plan

Four cases of the review of the changed plan concern this cell. Every figure here comes from the
schematic (xschem netlists of the six cells, kit models). Figures are for the cell after the change
these cases led to (MPJ1 four units, MNQ W=3, `doc/notes/startup-slow-ramp-stall.md`) unless marked
"before". Each deck was run once from the project root in plain ngspice, outside CI, at code 32 unless
a code is named.

**Case 1, injection into A after start (pass).** `benches/blocks/startup_codes_ss.sp` and
`startup_codes_tt.sp` take an .op at every code 0..63, 1.62 and 1.98 V, -40 and 27 C, with the
slow_cold and the tt kit. All 256 points of each kit lie on the right branch (VREF 0.940..1.049 V), and
X is at most 0.024 V. MPJ2's channel current into A is at most 1.9e-8 nA (at 27 C). All that the cell
puts into A is at most 0.0013 nA; this is read from the observer, so it includes junctions and gmin.
With mismatch, `startup_mc_inject.sp` (slow_cold kit, seeds 1..20, codes 0 and 63, each supply) gave
20 of 20 on the right branch at -40, 27 and 125 C. MPJ2 fed at most 2.9e-8 nA at -40 and 27 C, and
1.2e-4 nA at 125 C. The same deck, loop opened at PG, -40 C, finds where X falls as the core current
rises: the release lies 2.8% or more under the sample's own VREF at code 0 (mean 4.5%, sigma 1.0% at
1.98 V; 3.5% or more at 1.62 V), and 11.1% or more at code 63. Without mismatch (`startup_release_code_ss.sp`, slow_cold
kit), the injection ends at 0.944..0.952 of nominal at code 0, -40 C, and at 0.595..0.603 at code 63,
125 C (0.96 and 0.60 by the earlier estimate); the kick ends at 0.22..0.67. The DC release sweeps show
0.3% of hysteresis at most. Every figure is under the 0.1 nA of the case, by five orders
of magnitude or more.

**Case 2, lift of the false region (failed before the change, passes after).**
`benches/blocks/startup_lift.sp` (slow_cold kit, mismatch seeds 1..50, -40 C) opens the loop at PG and
sweeps the core current through the window where only the injection acts. At four points it measures
the lift of A - SENSE (injection on against X forced low), and the input at which the amplifier's output
crosses the gate line (a test current into A, -60..+60 nA). Points under 0.45 of nominal (the false
region):

| run | supply | lift | largest offset of the bad sign | smallest margin | points where the loop can rest |
|---|---|---|---|---|---|
| before | 1.62 V | 0.51..0.86 mV | 0.79 mV | -0.23 mV (seed 19) | 13 (seed 19) |
| after | 1.62 V | 2.22..3.03 mV | 0.77 mV | 1.45 mV | 0 |
| before | 1.98 V | 1.64..2.12 mV | none of the bad sign | 2.43 mV | 0 |
| after | 1.98 V | no point under 0.45: the kick covers the false region | | 1.44 mV (above it) | 0 |

Slow ramps with mismatch, `startup_supply_mc.sp` (su_part=3, slow_cold kit, -40 C; 1 ms and 10 ms to
1.62 and 1.98 V). The seeds were 19, 2, 14 and 9, which had the smallest margins of the 50 before the
change. Before: at 1.62 V, seeds 19 and 2 never started on the 10 ms ramp (VREF at most 0.26 and 0.19 V).
On the 1 ms ramp, 19, 2 and 14 were still off 100 us after its end (VREF 0.26, 0.34 and 0.76 V). After:
16 of 16 started. Twelve more seeds gave 48 of 48: 43, 44, 33, 48, 12, 22, 32 and 7, which have the
largest offsets of the bad sign after the change, and 30, 11, 27 and 26. In every run VREF was within
0.1% no more than 3.3 us after the ramp's end, and on 10 ms ramps before it. Without mismatch,
`startup_supply_ss.sp` (case 7) stalled at 0.19 V on the 10 ms ramp to 1.62 V before the change (a
work-folder copy on the earlier netlist); after it, that ramp starts.

**Case 7, ramps, brown-outs, restart, overshoot (one figure failed).** `startup_supply_ss.sp`
(slow_cold kit, -40 C) and `startup_supply_ff.sp` (fast_hot kit, 125 C), part 1, ramp from 0 to the
supply. Their 10 us run is this deck's, not the sign-off bench (whose figures are above). The table gives t_set, the last time VREF is outside 0.1% of the .op value, counted from t = 0,
then the same counted from the ramp's end, then VREF's peak:

| ramp | slow_cold, 1.62 V | slow_cold, 1.98 V | fast_hot, 1.62 V | fast_hot, 1.98 V |
|---|---|---|---|---|
| 1 us | 24.5 / 23.5 us, 1.34 V | 22.2 / 21.2 us, 1.71 V | 21.6 / 20.6 us, 1.35 V | 19.4 / 18.4 us, 1.64 V |
| 10 us | 31.8 / 21.8 us, 1.34 V | 29.0 / 19.0 us, 1.71 V | 28.4 / 18.4 us, 1.35 V | 26.0 / 16.0 us, 1.64 V |
| 100 us | 172.7 / **72.7 us**, 1.02 V | 113.2 / 13.2 us, 1.49 V | 106.5 / 6.5 us, 1.05 V | 106.5 / 6.5 us, 1.07 V |
| 1 ms | 1003 / 3 us, 1.02 V | 1003 / 3 us, 1.03 V | 1001.4 / 1.4 us, 1.00 V | 1001.4 / 1.4 us, 0.99 V |
| 10 ms | within 0.1% before the ramp's end, 1.23 V | before the end, 1.00 V | before the end, 0.99 V | before the end, 0.99 V |

On the circuit of 5d0341b (the start-up of this note, the trim tree's deep n-well on its own bias) the same
deck gives, at slow_cold 1.62 V, 28.8 / 27.8 us (1 us ramp), 36.0 / 26.0 us (10 us) and 147.5 / 47.5 us
(100 us), with peaks of 1.34 V; at 1.98 V peaks of 1.66 V; at fast_hot 106.1 / 6.1 us on the 100 us ramp.
The table above is the run of the text below. In that run the 100 us ramp to 1.62 V at slow_cold settled 72.7 us after the ramp's end, more than the 50 us that
the start-up row allows after a 10 us ramp (the row names no other ramp). The longer kick overshoots
during the ramp, and the loop collapses once before it climbs out (in the waveform, VREF falls to
0.16 V 2 us after the ramp's end). Before the change,
the same run gave 18.2 us, but the 10 ms ramp stalled. This figure stays as a miss; the cause is in the
note. Part 2, brown-outs from 1.8 V (settled after a 10 us ramp) to 1.2, 1.0 and 0 V, held 2, 20 and
200 us, with 10 us edges. All 18 runs recover (t_set from the end of the supply's return edge):

| kit | dip to 1.2 V | dip to 1.0 V | dip to 0 V (power-down and restart) |
|---|---|---|---|
| slow_cold, -40 C | kick again; VREF falls to 0.06 V; 22.3..26.5 us; peak 1.46 V | kick again; VREF to 0.01..0.03 V; 21.7..22.3 us; peak 1.47..1.49 V | kick again; 17.5..19.3 us; peak 1.47..1.52 V |
| fast_hot, 125 C | no kick; VREF to 0.93 V; 7.5 us; peak 1.05..1.07 V | no kick; VREF to 0.48..0.54 V; 12.1..13.9 us; peak 1.17..1.34 V | kick again; 16.5..16.7 us; peak 1.47..1.49 V |

Overshoot: VREF peaks at 1.34..1.71 V on ramps of 1..10 us and at up to 1.52 V after a restart. The
specification sets no limit on it; the figure is recorded, and it stays an open point below. The 10 us
ramp with mismatch (`startup_mc.sp`, seeds 1..20, -40 C) started 20 of 20 at each supply. t_settle was
at most 35.7 us at 1.62 V and 30.9 us at 1.98 V. The kick ended at 15.3..15.6 us, with the core at
1.37..1.53 of the sample's nominal (1.62 V), and at 12.0..12.2 us, at 2.27..2.35 (1.98 V).

**Case 8, off-state leakage at 125 C (pass).** `benches/blocks/startup_leak_ff.sp` and
`startup_leak_ss.sp` run at 1.98 V, 125 C, with the fast_hot and slow_cold kits. Mismatch seeds 1..20
go through the observer Xsu; then, without mismatch and at reltol 1e-6, VREF is taken with the start-up
and with it removed. The released cell draws at most 0.011 nA from PG (fast_hot; 0.0093 nA at
slow_cold), against the 1 nA budgeted. It draws at most 0.052 nA from D1 and 0.025 nA from D2, and
feeds 0.009 nA into A. Its static current is 0.34..0.35 uA at fast_hot and 0.26..0.28 uA at slow_cold,
against the 0.5 uA budgeted. With the start-up in place, VREF is higher by 39.1 uV (0.0039%) at fast_hot
and by 38.8 uV at slow_cold: about 1/40 of a trim step (0.155%). By the estimate above, most of this
comes from MNDK's leakage into D1.

## Open

- The core overshoots to 1.4..2.5 times nominal and VREF to 1.33..1.71 V before the loop takes it back:
  the kick ends on IB, whose node must first charge. After a power-down, VREF reaches up to 1.52 V.
- The kick's threshold is a bias ratio (0.21..0.64 of nominal at DC); the release that tracks the core is
  the injection's. Being a bare ratio of Ib, it cannot end the kick where the amplifier's input pair
  starts to conduct at every ramp. With MNQ W=3, a 100 us ramp to 1.62 V at slow_cold, -40 C settles 72.7
  us after the ramp's end (case 7); with W=4, a 10 ms ramp there stalled
  (`doc/notes/startup-slow-ramp-stall.md`).
- Not run again after the change: the ramp table, codes 0 and 63 on the sign-off bench, the static and
  off-state table (the 200 seeds were run again, section "Mismatch" above). Not run at all: `benches/blocks/startup_codes_tc.sp`, the injection
  at every code over -40..125 C.
