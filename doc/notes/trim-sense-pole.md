# Trim: SENSE pole below 500 kHz at slow_cold

What failed: the design target puts the SENSE pole at 500 kHz or more at slow_cold (ss, 1.62 V, -40 C).
`benches/blocks/trim_taps.sp` on the schematic gives 258.6 kHz at the worst code, code 57, and 433 kHz
at the best, code 0. At tt and -40 C the worst is 307 kHz, and at fast_hot 369 kHz.

Cause: the divider itself. With E2 and B held, a tap has a source resistance of a(1 - a) Rd. For
a = 0.84..0.92 and Rd = 229.4 units, that is 81 to 143 kOhm at slow_cold (unit 4859 Ohm with res
high at -40 C). The tree adds about 21 kOhm (two switches each at 6.7, 2.7 and 1.1 kOhm), 179 kOhm in all
as measured. The load is MN2's gate (nfet_01v8_lvt W = 50, L = 20, 1000 um2, fixed by the offset
budget). In its operating point, 1 uA tail in weak inversion with the tail following half the signal,
it is about 3.4 pF. With an ideal tree the pole would be about 320 kHz. Switch width stopped paying at
W = 2 (266 kHz with every level at W = 2; 264 kHz with the chosen 1/1/2/2/4/4). With the bodies on VSS
the pole was 201 kHz (`doc/notes/trim-tree-junction-leakage.md`).

Fix: none inside this cell. For a given two-terminal resistance and tap fraction, the series string
already has the lowest tap resistance, a(1 - a) Rd. 500 kHz needs about 92 kOhm in all:
- Rd of about 0.5 MOhm. That is 113 units, outside the +-10% the trim design allowed itself, and it changes R1' and
  the law.
- Or MN2's gate at about 1.7 pF. That is about 500 um2, which costs offset (sigma grows by about 1.4).
- Or the loop accepts the pole at 5 x UGB with UGB at 50 kHz or less (259 kHz / 5 = 52 kHz).

Status: open. It belongs to the architecture (Rd, MN2, UGB), and is reported to the project.
