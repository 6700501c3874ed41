# Start-up: a slow release from a heavy node X

**What failed.** With a 200 fF MIM from X to VDD, the capacitor meant to lift X during the ramp, the
comparator's sink of a few tens of nA pulled X down only slowly. After VREF had passed the threshold, X
took 10 us to fall from 1.5 V to 0.6 V (tt, 1.62 V, 125 C). For all that time the kick stayed on, and
VREF rose to 1.36 V.

**Cause.** X carried too much capacitance for the current that moves it. The kick gate, driven by X
directly, also ties the release to X crossing the kick's threshold slowly.

**Fix.**

- The MIM is 5 x 5 um (50 fF), still enough to lift X with the ramp.
- Two small inverters drive the kick gates at full swing, so X carries only an inverter gate, and an off
  kick sits at VGS = 0.
- MNB's current is mirrored into a sink on X (MPD, MPO, MNZ, MNO), so X reaches ground rather than the
  pair's tail node, which sits near 0.6 V once VREF is at 1 V.

X now falls in under 1 us. The kicks draw at most 0.057 nA from PG at ff, 1.98 V, 125 C
(`benches/blocks/startup_ramp_ff.sp`).
