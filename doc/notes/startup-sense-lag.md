# Start-up: SENSE lags A during fast moves of the core, and the core's own error signal is flat

**What failed.** After a kick that left the core at 1.1..1.5 times its nominal current, the loop pulled
PG up and went on pulling while the core fell through its nominal current into the false region; VREF
then needed 56..68 us at slow_cold 1.62 V (work-folder runs of the sign-off start-up deck, schematic).

**Cause.** Three things add.
- SENSE is a tap of the trim divider seen through the switch tree, with MN2's gate (about 1000 um2) on
  it: it lags B and A by about 0.4 us. While the core falls at 60..70 mV/us, SENSE sits 20..30 mV above
  A, and the amplifier reads this as "current too high".
- The core's static error SENSE - A, with PG forced (loop open, code 32, no start-up, slow_cold 1.62 V), is
  0 in the false region (under about 0.4 of the nominal current), -4..-11 mV between 0.5 and 0.9, and
  rises through 0 at 1.0 with about 5 mV per 10%: the lag error beats the restoring signal below the
  nominal current.
- The second stage's sink MN5 is 3.5 times IB, a copy of the core current: as the core falls, MN5
  falls and PG rises further (the path of `amp-bias-positive-path.md`, in large signal).

**Variants tried.** A capacitor on A to match SENSE's lag: 5 pF took slow_cold 1.62 V from 56.4 to
49.3 us, 15 pF made it 62.7 us (not adopted: the match depends on the state, R2 in the false region,
1/gm of Q1 running). An offset current from D1 during the kick (about 10 mV): within 1 us.

**Fix.** Not in the core: the start-up no longer leaves the amplifier wound up at its release
(`amp-mirror-gate-line.md`), so the loop moves the core from its overshoot without a fast fall. The
dynamic lag is still there; it is why the release share during the ramp (1.5..2.4 of nominal) is not
made smaller by a faster release alone.
