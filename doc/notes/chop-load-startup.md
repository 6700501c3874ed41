# Chopper: a small load left the reference in its zero state

**What failed.** The chopped variant with the load MP3, MP4 pfet_01v8 W=32 L=2 (W/L 16 as the landed load)
did not start at tt 1.8 V, 27 C, CHOP static and at 2 MHz: VREF 0.36 V at 100 us with the start-up's kick
apparently still on: DG sat 37 mV under D1 across the conducting switch, as if MNDK still pulled it (A
0.666 V, SENSE 0.647 V, PG 0.526 V; scratch deck of the variant). It started at slow_cold and
fast_hot, and at 4 MHz at tt.

**Cause.** Not run down. The kick pulls the load's gate line DG down (MNDK) and ties DO to it (MNSW); with the
smaller gate line and the output chopper's switch in series, the release point moved. W=64 L=4, W=100
L=6.25 and the landed W=200 L=12.5 all started at tt (VREF 0.9952, 0.9947, 0.9945 V at 100 us).

**Fix.** W=64 L=4 (256 um2); start-up then 33.3..42.8 us static in either phase over the corners and
supplies, and 39.3 / 45.7 us with the clock at 2 and 4 MHz at slow_cold 1.62 / 1.98 V.
