# Amplifier: the load's offset against the mirror's speed

**What failed.** The goal for the load mirror and second stage was about 0.1 mV of input-referred offset.
The load in the design gives 0.16 mV (pfet_01v8 W=160 L=10, sigma(dVT) 0.21 mV times gm_load/gm_pair = 0.79,
from the kit's mismatch coefficient 5.856 mV um and the simulated gm at tt). Larger loads that met 0.1 mV
made the settling too slow.

**Cause.** For a given offset the load's area grows as the square of gm_load, and its pole falls as
gm_load/area. In the mirror, that pole and a zero at twice it form a doublet on the A side. Placed under the
UGB it leaves a slow closed-loop pole: with an idealised amplifier whose mirror pole was 5 kHz, the ramp
(first start-up) settled in 58..94 us against 26..31 us with an instant mirror at tt and slow_cold. Strong inversion lowers gm_load but forces MP5
to a low gm (`amp-density-locks-gm5.md`). With the weak-inversion load, 0.1 mV needs about 4400 um2 a device
and puts the mirror pole near 60 kHz, at the UGB.

**Fix (partial).** 1600 um2, mirror pole near 170 kHz; ideal-amplifier runs with the pole at 150 and 300 kHz
settled in 30..34 us, within a few us of the instant mirror. Open: 0.16 mV against 0.1. A way that keeps the pole is to bleed
part of the pair's current from matched PMOS sources with their gates on a bias node (large, strong
inversion, no speed cost), so that the mirror runs at a lower gm than the pair; not tried.
