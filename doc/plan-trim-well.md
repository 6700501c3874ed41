# Goolev architecture: a change of plan for the trim cell's deep n-well

One change against `architecture.md`, listed under its headings; the failure that led to it is in
`doc/notes/psrr-crossing-trim-well.md`.

## 2. Blocks, cells and ports

| cell | change | ports |
|---|---|---|
| vref_trim | the tree's isolated p-well (on tp[32]) sits in a deep n-well biased by the cell's own quiet node DNW instead of VDD: MW, pfet_01v8 W=1 L=10 with its gate on PG, feeds two diode-connected nfet_01v8_lvt W=8 L=2 in series to VSS | VDD VSS B E2 SENSE T0 T1 T2 T3 T4 T5 **PG** (was without PG) |
| goolev_vref (top) | `Xtrim VDD VSS B E2 SENSE TRIM0 .. TRIM5 PGB vref_trim` (PGB: the bank's side of the gate line, with the bank and the start-up); a wire-load estimate of 10 fF on that branch of PG | unchanged |

**Why.** The p-well's junction to its deep n-well (estimated 500 um2, about 0.15 pF) was the largest single
path of the supply into VREF at 1 kHz that the loop cannot reject: it injects the supply's ripple into the
mid tap tp[32], so into SENSE, the amplifier's (+) input, where it acts as an input offset times the offset
gain of about 15. At ff with high R and C, 1.62 V, -40 C and code 63 (extracted core) it was 3.3 mV/V of
VREF in 10.2 mV/V, and PSRR was 39.8 dB against the 40 dB row.

**The node DNW.** MW copies the bank's gate voltage from VDD, as the bank does, so its current (0.44..0.61
uA) follows the bank's and carries little of the supply's ripple; the two diodes turn it into 0.99..1.07 V
at -40 C and 0.71 V at 125 C, 0.19 V or more above the p-well (tp[32] is within a few mV of A, 0.80 V at
-40 C), and their 1/gm holds the node at 1 kHz. The node supplies the deep n-well's own leakage to the
substrate (estimated about 3 nA at 125 C), which therefore stays off VREF and out of the core. In the zero
state PG is at VDD, MW is off and DNW falls with tp[32].

**Rejected: the deep n-well on VREF.** VREF is as quiet (PSRR the same within 0.1 dB) but supplies that
leakage itself: R4 times 3 nA lowers VREF by about 0.4 mV at 125 C, the trimmed TC at tt went from 9.71 to
12.02 ppm/C and mc_tc_yield from 0.78 to 0.72 (extracted core).

## 3. Budgets

| quantity | plan | now |
|---|---|---|
| supply current | about 22 uA typ | about 0.5 uA more for MW (0.44..0.61 uA over the corners) |
| PSRR at 1 kHz | >= 55 dB | 42.4 dB at ff with high R and C, 1.62 V, -40 C (was 39.8) and 43.5 dB at slow_cold 1.62 V (was 40.6), worst of the trimmed code and codes 0 and 63, trim pins carrying the ripple (signoff sim, extracted core); the high pins' own ripple through the switch gates, about 2.5 mV/V at code 63, is left |

## 4. Benches, corners and CI

- `crossings/goolev.toml`: a corner ff_high_rc_cold (ff, res and cap high, 1.62 V, -40 C) beside the other
  crossings; `make crossings` runs every crossing bench there, psrr at the trimmed code and codes 0 and 63.
- The model's block run of the trim cell drives PG with the amplifier block's PG.
