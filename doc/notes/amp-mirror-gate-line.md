# Amplifier: the load mirror's gate line slews for 10..20 us after the core starts

**What failed.** With a start-up that released on the amplifier's bias (a copy of IB) rather than on VREF,
the core came up near 17 us at slow_cold 1.62 V but collapsed into the false region afterwards, and VREF
settled at 56.4 us (work-folder run of the sign-off start-up deck, schematic). Waveforms: D1 went from
1.52 V at 15 us to 0.54 V only at 27 us, D2 sat near 0.45 V and MP5 drove 2.5..3.0 uA into PG while the core
ran at or above its nominal current.

**Cause.** D1 carries the gates of MP3 and MP4 (W=160 L=10 each, about 25 pF). During the ramp they
follow VDD, and with no pair current D1 ends near VDD. Only the tail current (1.5 IB) pulls it down to
VDD - VSG3, 0.6..1.1 V lower: 10..20 us. Until then MP4 cannot source, MN2 pulls D2 low and MP5, whatever
the input says, pushes PG up: the same wind-up that the current-limit bias was blamed for. Its small-signal
pole (170 kHz) says nothing about this large-signal slew.

**Fix.** The start-up's kick (QK high) also pulls D1 down with MNDK (W=1 L=2), so the mirror conducts
within about 1 us of the bias appearing. Pulling D1 alone sent D2 to D1 + Vt of the lvt clamp (about
0.6 V at -40 C) through MP4, and after the release D2 needed 6..8 us to come back (PG held at VSS, VREF to
1.34 V, 40.2..41.1 us at slow_cold 1.62 V); an lvt diode clamp from D2 to D1 (W=1 L=1 or W=8 L=0.5) changed that
by under 1 us. MNSW (nfet_01v8_lvt W=2 L=0.5) now ties D2 to D1 while the kick is on: at the release MP5
sits at its balanced VSG and the amplifier takes the loop without wind-up. Sign-off start-up deck,
schematic: 26.2..32.5 us at the six corner points with the final sizes (`doc/design/vref_startup.md`).
