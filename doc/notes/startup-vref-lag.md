# Start-up: the release sensed on VREF lags the core current (open)

**What failed.** In the 10 us ramp runs, the core current at the moment the kick first lets go is 1.15 to
3.0 times nominal, and it peaks at 1.4 to 3.7 times nominal while the kick is on
(`benches/blocks/startup_ramp_*.sp`). The DC release point, by contrast, is 0.65 to 0.93. After release,
the loop has to bring the core down from that peak. With the present vref_amp it overshoots into the zero
state, and the start-up kicks again, which gives a relaxation. With a stable behavioural amplifier it
settles in 19 to 38 us.

**Cause.** VREF = 2 R4 I is filtered by R4 (C1 + 10 pF), a time constant of about 3.3 us. Meanwhile the
strong kick holds PG near ground, where the degenerated bank gives 1.6 times nominal at 1.62 V and up to 4
times at 1.98 V. On the A side, the false-region node A is itself slow, R2 times the input pair's gate
(about 3 us), so sensing A does not remove the lag.

**Status and options.** The release stays on VREF. Options:

- The amplifier's loop must recover from the overshoot without dipping under the release threshold, which is
  0.92 at -40 C.
- A current-limited amplifier output stage would allow a weaker strong kick, and so a smaller overshoot.
- A phase-lead network on the VREF input, a capacitor from VREF into the comparator's mirror of about gm_B R4 (C1 + 10 pF),
  would cancel the lag to first order. Its size depends on the bias, so it was not tried.

**Later.** The kick no longer waits for VREF: it ends on a copy of the amplifier's bias IB, which follows
the core current within about 1 us, and the output pole is halved (M4 = 8u into R4 of 29 units). The VREF
comparator now only ends the injection into A, whose step at release is under 1 mV at A. Closed
(`doc/design/vref_startup.md`).
