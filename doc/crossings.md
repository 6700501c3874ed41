# Goolev at the crossings of its ranges

The locked corners keep process, passives, supply and temperature together (slow_cold: ss, high R and C,
1.62 V, -40 C; fast_hot: ff, low R and C, 1.98 V, 125 C). `make crossings` (outside CI, configuration
`crossings/goolev.toml`) runs each block's shortest bench at six corners that cross them:

| corner | fets | R and C | supply | temperature |
|---|---|---|---|---|
| ss_hot | ss | high | 1.98 V | 125 C |
| ff_cold | ff | low | 1.62 V | -40 C |
| ff_hot_low | ff | low | 1.62 V | 125 C |
| ss_low_rc | ss | low (passives against transistors) | 1.62 V | -40 C |
| ff_high_rc | ff | high (passives against transistors) | 1.98 V | 125 C |
| ff_high_rc_cold | ff | high (passives against transistors) | 1.62 V | -40 C |

Rows with a supply in their conditions (startup, loop, psrr, tc) run each corner at 1.62 and 1.98 V as
well; tc sweeps -40..125 C at every corner, and trim reads at 27 C. amp_saturation is locked at slow_cold
only; the crossings' own row amp_saturation_crossings holds it at every crossing. psrr judges the worst of
the trimmed code and codes 0 and 63, with the high trim pins carrying the supply's ripple.

Run: `make -j3 crossings` on the design of this document (the trim tree's deep n-well on its own bias,
`doc/plan-trim-well.md`), then `make crossings-psrr` again after the psrr bench's search was mended
(`doc/notes/bench-psrr-op-false-solution.md`); **extracted core** (vref_core's layout, the other five
cells' schematics), each figure from `signoff sim crossings/goolev.toml BENCH --corner C`; logs and tables
in `build/crossings/`. The range is over the two supplies; the limit is the specification's row.

| bench, row | limit | ss_hot | ff_cold | ff_hot_low | ss_low_rc | ff_high_rc | ff_high_rc_cold |
|---|---|---|---|---|---|---|---|
| startup, startup | <= 50 us | 35.7..39.6 | 23.8..32.2 | 28.2..30.8 | 24.6..34.2 | 34.9..38.2 | 30.2..34.4 |
| loop, loop_pm | >= 45 deg | 78.2..78.8 | 67.1..70.7 | 75.0..75.7 | 64.2..70.6 | 78.3..78.8 | 72.3..74.9 |
| loop, loop_gm | >= 10 dB | 17.3..17.5 | 15.2..15.9 | 16.7..16.9 | 15.2..16.6 | 17.1..17.3 | 15.4..16.0 |
| amp_op, amp_saturation_crossings | >= 0 mV | 42.7 | 141.7 | 56.2 | 120.3 | 73.0 | 158.0 |
| psrr, psrr | >= 40 dB | 46.4..49.1 | 42.6..49.9 | 46.5..50.6 | 43.8..50.2 | 46.3..48.8 | 42.4..48.0 |
| trim, trim_up | >= 5% | 5.316 | 5.321 | 5.321 | 5.315 | 5.322 | 5.317 |
| trim, trim_down | >= 5% | 5.480 | 5.489 | 5.489 | 5.482 | 5.486 | 5.484 |
| trim, trim_step | <= 0.2% | 0.1752 | 0.1754 | 0.1754 | 0.1752 | 0.1754 | 0.1752 |
| tc, tc_corners | <= 25 ppm/C | 9.35..9.55 | 14.48..15.69 | 14.48..15.69 | 10.37..11.14 | 9.34..14.30 | 9.34..14.30 |
| tc, vref_corners | 0.999..1.001 V | 0.99947..1.00055 | 0.99984..1.00045 | 0.99984..1.00045 | 0.99990..1.00049 | 0.99941..1.00047 | 0.99941..1.00047 |

Every row in the table is met at the six crossings run, and only those: ss_hot, ff_cold, ff_hot_low,
ss_low_rc, ff_high_rc and ff_high_rc_cold. ff_cold and ff_hot_low
give the same tc and trim figures, and so do ff_high_rc and ff_high_rc_cold: each pair has the same
transistors, passives and supplies, and tc sweeps the temperature while trim reads at 27 C, so the
corner's own temperature does not enter. The least margins: amp_saturation_crossings 42.7 mV at ss_hot
(the bench's least margin of the amplifier's devices, ss at 125 C), the loop's phase margin 64.2 deg at
ss_low_rc 1.62 V, and psrr 42.4 dB at ff_high_rc_cold 1.62 V (code 63; 43.4 dB at the trimmed code 36).

`signoff sim` also prints tc_typ, tc_typ_stretch and vref_typ at a crossing; the specification holds them
at typical alone, so the crossings read tc against tc_corners and VREF against vref_corners
(`doc/notes/crossings-typ-row-exit.md`).

Mended on the way: psrr at ff_high_rc_cold 1.62 V gave 39.84 dB at code 63 with the deep n-well on VDD,
under the row (`doc/notes/psrr-crossing-trim-well.md`); the deep n-well moved to its own bias, and the
table above is the run after that change.
