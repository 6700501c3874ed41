# Start-up: injecting the amplifier's bias instead of kicking PG

**What failed.** A start-up that acts only on the amplifier's input and bias (no current into PG): while
the core was below the VREF comparator's threshold it fed 0.16..0.49 uA into IB (the amplifier's bias
diode) and sank a quarter of IB from D1, an input offset of about 10 mV towards more current. At
slow_cold 1.62 V the sign-off start-up deck (work-folder run, schematic) gave 94.1 us; 55.6..83.1 us at
the other points.

**Cause.** PG follows VDD through the ramp on the bank's gate capacitance (about 8 pF, mostly to VDD and
the n-well); holding it down needs about 1.3 uA during the ramp. The injected bias comes from the triode
stack, a slow RC line that is up only near 18 us at slow_cold, and then MN5 (3.5 times the injected
current) pulls PG from 1.58 V at about 0.03 V/us: the core ran only from about 52 us. A zero-state detector
whose pull-up came from the same bias failed the same way: the pull-up did not exist during the ramp.

**Fix.** The zero-state kick on PG stays, with a 50 fF MIM from its detector node Q to VDD so that it acts
from the start of the ramp, and it releases on a copy of IB (`doc/design/vref_startup.md`). The offset
current from D1 was kept for two more rounds and then dropped: once D1 and D2 are set by the kick
(`amp-mirror-gate-line.md`) it changed the settling by under 1 us.
