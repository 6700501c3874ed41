# Trim tree: junction leakage at 125 C pulled the taps (bodies on VSS)

What failed: in the first cut of vref_trim, the tree's nfet_01v8_lvt bodies were on VSS, as in any
substrate device. `benches/blocks/trim_taps.sp` then put SENSE 399 uV away from the ideal tap voltage at
fast_hot (125 C, 1.98 V), 4.2 times the 95 uV tap pitch there. The target is a tenth of a pitch. With
bodies on VSS and all switches at minimum width (W = 0.42, an exploration run), it was still 178 uV, and the SENSE pole at
slow_cold fell to 56 kHz. At the amplifier's offset gain of about 15, 400 uV at SENSE is about 0.6% of
VREF at 125 C, about 35 ppm/C of box TC by itself.

Cause: this is not the off switches' channel. An off gate sits at 0 V with source and drain at
0.45 to 0.8 V, 0.45 V or more below the source, so subthreshold current is nil. It is the n+/p-well
junction of every source and drain: about 14 pA for a W = 1 diffusion at 125 C (kit jss and jsws, xtis
= 2), and the tree has 252 of them. Every tree node hangs on some tap through on switches, so all of
this current, about 4 nA, is drawn out of the tap region. It moves every tap by about
I x a(1 - a) Rd, about 100 kOhm. The shift is nearly the same for every code, so it acts as an amplifier
offset that grows exponentially with temperature. The trim at 27 C cannot remove it.

Fix: the tree sits in one isolated p-well (its deep n-well on the cell's quiet bias DNW, which was VDD
here, `doc/notes/psrr-crossing-trim-well.md`), and the p-well is tied to the
middle tap tp[32]. The tap region spans only about 7 mV at 125 C, so every junction of the tree is
biased within about +-4 mV. Junction currents are then a tenth of their saturation value or less, and
they flow both ways and cancel to first order. The tree's own error fell to 3.9 uV (0.04 pitch) at
fast_hot. As a side gain, the switches lose their body effect: a W = 1 switch at ss, -40 C, 1.62 V and
0.8 V goes from 29 to 6.7 kOhm, and the SENSE pole at slow_cold rose from 201 to 264 kHz with the same
sizes.

Still open: the p-well's own junction to the deep n-well leaks into tp[32]. The cell carries an
estimate of it (500 um2, 90 um, the kit's pw2dn parameters): about 0.35 nA at 125 C, which gives 39.5 uV
(0.42 pitch) at fast_hot and 52 uV at slow_cold's 125 C point. That is ten times better than bodies on VSS,
but four times the target. With the deep n-well on VDD the same junction coupled VDD into the taps (VDD
to SENSE -75 dB at 1 kHz against -83 dB without it); on DNW it does not. Other choices were tried (W = 0.42, exploration runs) and are worse:
- p-well on E2: the junctions sit 60 to 75 mV reverse-biased, -141 uV.
- p-well on B: they sit 6 to 13 mV forward-biased, +45 uV, and the pw2dn current goes into B, where it
  acts as a mirror error.
- deep n-well on B: its junction to the substrate (about 9 nA at 125 C for 1400 um2) is drawn from B.

Still to do: keep the drawn p-well small (about 7 uV per 100 um2 at 125 C). If the residual must reach
a tenth of a pitch, the lever is outside this cell: a lower Rd, or a leakage-free reading of SENSE.

**Bodies on VSS, measured in the whole circuit.** The review of the first landing asked for the switch
bodies on VSS, reading the tree as free of junction current. Three copies of the project, differing only
in vref_trim, were run with `signoff sim signoff/goolev.toml tc --corner fast_hot` (schematic; trimmed
box TC at 1.98 / 1.62 V):

| tree bodies | TC at fast_hot (ppm/C) | code |
|---|---|---|
| isolated p-well on tp[32], p-well junction estimate (the design) | 14.4 / 15.6 | 36 / 36 |
| the same with no p-well junction at all | 15.0 / 16.3 | 36 / 36 |
| bodies on VSS, no p-well | 73.0 / 79.2 | 35 / 36 |

The trim rows at fast_hot (trim bench, 27 C) do not move: up 5.33 / 5.33%, down 5.49 / 5.50%, step
0.1756 / 0.1756%. Bodies on VSS stay refused: the source and drain junctions of the 252 switches are the
leak, not the p-well. The p-well junction that remains moves the fast_hot TC by under 1 ppm/C (here in the
helpful direction), so the 0.42-pitch shift at SENSE is kept, with the drawn p-well held to 500 um2 or less.
