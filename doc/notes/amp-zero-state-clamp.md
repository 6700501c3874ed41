# Amplifier: with no bias, D2 floats and MP5 holds the core off

**What failed.** With the weak-inversion second stage and the first start-up (triode pull-up, kick MNS1), the
10 us ramp at tt left VREF at 0.08 V: the core had started once, collapsed, and stayed off with PG at 0.84 V
while the kick was on.

**Cause.** With IB near zero the tail and the mirror carry no current. D1 rises to VDD, MP4 is off, and D2
floats at whatever voltage it held (0.585 V here). MP5, then W=100 L=1.25 (W/L = 80) with VSG 1.2 V, then sources tens of uA
into PG, more than the kick sinks. The previous MP5 (W/L = 4) was weaker but did the same at lower drive
(`startup-kick-vs-amp.md`).

**Fix.** MNC, nfet_01v8_lvt W=1 L=1, drain and gate on D1, source on D2. In balance its VDS is -2..-3 mV and it
carries nothing. With the mirror unbiased, D1 near VDD pulls D2 up to one threshold below it, and MP5 turns
off. The current limit MPL (`amp-overshoot-false-region.md`) bounds MP5 in the other case, a biased but
misled first stage.
