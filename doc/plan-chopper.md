# Goolev architecture: the chopped error amplifier (changes against section 6.1 of the plan)

Section 6.1 of the plan chops the error amplifier, pair and load together, so that their offset leaves the
trimmed TC. This file lists how the design does it, against the plan's headings, for review before it is
built. Figures marked "prototype" come from scratch decks of the whole reference (the six cells' schematics
with the chopper added, kit models, the benches' source impedances and 10 pF load), not kept.

**Status.** This is the plan as reviewed (cases C1..C11 in `doc/design_review.rst`). After the review the pair
became W=10 L=2 (C5) and the load W=64 L=4 (W=32 L=2 did not start at tt). The variant was built and measured;
its residual offset (0.9..3.6 mV at VREF) keeps it out of the product: `doc/design/chopper.md`.

## 1. What the prototype showed

- **The landed pair cannot be chopped at SENSE.** SENSE is the trim divider's tap behind the switch tree:
  0.14 MOhm at code 32 at slow_cold (0.10..0.17 MOhm over codes 0..63; tap 0.12 MOhm, tree 0.02 MOhm).
  With the landed pair (W=50 L=20, about 3.4 pF at the gate) chopped at 2 MHz the gate that is handed to
  SENSE each half period still carries A's voltage, and settles with about 0.3 us against a 0.25 us half
  period: for most of each half period the pair sees the error with the wrong sign. The loop ran to
  VREF = 1.50 V with PG at 0.04 V (tt, prototype). A pair of 100 um2 at slow_cold still stretched the
  start-up to 67 us at 2 MHz and did not settle at 4 MHz; 200 um2 did not settle at 2 MHz.
- **The output chopper must not leave a node floating.** Swapping the pair's and the load's drains between
  D1 and D2 with non-overlapping phases leaves the load drains open in the dead time; they charge to VDD and
  dump into the high-impedance output node each half period: VREF ran to 1.50 V (tt, prototype).
- **Followers do not rescue the big pair here.** A follower that carries the big pair's gate must itself be
  large for the static offset (CHOP stopped), and its gate then sees R_SENSE x Cgs with only partial
  bootstrapping (a second-order response near 1 MHz); and a PMOS follower lifts the pair's gate to VA + 0.6 V,
  where the pair has no drain room at slow_cold 1.62 V (D1 = 0.50 V there). An NMOS follower drops it to
  about 0.35 V, under the pair's tail.

So the plan's second option is taken: **a gate small enough that SENSE's time constant stays under a tenth
of the half period** at 4 MHz (0.14 MOhm x 0.1 pF = 14 ns against 125 ns).

## 2. Cells, ports and sizes

| cell | change | ports |
|---|---|---|
| vref_core | input pair MN1, MN2 nfet_01v8_lvt W=5 L=4 (20 um2 each; gate about 0.07 pF) in place of W=50 L=20; gates G1, G2 inside the cell. Input chopper beside the pair: four transmission gates, each nfet_01v8_lvt W=2 L=0.15 (body VSS) with pfet_01v8_lvt W=4 L=0.35 (body VDD): A to G1 and SENSE to G2 in phase 1, A to G2 and SENSE to G1 in phase 2. On-resistance 6.3 kOhm at 0.8 V, slow_cold 1.62 V (a tenth of the tap's 0.14 MOhm would be 14 kOhm). Drains fixed: MN1 on D1, MN2 on D2 | VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB **P1 P1B P2 P2B** |
| vref_amp | load MP3 (drain D1), MP4 (drain D2) pfet_01v8 W=32 L=2 nf=2 (W/L 16 as before, 64 um2 instead of 2500: its offset is chopped, and its drain capacitance sets a residual, section 4); their gates on a line DG. Output chopper, four nfet_01v8_lvt W=1 L=0.15: DG to D1 and DO to D2 in phase 1, DG to D2 and DO to D1 in phase 2. DO is the first stage's output: MP5's gate, CC, and the clamp MNC (DG to DO) | VDD VSS D1 D2 TAIL IB PG **DG DO P1 P2** |
| vref_chop (new) | CHOP behind an input inverter; two non-overlapping phases from a cross-coupled NOR pair with a delay in each feedback path (dead time a few ns), P1, P1B, P2, P2B driven by inverters; minimum-size logic, nothing else | VDD VSS CHOP P1 P1B P2 P2B |
| vref_startup | unchanged inside; its D1, D2 ports now connect to DG, DO (the load's gate line and the first stage's output) | unchanged |
| goolev_vref (top) | the new cell and nets; wire-load estimates for P1..P2B (100 um each) | VDD VSS VREF TRIM0..TRIM5 **CHOP** |

Why the output chopper is built this way: in phase 1 MN1 (gate A) feeds the diode side (DG = D1) and MN2
(gate SENSE) the output (DO = D2); in phase 2 the input chopper gives MN2 the gate A, and the diode moves to
D2 and the output to D1. The signal keeps its sign; the pair's and the load's offsets change sign with the
phase. The drains never float: in the dead time only DG and DO are open, and both hold on their
capacitance (DO on CC). Prototype, tt, with 1 mV in series with MN2's gate: static phase 1 VREF 0.9740 V,
phase 2 1.0149 V, chopped 0.98921 V against 0.98922 V with no offset (20 uV of VREF a mV, against 20 mV a
mV unchopped).

CHOP held static leaves the amplifier in phase 1 (CHOP low) or phase 2 (CHOP high): a working, unchopped
reference in either phase (prototype: both start and settle).

## 3. Budgets

| item | plan 6.1 | this design |
|---|---|---|
| clock | 2..4 MHz, CMOS 0/VDD | unchanged; the benches drive CHOP through 1 kOhm with 2 ns edges |
| clock current | at most 1 uA at 2 MHz | estimate 0.4..0.7 uA at 1.8 V (about 0.2 pF switched: switch gates, four 100 um lines, the generator) |
| ripple at VREF | at most 0.3 mV pp at 2 MHz, worst seed | 0.095 mV pp a mV of chopped offset at 2 MHz, tt (prototype); the small pair's offset sigma is about 1.7 mV (Avt of nfet_01v8_lvt 5.4 mV um, measured), so the worst of 50 seeds (about 2.5 sigma, with the load) may reach 0.4..0.5 mV pp: at risk |
| CHOP stopped | VREF within 2% of the chopped value on every seed | **not met by this design**: the static offset of the 20 um2 pair and the 64 um2 load is about 1.9 mV sigma, 18 x that is 3.4% of VREF sigma. Capacitance and static offset trade as C x sigma^2 = constant for the first device behind the chopper, and SENSE's 0.14 MOhm fixes C; the row is written and listed in signoff/pending with this analysis |
| chopped mean against the two-phase mean | within 0.05 mV (issue budget) | prototype residual 1.4 mV at 2 MHz and 3.9 mV at 4 MHz (slow_cold), growing with f: each half period the drain that becomes the output (at the diode's level) takes C_D (V_DO - V_DG) from DO. With C_D about 20 fF, gm1 about 15 uS and 2..4 mV between DO and DG at balance it is 50..150 uV at the input. Kept small by the small load; a residual constant in temperature moves VREF27, not the trimmed TC. The row is written; what it gives decides its place |
| start-up | 50 us | prototype, pair 20 um2, load 64 um2: slow_cold 1.62 V 35.4 us static, 39.2 us at 2 MHz, 44.9 us at 4 MHz |
| loop | PM 45 deg, GM 10 dB (static, .ac) | the static phases keep the .ac rows; with the clock, a step's settling at 2 and 4 MHz against the static loop's |
| supply current | 40 uA at tt | unchanged but for the clock current |

## 4. Benches

- DC benches (tc, mc, spread, trim, model) read each setting in both static phases, CHOP low then high in
  one transient (the second phase from the settled first), and take the mean; the trim search picks its
  code on that mean. Each says so in a line.
- New rows in `signoff/goolev.toml` (project rows): ripple (2 MHz, 10 pF, the mismatch seeds at slow_cold;
  nominal at the other corners), agreement of the chopped transient's mean with the two-phase mean (tt,
  slow_cold, three seeds), VREF with CHOP stopped (every seed), start-up with the clock running at 2 and
  4 MHz, a step's settling with the clock against the static loop's, PSRR at 1 kHz from a transient with
  the clock (tt, slow_cold), clock current at 2 MHz.
- Planted fault: the output chopper's phases exchanged (DG and DO swapped between phases), so that the
  first stage's sign flips every half period; aimed at a short bench.
- The locked loop and psrr rows stay .ac runs, in the worse of the two static phases.
