# Start-up: the long-PMOS bias is an RC line, and the kick came too late

**What failed.** The bias and the pull-up of X were stacks of long PMOS devices (W=0.42, L=16, with gates at
VSS):

- With a 32-device pull-up, X stayed at 0.15 V through the ramp, and the kick only started 24 us after the
  ramp began (tt, 1.8 V, 27 C).
- With the pull-up mirrored from a 12-device bias stack, the kick started 14 to 25 us after the ramp began,
  over the 12 corner points.

**Cause.** A stack that carries tens of nA has MOhm channels in series with its own gate capacitance. It
behaves as a distributed RC line whose delay is about (VDD / I) x C_gate / 2, which is 5 to 60 us here.
The delay grows with the square of the total length, so splitting the stack into more, shorter devices
does not help.

**Fix.**

- The pull-up of X (and of W) is a PMOS mirror of the bias, so it has no line of its own.
- A 50 fF MIM from X to VDD (CPU) lifts X with the supply.
- While the kick is on, a 3-device stack MPBB (gate XB) adds about 4 Ib to the bias, so the bias is up
  within about 1 us.

The kick now starts at 4.8 to 6.6 us, during the ramp (`benches/blocks/startup_ramp_*.sp`).
