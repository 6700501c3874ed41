# vref_startup: start-up of the core

Schematic `xschem/vref_startup.sch`. Ports, in order: `VDD VSS PG A VREF`. Every figure below comes from the
schematic (xschem netlist, kit models), from the deck named beside it.

## Why a fifth port, VREF

The release has to track the core current, so it needs a voltage proportional to that current. With PG and A
alone, that means a copy of the bank current into a resistor matched to R2. At the 0.5 uA budget, the copy
can carry only 0.1 to 0.25 uA, and it has to reach the 0.8 to 1 V that VA works at. That takes 4 to 10
MOhm, or 1000 to 2400 unit resistors, plus a degeneration string for the copy itself
(`doc/notes/startup-copy-resistor-area.md`). VREF is already that signal: VREF = 2 R4 I, where R4 is the
same unit as R2 and the current comes from the bank's own M4. The start-up connects only a gate to VREF,
so it draws no DC current from the pin. The top cell must pass VREF: `Xstart VDD VSS PGB A VREF vref_startup`.

## Circuit

- **Release comparator.** An NMOS pair compares VREF with VA, the emitter of Q1. MNA, on A, is 48 units
  and MNB, on VREF, is 1 unit, with equal L. The tail current is It, and MNB's current is mirrored into a
  sink on X against the pull-up Ipu = It/3. In weak inversion, X falls once
  VREF > VA + n VT ln(48/(3-1)), which is about VA + 5 VT. VA is Q1's VEB and the offset is PTAT, so the
  threshold follows the core over process and temperature. Because VA falls as the die heats, the
  threshold share also falls with temperature: about 0.92 of nominal at -40 C and 0.65 at 125 C. Two
  inverters turn X into the full-swing K.
- **Kick while K is high (the core is below the threshold).** MNK, a weak kick of 2.6 to 8.8 uA, pulls
  PG. MPJ injects the current Ib/4 into A: 40 to 120 nA while the bias is boosted. In the false region,
  this raises A 20 to 70 mV above SENSE, far more than the amplifier's offset, so the amplifier itself
  drives the core up instead of fighting the kick.
- **Strong kick while A is still near ground.** MNV has its gate on A. Below 0.36 to 0.53 V of VA (core
  at 25..35% of nominal), MNV lets W rise, and W turns on MNKS. MNKS carries 105 to 290 uA, which is more
  than the amplifier's PMOS output stage MP5 can source at full drive (37 to 117 uA). This is what
  restarts a dead core whose amplifier output holds PG high (`doc/notes/startup-kick-vs-amp.md`).
- **Bias.** MPB, 12 pfet W=0.42 L=16 in series with their gates at VSS, is the triode device. It sets
  Ib = 32 to 97 nA, and every other current in the cell is a ratio of Ib. This stack is an RC line of
  several us. While the kick is on, MPBB (3 in series, gate XB) adds about 4 Ib, and the 50 fF MIM CPU
  from X to VDD makes X ride up with the supply ramp. Together they start the kick and the bias during
  the ramp (`doc/notes/startup-rc-line-bias.md`).

## Sizes and why (the schematic carries the same reasons)

| device | size | why |
|---|---|---|
| MPB[11:0] | pfet 0.42/16, 12 in series | Ib 32..97 nA. L=16, not 20: the ss card fails at W=0.42 L=20 (`startup-pfet-l20-ss.md`) |
| MPBB[2:0] | pfet 0.42/16, 3 in series, gate XB | bias boost, only while kicking |
| MND, MNT, MNP | nfet 1/8, 4 : 3 : 1 units | It = 3/4 Ib; Ib/4 to the PMOS mirror; L=8 for matching |
| MPP, MPU, MPW, MPJ1 | pfet 2/8 | Ipu = Ib/4 (G = It/Ipu = 3), pull-up of W, injection |
| MNA, MNB | nfet 1/4, 48 : 1 | PTAT offset n VT ln 24, weak inversion; MNB sigma Vt 1.7 mV (0.2% of the threshold) |
| MPD, MPO / MNZ, MNO | pfet 2/8 / nfet 1/8 | MNB's current into a sink on X |
| CPU | MIM 5 x 5 um (50 fF) | X follows the ramp; small enough that X falls in under 1 us at release |
| inverters | pfet 0.84/1, nfet 0.42/1 | full-swing K and WK, so an off kick sits at VGS = 0 |
| MNK | nfet 0.42/8 | weak kick, below what the amplifier can oppose |
| MNV | nfet 4/1 | zero-state detector on A |
| MNKS | nfet 2/1 | strong kick, above MP5 at full drive at every corner |

The cell has 41 MOS and one MIM, and no resistors.

## Measured (schematic)

**DC release point**, with PG forced and the loop open (`startup_release_{tt,ss,ff}.sp`, code 32). The
figure is the core current, as a share of nominal, where the kick current falls under 10 nA on the way up
(release) and rises over 10 nA on the way down (re-kick).

| corner | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt | 0.920 / 0.906 | 0.654 / 0.637 | 0.930 / 0.910 | 0.663 / 0.646 |
| slow_cold kit (ss, high R, C) | 0.919 / 0.906 | 0.655 / 0.639 | 0.930 / 0.910 | 0.665 / 0.648 |
| fast_hot kit (ff, low R, C) | 0.914 / 0.908 | 0.651 / 0.640 | 0.925 / 0.911 | 0.666 / 0.643 |

At the nominal point the kick current is 0.1 to 0.5 fA at -40 C and 10 to 24 pA at 125 C. The threshold is fixed in
volts while the trim moves VREF by +-5.3%. By estimate, not by a run, the 125 C release therefore falls to
about 0.62 at code 63, and the -40 C release rises to about 0.98 at code 0. Both remain inside (0.6, 1) but
with little margin.

**Start-up from the 10 us ramp**, with the amplifier now in the tree (`startup_ramp_{tt,ss,ff}.sp`, 1.62 and
1.98 V, -40 and 125 C):

- The kick starts at 4.9..6.6 us, during the ramp, and first lets go at 10.0..14.1 us.
- The core current at that moment is 1.15..3.0 of nominal, and its peak while kicking is 1.37..3.69 of
  nominal. The release is sensed on VREF, which lags the current by R4 (C1 + 10 pF), about 3.3 us
  (`startup-vref-lag.md`).
- The loop then relaxes at every point (the amplifier's loop is not compensated yet), and the start-up
  re-kicks each time the core collapses. No point settles, so t_settle gives no figure.

**Static and off-state**, from the .op at the running point (observer copy Xsu in the same decks):

- Static current of the cell: 0.100 to 0.307 uA (largest at ff, 1.98 V, -40 C).
- Current drawn from PG: at most 0.057 nA, at fast_hot 1.98 V, 125 C.
- Current fed into A: at most 9 pA, at 125 C.

**VREF with and without the start-up** (`startup_dctemp.sp`, tt, 1.8 V, -40..125 C, an .op each 5 C): the
largest difference is 3.6 uV, at 125 C. It is under 1 uV below 100 C.

**Mismatch** (`startup_mc.sp`, slow_cold, 1.62 V, -40 C, seeds 1..20):

- The kick started at 6.5..6.6 us and first released at 12.3 us in every sample.
- The core current at release was 1.51 to 1.63 of the sample's nominal.
- All 20 started: the core passed 60% while the kick was on, and the kick released.
- The loop then relaxes as it does without mismatch.

**With a well-behaved amplifier** (work-folder check only, not a repository bench): a behavioural
stand-in for vref_amp replaced the real one. It used the real bias diode and tail, resistive loads, and a
current-limited transconductor into PG (40 uA, clipped at the rails). At all 12 points VREF settled within
0.1% at 18.8 to 37.8 us. The kick after start was at most 0.024 nA. With an adverse amplifier offset of 5 mV, 20 times the budgeted sigma, it still started at every
point.

## Open

- The overshoot that follows from the VREF lag. The loop must recover from 1.4 to 3.7 times the nominal
  current without dropping back under the release threshold, which is 0.92 at -40 C.
- The top-cell change that passes VREF to Xstart.
- The amplifier's output stage sets how strong MNKS must be. A current-limited second stage would let the
  kick shrink.
