# Amplifier: a faster current-limit bias alone made the start-up slower

**What failed.** The first repair tried for the start-up's 60.7 us (review L1) was in vref_amp alone: the
current-limit bias nbp made faster (MPL W=48 L=2 instead of W=240 L=2, MPD W=2, MNL 1 uA instead of
0.25 uA, so the limit stays 24 x IB with a fifth of the gate area and four times the current) and the
strong kick MNKS removed. The sign-off start-up deck (work-folder netlist copies, run in plain ngspice at
each corner's own conditions, schematic) gave 64.0 / 62.7 / 65.6 / 53.5 / 56.4 / 50.0 us at slow_cold
1.62 / 1.98 V, tt 1.62 / 1.98 V, fast_hot 1.62 / 1.98 V, against the 60.7 / 54.9 / 52.1 / 43.2 / 45.7 /
33.4 us it started from. The changed MPL also moved VREF by +1.2..+1.5 mV (+3 mV with MPL W=48 L=1): a
different VDS across MPL shifts MP5's source and with it D2, the balance point of the load mirror, by
0.1..0.2 mV of input offset.

**Cause.** nbp was only one of the late nodes. With the kick still holding PG while the core overshoots,
an output stage that can act earlier only winds D2 further and slams PG up sooner. The slow node that
matters is the load mirror's gate line D1 (`amp-mirror-gate-line.md`).

**Fix.** Not adopted: MPL, MPD and MNL keep their sizes (VREF and the systematic offset are unchanged),
and the start-up biases the mirror instead (`doc/design/vref_startup.md`).
