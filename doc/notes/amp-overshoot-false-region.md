# Amplifier: after the kick, the loop overshoots PG into the false region

**What failed.** With the comparator start-up, the 10 us ramp settled in 80..140 us, and at slow_cold, 1.98 V
most variants ended in a relaxation of 0.6 V peak-to-peak: the core started, VREF overshot to 1.3..1.6 V,
the loop drove PG well above its final value, the core fell into the false region (pnp off, A set by R2),
and the loop then drove it down further until the start-up kicked again.

**Cause.** Three effects add. The kick holds PG near ground until the filtered VREF passes the comparator,
so the core is at 1.5..3 times its current when the loop takes over (`startup-vref-lag.md`). The loop then
raises PG at the first stage's slew (tail current over CC, about 0.25 V/us); the core's nodes lag (SENSE by
its divider, A by R2 times MN1's gate once Q1 turns off), so the amplifier keeps raising PG after the
current has passed its value. And the bias path of `amp-bias-positive-path.md` lets MN5 fall with the core's
current, so MP5, unlimited, carries PG higher still.

**Fix.** MPL limits MP5 to 96 times MNL's current, 24 uA at IB = 1 uA, in triode in operation (10..13 mV,
so gm5 drops by a few per cent). Tail raised from 1 to 1.5 uA. Limits of 7 and 12 uA were tried and gave
longer settling or the relaxation again; no limit gave 78..140 us. With the limit: 33.6..60.9 us over the
seven points, no relaxation, 0.15 uV or less peak-to-peak at the end (`benches/blocks/amp_startup.sp`).

**Open.** Still over "well under 50 us" at slow_cold (60.9, 55.2 us) and tt, 1.62 V (52.3 us): each of these
runs has a second kick. The remedy is in the start-up: a release without the lag, or a smaller overdrive.
The project's `benches/loop.sp` reads its operating point at 50..60 us and, at tt, 1.62 V, finds VREF
still moving by 0.9 mV there.

**Later.** The second kick came from the amplifier's wind-up at the release (D1 slewing, D2 low), not from
a missing limit; see `amp-mirror-gate-line.md`. MPL stays as it is.
