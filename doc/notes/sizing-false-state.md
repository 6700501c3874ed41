# The sizing run's ideal amplifier settled in the core's false state

What failed: the first core sizing run (ideal amplifier and mirror, tt) gave a leg current of 0.54 uA
with VA = 0.43 V and VB = VA, for every R1: the pnps nearly off, both amplifier inputs seeing only R2.

Cause: with R2 from each input to ground the core has a false equilibrium besides the zero state: at a low
current both inputs are equal at any current, and an ideal amplifier accepts it. Node sets did not move
the .dc off it.

Fix: the sizing deck's ideal amplifier has a floor of 1.3 uA a leg, above the false region (which ends near
45% of the 2 uA nominal), so it can only settle on the right branch. In the product the start-up holds
PG down until the core current is past the false region, and every bench refuses a figure unless VREF and
the supply current lie on the right branch.
