# vref_core, vref_comp, vref_out: the core, the compensation junction and the output

Every resistor is the one unit `res_high_po_1p41`, L = 18 um (4423 Ohm at tt, 27 C; head 5% of it), in
series strings, so each ratio is a ratio of unit counts and carries no TC.

Schematics `xschem/vref_core.sch`, `xschem/vref_comp.sch`, `xschem/vref_out.sch`; each device carries the
reason for its size beside it. Figures are from the schematic, through the decks named beside them.

## Ratios

| resistor | units | at tt | set by |
|---|---|---|---|
| R2a, R2b | 126 each | 557 kOhm | VA/R2 about 1.2 uA, the CTAT half of the 2 uA leg |
| R3a, R3b (vref_comp) | 18 each | 80 kOhm | the flat part of the TC floor, `make core-sizing` (doc/design/pnp-choice.md) |
| R1 | 20 | 88.5 kOhm | with the trim divider Rd (229.4 units) across it, the zero-TC point at tap a = 0.88, near code 32 |
| R4 (vref_out) | 29 | 128 kOhm | VREF = 4 R4 I (M4 = 8u): 1.000 V near code 32; half of the sizing run's 58 units with twice its M4, for a shorter output tau (review L1) |
| source degeneration | 45 a bank unit | 199 kOhm | 0.2 V: gm Rs about 5.6 divides the bank's VT mismatch by 6.6 |

## Devices

- Q1, Q2 (8), Q3: pnp_05v5_W3p40L3p40, separate instances (each draws its own mismatch); the choice and the
  fitted XTI are in doc/design/pnp-choice.md.
- PMOS bank: unit pfet_01v8 W = 40, L = 10 um (nf = 1), about 1 uA; M1 2u (A), M2 2u (B), M3 2u (E3, so Q3
  runs on a copy of I, review R13), M4 8u (VREF), M5 1u (the amplifier's IB). In weak to moderate
  inversion at slow_cold.
- Input pair MN1 (gate A), MN2 (gate SENSE): nfet_01v8_lvt W = 50, L = 20 um (nf = 4, as drawn), 1000 um2
  each: 0.17 mV VT sigma a device. A wider pair cuts the trimmed-TC spread but couples the supply's ripple
  into SENSE through its gate-drain overlap, and PSRR falls under its row (W = 480, L = 5: 37.0 dB at
  slow_cold 1.62 V); the trade is in doc/design/mismatch-split.md, section 5.
- C1 (vref_out): cap_mim_m3_1 38 x 38 um, about 2.9 pF; with the 10 pF load, tau = R4 (C1 + 10 pF), about
  1.7 us at tt (output pole 96 kHz, doc/design/noise.md).
- Wire-load estimates (ideal C): 10 fF on E3 in vref_comp, 20 fF on OUT in vref_out, 10..20 fF on the nets
  between the cells in the top cell. vref_core has none: it is drawn (doc/design/vref_core_layout.md), and the sign-off
  simulates its extracted netlist, wiring capacitance included.

## The sizing path

1. `make veb`: VEB(T) of the candidates, the pnp choice, XTI = 5.64 fitted at constant current.
2. `make core-sizing`: with an ideal amplifier and ideal current copies, R3 and R1 swept at R2 = 557 kOhm;
   the least box TC over R1 is 7.1 ppm/C at R3 = 80 kOhm in 0.5 kOhm steps of R1, with VREF = 0.992 V
   there at R4 = 256 kOhm. It also prints IQ3(T), about 1.74 uA from -40 to 125 C with the leg current
   falling from 2.11 to 1.93 uA (the resistors' TC): Q3's emitter resistance stays small against R3.
3. The trim law (VREF against tap fraction a at tt, 27 C, from the same circuit) went to the trim cell's
   design (doc/design/vref_trim.md).
4. The transistor reference at tt (bench tc in `make test`): the search picks code 35 (VREF 0.99964 V), trimmed
   TC 9.67 ppm/C; `make tc-codes` gives 12.9 ppm/C at code 32 and 8.7 at code 34, the least of the codes it
   sweeps, where VREF is 0.998 V: the zero-TC VREF sits about two codes from 1.000 V.
