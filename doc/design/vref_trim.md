# vref_trim: 6-bit trim of the PTAT weight

## 1. Structure

- **Kelvin divider Rd** from E2 (bottom) to B (top), across R1 of the core. It carries only its own
  current; the tree carries none. The tap fraction is a = R(E2..tap)/Rd, and code c selects tap
  k = 63 - c, so code 63 is the tap nearest E2 (lowest a, highest VREF) and code 0 the one nearest B.
- **Every resistor is the one unit**, res_high_po_1p41 with L = 18 (4423 Ohm at tt, 27 C), body to VSS.
  Three parts:
  - a fixed lower part of 193 units in series (E2 to tap 0);
  - 63 graded segments in five groups. A group is a string of n units in series, tapped at every
    joint, with a bypass of m units in series across the whole string. Each segment is then
    m/(n + m) of a unit: a segment smaller than a unit, made of whole units, with only n + m units
    for n segments;
  - a fixed upper part of 18 units in series (tap 63 to B).
- **Switch tree**: six levels of nfet_01v8_lvt pass switches, a binary tree from the 64 taps to SENSE.
  Level 1 is selected by T0 (LSB) and level 6 by T5 (MSB). On the even side of each pair the gate is
  the pin itself, and on the odd side it is the complement. Six inverters (pfet_01v8 and nfet_01v8) inside
  the cell make the complements. The trim pins see only gates.
- **Tree bodies in an isolated p-well tied to the middle tap tp[32]**, inside a deep n-well biased from
  the cell's own quiet node DNW. Every source/drain junction of the tree then sits within a few mV of its
  p-well, not 0.45 to 0.8 V above a grounded body. This is what keeps the tree's junction leakage at 125 C
  out of the taps (section 4 and `doc/notes/trim-tree-junction-leakage.md`). It also removes the body
  effect, which cuts a W = 1 switch's on-resistance at slow_cold from 29 to 6.7 kOhm. The well's junctions
  are not schematic devices. The cell carries estimates of them in a netlist block (the kit's pw2dn and
  ps2dn parameters): the p-well to the deep n-well (500 um2, 90 um) and the deep n-well with its n-well
  ring to the substrate (625 um2, 100 um), so that every bench sees their leakage and their capacitance.
- **Deep n-well bias DNW.** MW (pfet_01v8, gate on PG, the bank's gate line) feeds two diode-connected
  nfet_01v8_lvt in series to VSS. MW sees the bank's gate voltage from VDD, as the bank does, so its
  current follows the bank's and carries little of the supply's ripple, and the diodes' 1/gm holds DNW
  at 1 kHz: the p-well's 0.15 pF to its deep n-well couples next to nothing into tp[32]. On VDD it had
  been the largest single path of the supply into VREF at 1 kHz (`doc/notes/psrr-crossing-trim-well.md`).
  DNW is 0.99..1.07 V at -40 C and 0.71 V at 125 C, 0.19 V or more above the p-well, and MW supplies the
  deep n-well's leakage to the substrate (about 3 nA at 125 C), which so stays off VREF and the core.

| part | units | segment (unit) | taps (k) | codes |
|---|---:|---:|---|---|
| lower fixed (RL) | 193 | | E2 .. 0 | |
| group 1: RF1 16 in series, bypass RB1 6 | 22 | 6/22 = 0.2727 | 0 .. 16 | 63 .. 47 |
| group 2: RF2 15, bypass RB2 6 | 21 | 6/21 = 0.2857 | 16 .. 31 | 47 .. 32 |
| group 3: RF3 12, bypass RB3 5 | 17 | 5/17 = 0.2941 | 31 .. 43 | 32 .. 20 |
| group 4: RF4 9, bypass RB4 4 | 13 | 4/13 = 0.3077 | 43 .. 52 | 20 .. 11 |
| group 5: RF5 11, bypass RB5 5 | 16 | 5/16 = 0.3125 | 52 .. 63 | 11 .. 0 |
| upper fixed (RU) | 18 | | 63 .. B | |
| **total** | **300 units** | Rd = 229.385 units = 1.015 MOhm at tt, 27 C | | |

Rd is 1.5% above the 226 units of the core sizing run that gave the law. That moves R1' = R1 || Rd by
+0.12%, and the step shares by much less.

### Why bypassed strings, and these groups

The trim law (doc/design/vref_core.md, core sizing at tt) asks for segments of 0.265 units (code 63) rising to 0.314 units (code 0). With
plain parallel units, a segment is 1/3 (0.333, 3 units) or 1/4 (0.25, 4 units). A step must stay
between 0.150% and 0.190% against a target of 0.172%, so a segment must lie within -13% and +10% of
its ideal size. 1/4 fits ideal sizes up to 0.287 and 1/3 fits from 0.302, so nothing made of these two
covers the codes between. The fractions that do fit, such as 2/7 = 1/(3 + 1/2) and
3/10 = 1/(3 + 1/3), cost 5 to 6 units per segment. The divider would then need about 500 units against
the budget of about 400. The spans also need the mean step to stay within 2.5% of the target
(+5.2% needs 31 steps of at least 0.168%), so the segments cannot simply alternate between 1/4 and 1/3.

A bypassed string gives every segment whole units in series, 89 units for all 63 segments, and the
fraction m/(n + m) can be chosen almost freely. The five groups were chosen by an exhaustive search over
group lengths and integer bypasses, with the fixed parts as free integers. The search kept a(32) within
0.0015 of 0.880, and required up >= 5.25% and down >= 5.35%. Among the survivors it took the smallest
largest deviation from 0.172%. The search was a drafting aid and is not part of the repository; the
schematic and the bench are the record. Within a group the segments are equal, while the ideal segment grows by about
0.3% a code, so a group's steps drift by up to 4% across it and jump back at the next boundary (table
in section 3). Unit mismatch acts on one segment at a time: a 1%
error in one fine unit moves its own step by 1% of 0.172%, that is 0.002% of VREF.

Schematic `xschem/vref_trim.sch`, netlisted by `make build/netlist/vref_trim.spice`. Ports, in order:
`VDD VSS B E2 SENSE T0 T1 T2 T3 T4 T5 PG`. Bench `benches/blocks/trim_taps.sp` (plain ngspice, one thread).
Every figure here comes from the schematic (xschem netlist, kit models) through that bench; the corner is
the kit header the bench includes (section 5).

## 2. Sizes and why (the schematic carries the same reasons beside each device)

| device | size | reason |
|---|---|---|
| all resistors | res_high_po_1p41, L = 18, body VSS | the one unit of the project: ratios are TC-free and the 345.8/(w+0.16) Ohm head is the same share in every segment |
| MA1/MB1 (64), MA2/MB2 (32) | nfet_01v8_lvt W = 1, L = 0.15 | most of the tree's devices: W = 1 gives 6.7 kOhm each at ss, -40 C, 1.62 V with the tap at 0.8 V and the body at the source, with little junction |
| MA3/MB3 (16), MA4/MB4 (8) | W = 2, L = 0.15 | 2.7 kOhm each; few devices, so more width costs little junction |
| MA5/MB5 (4), MA6/MB6 (2) | W = 4, L = 0.15 | 1.1 kOhm each, on the shared path into SENSE |
| tree bodies | isolated p-well on tp[32], deep n-well on VDD | junctions biased within about +-4 mV: no leakage into the taps at 125 C, no body effect |
| MIP[5:0] | pfet_01v8 W = 0.84, L = 0.5 | complement inverters, static; twice the n width for a mid-rail trip |
| MIN[5:0] | nfet_01v8 W = 0.42, L = 0.5 | minimum width; L = 0.5 cuts off-state leakage at ff, 125 C; the load is at most 32 switch gates |
| MW | pfet_01v8 W = 1, L = 10, gate PG | the deep n-well's bias current, 0.44..0.61 uA over the corners: a small current without a degeneration string |
| MDW1, MDW2 | nfet_01v8_lvt W = 8, L = 2, diodes in series | DNW 0.99..1.07 V at -40 C, 0.71 V at 125 C; the low current density keeps MW saturated at 1.62 V, -40 C (W = 1, L = 4 put DNW at 1.27..1.36 V, and MW left saturation) |
| PWELL block | DPW: D, 500 um2, 90 um; DNS: D, 625 um2, 100 um | estimates of the p-well to deep n-well and deep n-well to substrate junctions until the cell is drawn |

L = 0.15 is the lvt minimum. At slow_cold, VDD - 0.8 V is all the gate drive a switch gets. The tree's
total series resistance is about 21 kOhm at slow_cold, against 143 kOhm of tap resistance at the worst
code. Widening it further buys less than 3% of pole frequency, and the junction grows in proportion
(section 4).

## 3. Measured tap table (tt, 27 C, VDD 1.8 V, schematic)

Run: `ngspice -b benches/blocks/trim_taps.sp` (kit header `build/kit/tt.spice`), from the netlisted cell.
The bench measures a(c) = (V(SENSE) - V(E2))/(V(B) - V(E2)) with E2 = 0.62 V and B = 0.69 V. VREF is
the trim law (core sizing run at tt, 27 C, ideal amplifier, Rd = 226 units), fitted as a quartic
in a - 0.88 with a largest residual of 5 uV. The step at code c is VREF(c) - VREF(c-1) as a share of
VREF(32). The law error is VREF(c)/VREF(32) - 1 - (c - 32) x 0.172%.

| code | a(c) | VREF/VREF(32) - 1 | step | law error | code | a(c) | VREF/VREF(32) - 1 | step | law error |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0.92153 | -5.487% |  | +0.016% | 32 | 0.87909 | +0.000% | 0.1733% | +0.000% |
| 1 | 0.92017 | -5.319% | 0.1686% | +0.013% | 33 | 0.87784 | +0.169% | 0.1688% | -0.003% |
| 2 | 0.91881 | -5.150% | 0.1690% | +0.010% | 34 | 0.87660 | +0.338% | 0.1692% | -0.006% |
| 3 | 0.91744 | -4.980% | 0.1695% | +0.008% | 35 | 0.87535 | +0.507% | 0.1697% | -0.008% |
| 4 | 0.91608 | -4.810% | 0.1700% | +0.006% | 36 | 0.87411 | +0.678% | 0.1702% | -0.010% |
| 5 | 0.91472 | -4.640% | 0.1705% | +0.004% | 37 | 0.87286 | +0.849% | 0.1706% | -0.012% |
| 6 | 0.91336 | -4.469% | 0.1710% | +0.003% | 38 | 0.87161 | +1.020% | 0.1711% | -0.012% |
| 7 | 0.91199 | -4.297% | 0.1715% | +0.003% | 39 | 0.87037 | +1.191% | 0.1716% | -0.013% |
| 8 | 0.91063 | -4.125% | 0.1720% | +0.002% | 40 | 0.86912 | +1.363% | 0.1721% | -0.013% |
| 9 | 0.90927 | -3.953% | 0.1725% | +0.003% | 41 | 0.86788 | +1.536% | 0.1725% | -0.012% |
| 10 | 0.90791 | -3.780% | 0.1730% | +0.004% | 42 | 0.86663 | +1.709% | 0.1730% | -0.011% |
| 11 | 0.90655 | -3.607% | 0.1735% | +0.005% | 43 | 0.86539 | +1.883% | 0.1735% | -0.010% |
| 12 | 0.90520 | -3.435% | 0.1713% | +0.005% | 44 | 0.86414 | +2.056% | 0.1740% | -0.008% |
| 13 | 0.90386 | -3.264% | 0.1718% | +0.004% | 45 | 0.86289 | +2.231% | 0.1745% | -0.005% |
| 14 | 0.90252 | -3.091% | 0.1723% | +0.005% | 46 | 0.86165 | +2.406% | 0.1750% | -0.002% |
| 15 | 0.90118 | -2.919% | 0.1728% | +0.005% | 47 | 0.86040 | +2.582% | 0.1755% | +0.001% |
| 16 | 0.89984 | -2.745% | 0.1733% | +0.007% | 48 | 0.85921 | +2.749% | 0.1679% | -0.003% |
| 17 | 0.89850 | -2.571% | 0.1738% | +0.008% | 49 | 0.85803 | +2.917% | 0.1684% | -0.007% |
| 18 | 0.89716 | -2.397% | 0.1743% | +0.011% | 50 | 0.85684 | +3.086% | 0.1688% | -0.010% |
| 19 | 0.89581 | -2.223% | 0.1748% | +0.013% | 51 | 0.85565 | +3.256% | 0.1693% | -0.012% |
| 20 | 0.89447 | -2.047% | 0.1753% | +0.017% | 52 | 0.85446 | +3.426% | 0.1698% | -0.015% |
| 21 | 0.89319 | -1.879% | 0.1680% | +0.013% | 53 | 0.85327 | +3.595% | 0.1702% | -0.016% |
| 22 | 0.89191 | -1.711% | 0.1685% | +0.009% | 54 | 0.85208 | +3.766% | 0.1707% | -0.018% |
| 23 | 0.89063 | -1.542% | 0.1689% | +0.006% | 55 | 0.85089 | +3.938% | 0.1711% | -0.019% |
| 24 | 0.88934 | -1.372% | 0.1694% | +0.004% | 56 | 0.84970 | +4.109% | 0.1716% | -0.019% |
| 25 | 0.88806 | -1.203% | 0.1699% | +0.001% | 57 | 0.84851 | +4.281% | 0.1721% | -0.019% |
| 26 | 0.88678 | -1.032% | 0.1704% | -0.000% | 58 | 0.84732 | +4.453% | 0.1725% | -0.018% |
| 27 | 0.88550 | -0.861% | 0.1708% | -0.001% | 59 | 0.84614 | +4.627% | 0.1730% | -0.017% |
| 28 | 0.88422 | -0.690% | 0.1713% | -0.002% | 60 | 0.84495 | +4.800% | 0.1735% | -0.016% |
| 29 | 0.88293 | -0.518% | 0.1718% | -0.002% | 61 | 0.84376 | +4.975% | 0.1740% | -0.014% |
| 30 | 0.88165 | -0.346% | 0.1723% | -0.002% | 62 | 0.84257 | +5.148% | 0.1744% | -0.012% |
| 31 | 0.88037 | -0.173% | 0.1728% | -0.001% | 63 | 0.84138 | +5.323% | 0.1749% | -0.009% |

| figure | required | schematic, tt, 27 C |
|---|---|---|
| largest step | 0.150 .. 0.190% | 0.1755% (code 47) |
| smallest step | 0.150 .. 0.190% | 0.1679% (code 48) |
| span up, code 63 against 32 | >= +5.2% | +5.323% |
| span down, code 0 against 32 | >= 5.3% | -5.488% |
| a(32) | about 0.880 | 0.87909 |
| law error, every code | | within +-0.02% |

a(c) is a ratio of identical units. It came out the same to within 1e-6 in the tt, slow_cold and fast_hot runs, and at
-40 and 27 C. How the law itself (VREF against a) moves with corner belongs to the core and to the
`trim` bench of the whole reference.

## 4. SENSE pole and leakage

| figure | required | result | run |
|---|---|---|---|
| SENSE pole, worst code | >= 500 kHz at slow_cold | **257.1 kHz** (code 57); 264 kHz without the well estimates | slow_cold, -40 C, 1.62 V, schematic |
| resistance seen by SENSE, worst code | | 179 kOhm (code 57): 143 kOhm tap + about 21 kOhm tree + the rest spread in the divider | slow_cold, -40 C, schematic |
| SENSE error from leakage, worst code | < 0.1 of the tap pitch (95 uV): < 9.5 uV | tree alone 3.9 uV (0.04 pitch); **with the well estimates 39.4 uV (0.41 pitch)** | fast_hot, 125 C, 1.98 V, schematic |
| same, at the other corners (125 C) | | 45.9 uV (tt), 51.7 uV (slow_cold) with the well estimates; 4.5 and 5.1 uV without | tt, slow_cold at 125 C |
| VDD to SENSE at 1 kHz, code 32 | | -83.4 dB (tt), -82.5 (slow_cold), -84.6 (fast_hot), PG held 1.44 V under VDD | 27 C, 1.8 V |

- **Pole.** The SENSE node sees the divider's own tap resistance, a(1 - a) Rd (at most 143 kOhm at
  slow_cold, with res high), plus the tree. That resistance drives MN2's gate, about 3.4 pF in its
  operating point by the measured pole and resistance (1 uA tail, weak inversion, the tail following half the signal). Even with an ideal
  tree, the pole would sit near 320 kHz, so 500 kHz is out of reach in this cell with Rd of about
  1 MOhm. See `doc/notes/trim-sense-pole.md`: open.
- **Leakage.** Channel leakage of the off switches is nil, because an off gate sits 0.4 to 0.8 V below
  its source. The leakage is junction leakage, and with grounded bodies the tree's 252 diffusions drew
  about 4 nA from the taps at 125 C: 399 uV, 4.2 pitches. The isolated p-well on tp[32] cuts the tree's
  own share to 3.9 uV. What is left is the estimated p-well to deep n-well junction, which injects about
  0.35 nA into tp[32] at 125 C whatever biases the deep n-well. See
  `doc/notes/trim-tree-junction-leakage.md`: open, and its size depends on the drawn well.
- **VDD coupling.** With the deep n-well on DNW, what couples VDD into the taps is the switch gates
  driven from VDD (the inverters' outputs, and the pins themselves where a high pin carries the supply's
  ripple). At the amplifier's offset gain of about 15, -83 dB at SENSE is about -60 dB at VREF at 1 kHz.
  It is a term in the psrr budget.

## 5. Bench runs

All three from the repository root with the netlist from `make build/netlist/vref_trim.spice` and
`make kit`; each prints the 64-row table and `trim_taps: name = value` lines. About one minute each, on
one thread.

| corner | command | figures taken from it |
|---|---|---|
| tt | `ngspice -b benches/blocks/trim_taps.sp` | a(c) table, steps, spans |
| slow_cold | `sed 's#build/kit/tt.spice#build/kit/slow_cold.spice#' benches/blocks/trim_taps.sp \| ngspice -b` | SENSE pole and resistance |
| fast_hot | `sed 's#build/kit/tt.spice#build/kit/fast_hot.spice#' benches/blocks/trim_taps.sp \| ngspice -b` | leakage error |

The corner switch is the include line. ngspice's `.if` around `.include` breaks the kit's subckt
parameters (`doc/notes/trim-netlist-and-bench-traps.md`). Within a run, the bench sets temperature and
supply for each analysis (27 C and 1.8 V; -40 C and 1.62 V; 125 C and 1.98 V), so each corner's run
prints every figure. The table above names the run each figure comes from.

## 6. Open items

1. SENSE pole 257 kHz against 500 kHz at slow_cold: set by Rd and MN2, not by this cell (note).
2. Leakage with the estimated p-well junction at 0.41 to 0.54 of a pitch (note). Its size depends on the
   drawn p-well area. Each 100 um2 of well adds about 7 uV at 125 C.
3. The deep n-well must be drawn (layout of this cell is not in the plan), and LVS must see the tree's
   body net as tp[32] and the deep n-well's as DNW.
4. Mismatch: the step table is from the nominal schematic. Unit mismatch acts per segment (section 1),
   and the trim's spread over corners and mismatch is the `trim` bench's to show on the whole reference.
