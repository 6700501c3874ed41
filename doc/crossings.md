# Goolev at the crossings of its ranges

The locked corners keep process, passives, supply and temperature together (slow_cold: ss, high R and C,
1.62 V, -40 C; fast_hot: ff, low R and C, 1.98 V, 125 C). `make crossings` (outside CI, configuration
`crossings/goolev.toml`) runs each block's shortest bench at five corners that cross them:

| corner | fets | R and C | supply | temperature |
|---|---|---|---|---|
| ss_hot | ss | high | 1.98 V | 125 C |
| ff_cold | ff | low | 1.62 V | -40 C |
| ff_hot_low | ff | low | 1.62 V | 125 C |
| ss_low_rc | ss | low (passives against transistors) | 1.62 V | -40 C |
| ff_high_rc | ff | high (passives against transistors) | 1.98 V | 125 C |

Rows with a supply in their conditions (startup, loop, psrr, tc) run each corner at 1.62 and 1.98 V as
well; tc sweeps -40..125 C at every corner, and trim reads at 27 C. amp_saturation is locked at slow_cold
only; the crossings' own row amp_saturation_crossings holds it at every crossing.

Run: `make -j3 crossings` on the design of this document (input pair W=50 L=20, load W=200 L=12.5, CC of 4
units, start-up with MPJ1 four units and MNQ W=3), **extracted core** (vref_core's layout, the other five
cells' schematics), each figure from `signoff sim crossings/goolev.toml BENCH --corner C`; logs and tables
in `build/crossings/`. The range is over the two supplies; the limit is the specification's row.

| bench, row | limit | ss_hot | ff_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| startup, startup | <= 50 us | 36.0..39.6 | 26.3..32.1 | 27.8..30.5 | 27.0..34.0 | 35.1..38.2 |
| loop, loop_pm | >= 45 deg | 76.4..77.1 | 65.1..68.7 | 73.0..73.7 | 62.2..68.6 | 76.4..77.0 |
| loop, loop_gm | >= 10 dB | 17.1..17.4 | 15.3..16.1 | 16.5..16.7 | 15.3..16.9 | 17.0..17.2 |
| amp_op, amp_saturation_crossings | >= 0 mV | 42.7 | 141.7 | 56.2 | 120.3 | 73.0 |
| psrr, psrr | >= 40 dB | 43.4..43.9 | 41.7..45.5 | 45.1..45.8 | 42.6..45.7 | 43.1..43.6 |
| trim, trim_up | >= 5% | 5.316 | 5.321 | 5.321 | 5.315 | 5.322 |
| trim, trim_down | >= 5% | 5.480 | 5.489 | 5.489 | 5.482 | 5.486 |
| trim, trim_step | <= 0.2% | 0.1752 | 0.1754 | 0.1754 | 0.1752 | 0.1754 |
| tc, tc_corners | <= 25 ppm/C | 9.37..9.55 | 14.48..15.69 | 14.48..15.69 | 10.36..11.13 | 9.33..14.30 |
| tc, vref_corners | 0.999..1.001 V | 0.99946..1.00055 | 0.99984..1.00045 | 0.99984..1.00045 | 0.99989..1.00049 | 0.99940..1.00050 |

Every row is met at every crossing. ff_cold and ff_hot_low give the same tc and trim figures: both are ff
with low R and C at 1.62 and 1.98 V, and tc sweeps the temperature while trim reads at 27 C, so the
corner's own temperature does not enter. The least margins: amp_saturation_crossings 42.7 mV at ss_hot
(the bench's least margin of the amplifier's devices, ss at 125 C), the loop's phase margin 62.2 deg at ss_low_rc 1.62 V, and
psrr 41.7 dB at ff_cold 1.62 V.

`signoff sim` also prints tc_typ, tc_typ_stretch and vref_typ at a crossing; the specification holds them
at typical alone, so the crossings read tc against tc_corners and VREF against vref_corners. The first
`make -j3 crossings` still failed the tc bench on signoff sim's exit code for tc_typ at ff_cold and
ff_hot_low (15.69 ppm/C against the typical 15); after the target was mended
(`doc/notes/crossings-typ-row-exit.md`), `make crossings-tc` ran the five tc crossings again with the same
figures, and every bench's status is a pass.

Mended on the way: with CC of 8 units (from the mismatch attempts) startup at ss_hot gave 51.5..52.5 us,
over the row; CC went back to 4 units (`doc/notes/amp-cc-startup-hot.md`), and the table above is the run
after that change.
