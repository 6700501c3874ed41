# Amplifier: the bias path through the bank flattened the loop gain

**What failed.** With a weak-inversion second stage and CC for a 50 kHz UGB, the gain margin stayed at 9 to
12 dB whatever CC and RZ were: above about 150 kHz the loop gain lay flat near -10 dB instead of falling.

**Cause.** IB comes from the bank's M5, whose gate is PG, and MN5 mirrors IB 3.5:1. So PG up, M5's current
down, IB down, MN5 down, PG further up: a positive path around PG of about 4 gm(M5) times the impedance at PG.
Above the dominant pole that impedance is about 1/gm5, so the path's gain is flat at about
gm(M5) n VT / IB, 0.15..0.3, and it sets the floor. Replacing MN5 by an ideal current source in a test run
gave PM 80 deg and GM 22 dB.

**Fix.** RF, 70 units (0.31 MOhm), between IB and MN5's gates: with MN5's 3.9 pF a low-pass near 130 kHz on the
path, no DC current and so no offset. GM 17.4..18.8 dB at the seven points (`benches/blocks/amp_loop.sp`).
The same path acts in large signal: when the core's current falls, MN5 follows it and PG runs away upward
(`amp-overshoot-false-region.md`).
