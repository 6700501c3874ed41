# Start-up: after the first release the loop collapses into the false region (open)

**What failed.** From the 10 us ramp, VREF settles within 0.1% only after 33.6..60.7 us (work-folder runs
of the whole IP, code 32, 12 corner points and tt 27 C). That is over 50 us at ss 1.62 V -40 C (60.7), ss
1.62 V 125 C (56.8), tt 1.62 V -40 C (51.6) and tt 1.62 V 125 C (50.7). Every slow point has a second kick.

**Cause (waveforms at ss, 1.62 V, -40 C).**

- During the first kick the core runs at 1.4..1.65 of nominal from about 12 us, with PG near 0. The kick is
  not what holds PG there. From 14 us the weak kick draws only 0.1 uA, because its VDS is near zero. The
  amplifier cannot pull PG up: its current-limit bias nbp (gate of MPL, W=240 L=2) is slewed by MNL from
  VDD only once IB exists. nbp crosses about 1.0 V at 15.5 us, so MP5 is off until then, with D2
  already low (wound up towards "PG up").
- At the release (17.4 us) MP5 slews PG from 0.06 to 0.46 V in about 2 us (nominal 0.176 V). SENSE and A
  lag the current, so the core falls to 0.06..0.17 of nominal, under the false-region edge (about 0.45),
  and stays there.
- The re-kick comes about 9..15 us later. VREF lags the current by R4 (C1 + 10 pF), about 3.3 us, and X
  is then pulled up by only Ib/4 (8..25 nA) into about 70 fF.
- The second kick is gentle (core at 1.03 of nominal, no overshoot), but VREF has to climb through its RC
  from about 0.4 V. From any start below 0.6 of nominal, that takes at least ln(600) x 3.3 us, about
  21 us.

**Variants tried (work folder only, none adopted).** Settling time at ss 1.62 V -40 C / ss 1.98 V -40 C /
tt 1.62 V -40 C:

| variant | ss 1.62 -40 | ss 1.98 -40 | tt 1.62 -40 | remark |
|---|---|---|---|---|
| present cell | 60.7 | 48.5 | 51.6 | |
| CPU 20 fF | 57.5 | 55.3 | 51.0 | re-kick 2..3 us sooner |
| CPU 20 fF, X inverter threshold lowered | 57.1 | 55.2 | 50.7 | extra kick at 1.98 V |
| MNK only while A is low (gated by WK) | 60.0 | 43.1 | 53.9 | the amplifier alone still takes PG to 0 |
| injection into A only while A is low | 62.4 | 54.9 | 53.0 | |
| both of the above | 63.4 | 48.5 | 56.2 | |
| MNK x2 / x4 | 60.3 / 66.3 | none / none | 52.8 / 58.1 | relaxation at 1.98 V -40 C |
| PMOS floor on the kick (replica VSG) | none | none | none | impossible at 1.62 V: floor gate would sit below VSS (PG_nom 0.18 V, VSG 0.75 V) |

The operating point gives two useful facts. PG_nom depends on VDD and temperature but hardly on the kit
corner: 0.18/0.54 V at 1.62/1.98 V at -40 C, and 0.44/0.81 V at 125 C. VDD - VS1 is 0.193 V at every
point, so the core current is flat.

**Status.** Open. Within the start-up's ports (VDD VSS PG A VREF), the largest single lever is the
amplifier's own large-signal behaviour: the MPL bias comes up late, then MP5 slews past the running point.
The start-up can shorten the re-kick, but from a collapse it cannot beat the VREF RC time. Candidates not
yet tried: a fading MNK after release (gate decaying over about 3 us, a brake on the PG slew), and a phase-lead
from VREF into the comparator.

**Further variants (third round, netlist copies in a work folder; the sign-off startup bench's deck run in
plain ngspice at the corners' own temperatures).** Settling time in us at tt 1.62 V 27 C / ss 1.62 V
-40 C / ss 1.98 V -40 C / ff 1.62 V 125 C:

| variant | tt 1.62 | ss 1.62 | ss 1.98 | ff 1.62 | remark |
|---|---|---|---|---|---|
| present cells | 52.1 | 60.7 | 54.4 | 45.9 | |
| release comparator MNA 16 units (offset about 3 kT/q) | 53.2 | 59.7 | 51.6 | 46.3 | |
| MNA 6 units (offset about 1 kT/q) | 53.1 | 59.2 | 51.3 | 46.3 | the release lag, not its level, dominates |
| zero-state detector MNV 1/1 (4 x weaker) | 53.3 | 56.9 | 48.0 | 44.1 | catches the collapse a little sooner |
| MNV 1/2 (8 x weaker) | 54.9 | 56.9 | 48.1 | 44.1 | |
| amplifier MPL W = 120 (limit 12 x IB) | 53.5 | 64.2 | none | 47.2 | slower slew, later recovery |
| amplifier MPL W = 60 (limit 6 x IB) | none | none | none | 64.1 | the amplifier cannot lift PG in time |

None is adopted. The sign-off run (`make test`, schematic) gives 52.1 us at tt 1.62 V, 60.7 and 54.9 us at
slow_cold 1.62 and 1.98 V, and 43.2, 45.7 and 33.4 us at the other three points: the row stays open in
signoff/pending. Next to try: a brake on the PG slew after release (a fading kick), and a phase-lead network on the
VREF input of the release comparator to cancel the 3.3 us lag of R4 (C1 + 10 pF).

**Fourth round (same decks).** A derivative release (a MIM capacitor of 5..14 um square from VREF into a
diode-connected nfet mirrored onto X, so that a fast-rising VREF ends the kick) moves the release from
14.8 to 13.1 us at tt 1.62 V, yet the settling times do not move (52.0..52.2 us at tt 1.62 V, 60.9 at
slow_cold 1.62 V): after the release PG stays near 0 until about 14.5 us, held by the amplifier itself,
whose current-limit bias nbp is still coming down (MNL's 0.25 uA into MPL's gate), and then MP5 slews PG
past its running point. Speeding nbp up (MNL and MPD 4 or 8 times wider) makes it worse (tt 1.62 V 55..60 us,
slow_cold 1.62 V 74..79 us), with or without the derivative release. The collapse is the amplifier's
wind-up and recovery, not the start-up's release; the next attempt belongs in vref_amp (an anti-wind-up
clamp on D2 and a second stage whose bias is up before the kick ends).

**Later (the start-up that replaced this cell).** The collapse had two causes that these rounds did not
reach: the load mirror's gate line D1 slews from VDD for 10..20 us and holds MP5 on
(`amp-mirror-gate-line.md`), and SENSE lags A during fast moves (`startup-sense-lag.md`). The start-up now
releases its kick on a copy of the amplifier's bias and biases the mirror (D1 pulled down, D2 tied to D1)
while it kicks; with M4 = 8u the sign-off start-up bench gives 26.2..32.5 us at the six points
(schematic). Closed.
