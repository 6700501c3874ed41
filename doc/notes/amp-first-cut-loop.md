# Amplifier: the first cut's loop had no phase margin

**What failed.** The first cut of vref_amp (CC about 1 pF, RZ 44 kOhm, MP5 pfet_01v8 W=32 L=8, MN5 4 uA) in
the whole reference at tt, 1.8 V, 27 C: loop gain broken at PG by double injection, UGB 314 kHz, phase
margin -68 deg, gain margin -7.5 dB. The 10 us ramp ended in a relaxation between 0.6 and 1.15 V.

**Cause.** Two things. (1) CC was about 5 times too small: with the pair's gm (11 uS at 0.5 uA a side) and
the core's feedback factor at SENSE (v(SENSE)/v(PG) = 0.32), the UGB lands near 300 kHz, where the
core's own SENSE pole (about 220 kHz with the trim stand-in) and the second stage's pole already add more
than 90 deg. (2) The strong-inversion MP5 had only 20..40 uS of gm against the bank's gates on PG, so its
pole was near the UGB even after CC was raised (`amp-density-locks-gm5.md`).

**Fix.** CC 5.5 pF (4 x 26 x 26 um) for a UGB of 58..63 kHz at all seven points, a weak-inversion MP5
(55..68 uS), RZ placing the zero on the SENSE pole, and the bias filter RF (`amp-bias-positive-path.md`):
PM 64.9..69.5 deg, GM 17.4..18.8 dB (`benches/blocks/amp_loop.sp`, `doc/design/vref_amp.md`).
A run with an idealised amplifier (gm5 1 mS, instant mirror, CC 5.8 pF) in the same core showed the limit
that the core sets: phase -180 deg at 273..314 kHz, so a gain margin of 15 dB allows a UGB of about
50 kHz at most without a zero; the RZ zero moves that point above 500 kHz.
