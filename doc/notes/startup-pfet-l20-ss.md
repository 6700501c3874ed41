# Start-up: pfet_01v8 W=0.42 L=20 cannot be simulated at ss

**What failed.** In the ss card (`build/kit/slow_cold.spice`), a pfet_01v8 with W=0.42 and L=20 stops
ngspice with "Fatal: Pclm = -0.001 is not positive". The first cut's triode pull-up MPS1 was exactly that
device, so no deck with the first-cut start-up ran at slow_cold. W=0.45 L=20 fails the same way.
W=0.42 with L up to 19, and W=0.5 with L=20, all run.

**Cause.** The kit's binned model for this W and L range interpolates pclm to a negative value at the ss
corner (the bin ends at lmax = 20.2 um).

**Fix.** The long PMOS devices are stacks of W=0.42, L=16, which runs at tt, ss and ff. Other cells
should avoid pfet_01v8 with W below 0.5 and L=20.
