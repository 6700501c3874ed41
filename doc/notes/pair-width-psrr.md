# A wider input pair put PSRR under its row

What failed: the input pair MN1/MN2 went from W=50 L=20 to W=480 L=5 (2400 um2) to cut its share of the
trimmed-TC spread (yield 0.94 on the schematic, doc/design/mismatch-split.md). The whole reference then
gave 37.0 dB of PSRR at 1 kHz at slow_cold 1.62 V (benches/blocks/codes_psrr_loop.sp, schematic, code 32),
against the 40 dB row; the block deck benches/blocks/amp_psrr.sp gave 37.1 dB.

Cause: a capacitive path that grows with the pair's width: 43.0, 41.4, 40.5, 39.7 dB at W = 50, 80, 100,
120 (L = 20), 38.7 at W=240 L=10, 37.0 at W=480 L=5; the same pair gives 41.8 dB at 100 Hz, and CC or the
load move it by under 1 dB. D2 follows VDD, and MN2's gate-drain overlap couples it into SENSE, a 0.18 MOhm
tap, where it counts as an input offset.

Fix: the pair stays W=50 L=20 (nf=4, as drawn) and CC 4 units (`doc/notes/amp-cc-startup-hot.md`); the
load of the attempts (W=200 L=12.5) stays. PSRR with the extracted core: see the README. The yield row stays open until the input
stage is cascoded or SENSE is made low-impedance.
