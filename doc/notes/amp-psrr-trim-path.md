# PSRR: the supply reaches VREF through the trim cell's deep n-well junction, not through this block

**What failed.** The goal of about 46 dB at 1 kHz at the worst point (slow_cold 1.62 V, 42.4 dB) was not
reached with vref_amp, the start-up or the output scale; none of the variants below moved it by more
than 0.5 dB with the trim cell as it is.

**How it was found.** A copy of the netlists in which every VDD connection of the leaf cells goes through
its own 0 V source, each given 1 V of AC alone at 1 kHz, the others none, closed loop (psrr deck, schematic,
work folder, RZ still 36 units; RZ 40 gives the same 42.36 dB). The contributions add to the total as phasors (mV of VREF per V of VDD, slow_cold 1.62 V):

| group | real | imaginary |
|---|---|---|
| PMOS bank M1..M5 (sources through RS, n-wells) | +4.72 | +51.63 |
| vref_amp first stage MP3, MP4 | +218.15 | -2.09 |
| vref_amp second stage MP5, MPL, MPD | -219.21 | -50.86 |
| vref_trim (DPW -3.36, MIP -2.05) | -0.13 | -5.41 |
| vref_startup | 0.00 | -0.03 |
| total (42.36 dB) | +3.53 | -6.76 |

The bank and the amplifier cancel each other to about 3.7 mV/V: PG follows VDD, and what is left is the
loop gain at 1 kHz (about 35 dB) acting on the bank's own sensitivity (M4 alone: about 3.4 V/V). The trim
cell's part enters at SENSE, the amplifier's input, so the loop gain does not reduce it: the estimated
p-well-to-deep-n-well junction DPW (500 um2, tied to tap 32 and VDD) and the complement inverters MIP,
whose outputs carry VDD onto the gates of the tree's switches. With DPW removed (a what-if copy, not a
design), psrr is 46.1..54.0 dB over the six points, 46.1 at slow_cold 1.62 V.

**Variants tried in vref_amp.** MP5 W=165 L=2 (offset re-centred to -0.03..+0.02 mV): +0.8 dB without DPW
(with DPW not run), 2 deg less phase margin, not adopted. MP5 W=170 L=2.5: +2.1 dB without DPW, +0.5 dB with
it, VREF +3 mV (offset not re-centred). CC of 3 units: -0.2 dB and PM down to 53.6 deg. 2 pF from PG to VDD
or to VSS: under 0.1 dB. MN5 W=64 L=8: -2.1 dB without DPW.

**Status.** DPW's deep n-well moved off VDD onto its own quiet bias inside vref_trim
(`doc/notes/psrr-crossing-trim-well.md`, where the split is run again). Switch bodies on VSS (review L4)
were refused for their junction leakage (`doc/notes/trim-tree-junction-leakage.md`).
