# Start-up: a weak kick loses to the amplifier and the core stalls

**What failed.** The test used a weak kick of 3 to 7 uA on PG and the current vref_amp (tt, 1.8 V, 27 C).
The core started once, overshot, and the loop then drove it into the zero state. The kick came back, but
PG stayed at 1.59 V with 7 uA flowing in the kick, and the core stayed dead: a stall.

**Cause.** In the zero state the amplifier has no bias, so its first stage leaves D2 where it was, low after
the collapse. Its PMOS output stage MP5 (W=32, L=8) is then fully on and sources 37 to 117 uA into PG across
the corners. In the false region an adverse input offset does the same. A kick on PG has to beat MP5 at full
drive, but a kick that strong keeps PG at ground until the lagging release (see `startup-vref-lag.md`).

**Fix.**

- **Strong kick MNKS** (W=2, L=1, 105 to 290 uA). It is on only while VA is below 0.36 to 0.53 V (zero state,
  or deep in the false region), as sensed by MNV on A.
- **Weak kick MNK** (2.6 to 8.8 uA). It is on until the release, together with an injection of Ib/4 into A
  (MPJ). The injection lifts A 20 to 70 mV over SENSE in the false region, so once the amplifier has bias it
  drives the core up instead of fighting the kick.

With a behavioural amplifier that has a current-limited output, the start-up succeeds at all 12 points, and
also with a 5 mV adverse offset. The 20 mismatch samples at slow_cold all start (`benches/blocks/startup_mc.sp`).
A current-limited second stage in vref_amp would allow a smaller MNKS.

**Later.** With MPL in the amplifier, MP5 cannot source while IB is near zero (nbp at VDD), so the zero
state no longer needs a kick stronger than MP5 at full drive; MNKS and its detector MNV are gone. The
present kick MNK (W=0.42 L=8) acts only while IB is under its threshold, with D2 tied to D1.
