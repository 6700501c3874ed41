# A larger Miller capacitor slowed the start-up at ss, 125 C past its row

What failed: with CC of 8 units (taken with the mismatch attempts, doc/design/mismatch-split.md) the
start-up bench at the crossing ss_hot (ss fets, high R and C, 125 C; `make crossings`, extracted core)
gave 51.5 / 52.5 us at 1.98 / 1.62 V against the 50 us row; the block deck
`benches/blocks/startup_ramp_ss.sp` (schematic, slow_cold kit at 125 C) gave 53.1 us at 1.62 V and 51.9 us
at 1.98 V. The sign-off's own corners had passed (33.5..39.7 us).

Cause: the second stage slews CC from the tail's current once the kick ends; twice the capacitance doubles
that time, and at ss, 125 C the core settles last through it. The same deck with 4 units: 39.3 / 35.3 us.

Fix: CC back to 4 units. The 0.8 dB of PSRR that 8 units gave (43.0 against 42.2 dB at slow_cold 1.62 V,
schematic) is given back; the loop keeps 70.0..75.0 deg and 15.5..16.7 dB (`benches/blocks/amp_loop.sp`,
slow_cold and fast_hot, schematic).
