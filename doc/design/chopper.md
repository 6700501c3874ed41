# The chopped error amplifier: the variant built and measured, and why the product does not chop yet

Section 6.1 of the plan chops the error amplifier, pair and load together, so that their offset leaves the
trimmed TC (review M1: no static input stage can bring mc_tc_yield from 0.78 to 0.9). The changed plan is
`doc/plan-chopper.md`; one fresh reviewer read it with the specification, section 6.1 and the amplifier's and
core's netlists, and its cases C1..C11 are in `doc/design_review.rst`. This file records the variant that was
then built at transistor level, what it gave, and the decision.

**The product is unchanged by this work**: its top cell has no CHOP pin, and every sign-off figure in the README
is of the unchopped amplifier. The variant is kept so that its runs can be repeated: `make chop-proto` writes its
netlists from the product's own (`scripts/chop_variant.py`, with the phase generator `xschem/vref_chop.sch`)
and runs `benches/blocks/chop_proto.sp` at tt, slow_cold and fast_hot, nominal part, plain ngspice, schematic
(no drawn chopper).

## 1. The variant

- **Input stage.** SENSE is the trim divider's tap behind its switch tree: 0.14 MOhm at code 32, slow_cold
  (0.10..0.17 MOhm over codes 0..63: an .ac current into SENSE of vref_trim alone, B and E2 held by sources, a
  scratch deck not kept). The
  landed pair (W=50 L=20, about 3.4 pF) cannot be chopped there: the gate handed to SENSE each half period
  still carries A's voltage and settles in about 0.3 us against a 0.25 us half period, so for most of each
  half period the pair sees the error with the wrong sign; the loop ran to VREF = 1.50 V with PG at 0.04 V
  (doc/notes/chop-big-pair-sign.md). A pair of 100 um2 stretched the start-up to 67 us at 2 MHz, slow_cold,
  and did not settle at 4 MHz. The variant takes the plan's second option, a small gate: MN1, MN2
  nfet_01v8_lvt W=10 L=2 nf=2 (20 um2, W/L 5 for the tail's headroom at 125 C, review C5), gate about 0.1 pF.
- **Input chopper**, in the core beside the pair: four transmission gates (nfet_01v8_lvt W=2 L=0.15, pfet_01v8_lvt
  W=4 L=0.35), A to G1 and SENSE to G2 in phase 1, crossed in phase 2. 6.3..7.7 kOhm at 0.80..0.84 V, slow_cold
  1.62 V (review C9).
- **Output chopper**, in the amplifier: the drains stay fixed (MN1 and MP3 on D1, MN2 and MP4 on D2); the load's
  gate line DG and the output DO (MP5's gate, CC) move between D1 and D2 with the phase. A first try that swapped
  the drains themselves with non-overlapping phases left the load's drains open in the dead time; they charged
  to VDD and dumped into DO each half period: VREF 1.50 V (doc/notes/chop-drain-float.md).
- **Load** MP3, MP4 pfet_01v8 W=64 L=4 nf=2 (W/L 16 as before, 256 um2 instead of 2500; its offset is chopped).
  W=32 L=2 left the reference in its zero state at tt, static and at 2 MHz (doc/notes/chop-load-startup.md).
- **Phases**: `xschem/vref_chop.sch`, a cross-coupled NOR pair behind CHOP's buffer, L=0.5 in the NOR for a dead
  time of a few ns; phase 1 while CHOP is low, phase 2 while it is high, so CHOP held static leaves one phase.

## 2. What it gave (nominal part, schematic)

`make chop-proto` (the deck: CHOP low to 100 us, high to 140 us, a 2 MHz clock from 140 to 220 us; the chopped
mean over 180..220 us; residual = chopped mean - mean of the two static phases):

| input switches | corner | phase 1 = phase 2 (V) | chopped (V) | residual (mV at VREF) | ripple (mV pp) | clock current (uA) |
|---|---|---|---|---|---|---|
| transmission gates W 2/4 | tt | 0.995042 | 0.998276 | +3.235 | 0.0036 | 0.497 |
| transmission gates W 2/4 | slow_cold | 0.994566 | 0.993228 | -1.337 | 0.0056 | 0.342 |
| transmission gates W 2/4 | fast_hot | 0.993446 | 0.997051 | +3.605 | 0.0061 | 0.662 |
| nfet_01v8_lvt W=0.5 alone | tt | 0.995054 | 0.994183 | -0.871 | 0.0035 | 0.356 |
| nfet_01v8_lvt W=0.5 alone | slow_cold | 0.994577 | 0.991324 | -3.253 | 0.0056 | 0.256 |
| nfet_01v8_lvt W=0.5 alone | fast_hot | 0.99337 | 0.995805 | +2.435 | 0.0042 | 0.567 |

Other runs of the same deck (scratch copies of the variant's cells, not kept): the input switches ideal (2 kOhm,
no charge) leave 0.62 / 2.59 / 3.22 mV (tt / slow_cold / fast_hot), so the output chopper's part alone is of the
same size as the input's; the input switches alone (output switches ideal, tt) 3.15 mV; both ideal 0.54 mV at tt.
nfet-only input switches: W=2 4.09, W=1 1.60, W=0.5 0.87 mV at tt. With the transmission gates the residual
moves from 3.76 to 3.26 to 4.26 mV at -40, 27 and 125 C on the tt kit; with W=0.5 nfets from 1.95 to 0.87 to
3.67 mV (magnitudes). A 0.14 MOhm resistor from A to the A-side switches (review C4) made it worse: 12.1 mV at
fast_hot with W=0.5. A first stage with four times the tail current (6 uA) and four times CC, to divide
the input-referred residual by the gm, did not start at any of the three corners (VREF 0.24..0.44 V at 100 us in
phase 1; the start-up's kick ends on a ratio of the amplifier's bias); not pursued.

What the variant does meet: start-up with CHOP static in either phase 33.3..42.8 us, and with the clock running
from the start 39.3 / 45.7 us (worse of 2 and 4 MHz) at slow_cold 1.62 / 1.98 V; loop in either static phase
PM 89.9 deg, GM 16.8 dB at slow_cold 1.62 V (the small gate moves the SENSE pole far out); PSRR in either phase
45.2 dB at tt (codes 0, 34..35, 63); amplifier saturation margin 136.8 mV at slow_cold; clock current 0.26..0.66 uA
at 2 MHz; offset suppression 15..20 uV of VREF a mV of offset in the pair (against 20 mV a mV unchopped). These
are `signoff sim --schematic` runs of the benches as rewritten for the two phases on the working branch, not
kept; their decks are not in the product.

## 3. Why it is not in the product

- **The residual.** 0.9..3.6 mV at VREF, that is 50..200 uV at the amplifier's input, of either sign over the
  corners, against the plan's 20 uV and the 0.05 mV of the agreement row. It is charge pumped at the clock's
  rate into two high-impedance nodes: SENSE (0.14 MOhm) by the input switches, and DO by the output switches and
  by the drains that change role each half period (C_D (V_DO - V_DG)). With the first stage's gm of 15..20 uS
  (weak inversion, 0.75 uA a side) a pumped current of 2 nA (1 fC a cycle at 2 MHz) is 0.1 mV at the input.
  Its size scales with the switches and the clock rate; smaller switches traded the sign and the corner.
- **The DC method fails with it.** The DC benches (tc, mc, spread, trim, model) would take the chopped value as
  the mean of the two static phases. That mean misses the clocked value by the residual, and the residual moves
  by 1..3 mV over -40..125 C on one kit: 6..17 ppm/C of trimmed TC that the two-phase method does not see
  (review C1, C2). A mc_tc_yield computed that way would not be the part's.
- **CHOP stopped.** The chopped first stage must have a small gate (SENSE's time constant); its static offset is
  then about 1.9 mV sigma with the load, 3.4% of VREF sigma with the clock stopped, against the plan's 2% on every
  seed (review C7). For the first device behind an input chopper, gate capacitance times offset variance is
  fixed by the process (C sigma^2 about Cox Avt^2), and SENSE's resistance fixes C.

So a chopper at this SENSE needs a lower source impedance at the input chopper (a trim whose tap the amplifier
sees through a low impedance, or the divider scaled down), or charge-balanced switches on both high-impedance
nodes with a first stage of more gm, before it can pay. The row mc_tc_yield stays open with this attempt
recorded (signoff/pending).

## 4. Mismatch yield of the variant by the two-phase method

The mc bench as rewritten for two phases (trim search and temperature sweep on the phases' mean) was run on the
variant (signoff sim, schematic, slow_cold, 50 seeds); its figure is given in `doc/design_review.rst` (row M1) as
the yield that chopping would give if the residual were zero, not as the part's.
