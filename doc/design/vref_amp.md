# vref_amp: the error amplifier

The input pair (MN1: gate A, drain D1; MN2: gate SENSE, drain D2; sources TAIL; nfet_01v8_lvt W=50 L=20
nf=4, 1000 um2 each) is in vref_core; this cell is the rest of a two-stage Miller op-amp. Schematic
`xschem/vref_amp.sch`, netlisted by `make build/netlist/vref_amp.spice`. Ports, in order:
`VDD VSS D1 D2 TAIL IB PG`.

Every figure below is from the schematic (xschem netlists of all six cells, kit models) through the
block benches named beside it, run with the cells as they stand now (the trim cell with its switch tree at
code 32, the start-up of `doc/design/vref_startup.md`, M4 = 8u into R4 of 29 units), or from the sign-off
benches (`signoff sim`).

## 1. Topology

```
 VDD ──┬────────────┬──────────────┬───────────────┬──────────┐
      MP3 ◄──────── MP4            MPD ─────────── MPL         │
  (diode)│          │          (diode)│         s5 │          │
        D1 ──MNC──► D2 ──────────────────────── MP5 (gate D2)  │
        │ (clamp)   │ └── CC ── RZ ──┐            │           │
   MN1 (core)  MN2 (core)            └─────────── PG ── to the PMOS bank
        └──TAIL─────┘                             │
           MT                      MNL (nbp)     MN5 ◄─ RF ── IB
 IB ──── MB (diode) ── gates of MT, MNL; of MN5 through RF
```

- **First stage**: the core's pair into a PMOS mirror (diode MP3 on D1, output MP4 on D2), tail MT.
- **Second stage**: PMOS common-source MP5 (gate D2) into the NMOS sink MN5, output PG. PG follows
  +(SENSE - A), so the core's loop through SENSE stays negative.
- **Compensation**: Miller CC in series with RZ, D2 to PG.
- **Bias**: all from IB (1 uA from the bank's M5). MB is the diode; MT (1.5 uA) and MNL (0.25 uA) take
  their gates from it directly, MN5 (3.5 uA) through RF.
- **Three large-signal parts** (section 3.3): MPL limits MP5's current to a multiple of IB; MNC clamps
  D2 to D1 minus a threshold when the mirror has no bias; RF filters MN5's gate.
- **The start-up acts on D1 and D2** (section 3.3): while its zero-state kick is on, it pulls the mirror's
  gate line D1 down and ties D2 to D1, so the amplifier is biased and balanced when the kick ends.

## 2. Sizes and why

| device | size | why |
|---|---|---|
| MB, MT, MN5 | nfet_01v8 W=32 L=4, mult 2, 3, 7 | one unit at 0.5 uA, weak inversion: VDSAT of MT 0.061 V at ff, 125 C, where TAIL is 0.117 V (margin 56 mV). MT = 1.5 uA: gm of the pair with CC sets the UGB; the start-up settles faster than with 1 uA. MN5 = 3.5 uA: gm of MP5 |
| MNL | nfet_01v8 W=16 L=4 | 0.25 uA, the reference of MP5's current limit |
| MPD | pfet_01v8 W=2.5 L=2 | diode of that reference |
| MPL | pfet_01v8 W=240 L=2 nf=12 | MP5's current limit, 96 x MPD: 24 uA at IB = 1 uA, in triode (10..13 mV) in operation. It scales with IB |
| MP3, MP4 | pfet_01v8 W=200 L=12.5 nf=10 | weak inversion, W/L = 16 (MP5's density, so D2 = D1 at balance); VSG 1.12 V at ss, -40 C leaves the pair 192 mV over VDSAT at 1.62 V (amp_sat.sp). 2500 um2: sigma(dVT) 0.17 mV, the load's share of the trimmed-TC spread falls by area (7.7 ppm/C measured with 1600 um2 and the W=300 pair); 3600 um2 slowed the start-up to 44.6 us (`doc/design/mismatch-split.md`) |
| MP5 | pfet_01v8 W=85 L=1.25 nf=5 | weak inversion, gm 55..68 uS; short L keeps its gate at 0.4 pF. Its density matches the load's, so D2 = D1 at balance and there is no systematic offset; 85 um (not 8 x 160/10 x 1.25) is the width that centres it at every corner (section 3.2) |
| MNC | nfet_01v8_lvt W=1 L=1 | clamp from D1 to D2, off in balance (VDS -2..-3 mV) |
| CC | cap_mim_m3_1 4 x 26 x 26 um | about 5.5 pF: UGB 57..66 kHz, PM 70.0..75.0 deg, GM 15.5..16.7 dB at slow_cold and fast_hot (`benches/blocks/amp_loop.sp`, schematic, with the load W=200 L=12.5); 8 units slowed the start-up at ss, 125 C past the row (`doc/notes/amp-cc-startup-hot.md`) |
| RZ | 40 units res_high_po_1p41 L=18 in series (0.18 MOhm) | left-half-plane zero 1/(2 pi CC (RZ - 1/gm5)), near 180 kHz, just under the core's SENSE pole (189..238 kHz). 40, not 36: M4 = 8u adds about 3 pF to PG and took 2 deg of phase margin (`doc/notes/loop-m4-pg-load.md`) |
| RF | 70 units in series (0.31 MOhm) | with MN5's gates (3.9 pF) a low-pass near 130 kHz on the path PG - M5 - IB - MN5 - PG |
| Cw1..Cw4 | 5, 10, 10, 5 fF | wire-load estimates of z, ibf, s5, nbp (ideal C) |

Current of the amplifier (IB + MT + MN5 + MNL, `amp_sat.sp`): 6.04 uA at tt, 1.8 V; 5.30..6.75 uA over the
seven points. Supply current of the whole reference at tt: 19.8 uA (sign-off idd bench; 15.9 uA before
M4 went from 4u to 8u).

## 3. Measured (schematic)

The tables of this section were run before the load went to W=200 L=12.5 (the pair W=50 L=20 and CC of 4
units in both); the figures of the present sizes are in the README (sign-off run, extracted core),
`doc/crossings.md` and `doc/design/mismatch-split.md`, section 5.

### 3.1 Loop (`benches/blocks/amp_loop.sp`)

The loop is broken at PG by double injection (Middlebrook); the formula lines are checked against a circuit
with a known return ratio by `benches/blocks/amp_loop_check.sp` (error 1.2e-11; with the two runs swapped,
2.4e2, so the check can fail). SENSE and A poles: -3 dB of v(node)/v(PGB) with the loop open at AC only.
PG load: the capacitance that the bank and start-up present to the amplifier at 10 kHz.

| corner | VDD | PM (deg) | GM (dB) | UGB (kHz) | gain at 10 Hz (dB) | SENSE pole (kHz) | A pole (kHz) | PG load (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 68.4 | 18.1 | 62.3 | 65.2 | 223 | 1279 | 11.4 |
| slow_cold | 1.62 | 65.1 | 18.8 | 58.3 | 60.5 | 189 | 1003 | 11.1 |
| slow_cold | 1.98 | 69.7 | 17.4 | 59.5 | 64.9 | 205 | 1090 | 11.0 |
| fast_hot | 1.62 | 68.3 | 18.6 | 62.8 | 65.6 | 235 | 2305 | 11.8 |
| fast_hot | 1.98 | 69.0 | 18.3 | 62.9 | 66.6 | 238 | 2327 | 11.7 |
| tt | 1.62 | 67.5 | 18.4 | 62.1 | 63.8 | 220 | 1235 | 11.4 |
| tt | 1.98 | 68.8 | 17.9 | 62.3 | 65.7 | 225 | 1321 | 11.3 |

The PG pole is not a single node's pole in a Miller stage. Computed from the simulated gm5 (59 uS at tt),
the PG load (11.4 pF), CC and the D2 node (about 0.6 pF), the second pole gm5 CC / (2 pi (C1 CL + CC (C1 + CL)))
is about 0.7 MHz. The SENSE pole, with the trim cell's tree at code 32, is 3.2..3.8 x UGB, under the 5 x of
review R9; the loop has the margins above with it. The sign-off loop bench gives PM 65.0..69.7 deg and GM
17.4..18.8 dB at the six corner points, and at the crossings (`make crossings`) PM 57.5 deg with ss fets
and low R and C at 1.62 V, -40 C (57.9 before M4 = 8u and RZ = 40), 60.5 deg at ff 1.62 V -40 C, GM 17.2 dB
or more.

### 3.2 Operating point (`benches/blocks/amp_sat.sp`)

Margins |VDS| - |VDSAT| at slow_cold, 1.62 V, -40 C (mV): MN1 192, MN2 195 (from the ports D1, D2, TAIL
and a replica of the pair in the bench, review R11), MB 523, MT 223, MN5 141, MNL 432, MP3 1080, MP4 1077,
MP5 1388, MPD 1083; least 141 (MN5), the same as before the start-up and M4 changes. MPL is in triode by design (VDS 10 mV) and MNC is off (VDS -2.4 mV):
neither is a gain device, and the bench prints them apart. Least margin at the other points: tt 165,
slow_cold 1.98 V 225, fast_hot 1.62 V 56 (MT), fast_hot 1.98 V 57 (MT). Crossings (`make crossings`, amp_op
deck): 42.6 mV at ss 1.98 V 125 C, 56.0 at ff 1.62 V 125 C, 124 and 214 with ss fets and low R and C,
71 and 73 with ff fets and high R and C, 146 at ff 1.62 V -40 C.

PG at slow_cold, 1.62 V is 0.176 V (review R10 asks the bank to keep it at 0.3 V or more; this is the bank's
VSG plus its degeneration, not this cell). MN5 is still saturated there, by 141 mV.

Systematic offset v(SENSE) - v(A): -0.047..+0.004 mV over the seven points (the start-up's released
devices on D1 and D2 leave it where it was).

Random offset, input-referred, from the kit's VT mismatch coefficients and the simulated gm at tt (an
estimate, not a Monte Carlo run): input pair sqrt(2) x 5.456 mV um / sqrt(1000 um2) = 0.244 mV; load MP3/MP4
sqrt(2) x 5.856 / sqrt(1600) = 0.207 mV times gm_load/gm_pair = 12.2/15.5, 0.163 mV; MP5 and MN5 enter
through the first stage's gain (about 200) and add under 0.01 mV. Amplifier total 0.29 mV.

### 3.3 Start-up from a 10 us supply ramp (`benches/blocks/amp_startup.sp`)

The amplifier's large-signal part of the start-up, as measured and repaired (`doc/notes/amp-mirror-gate-line.md`,
`doc/notes/amp-fast-limit-bias.md`, `doc/notes/startup-sense-lag.md`). With no bias, D1 (the gates of MP3
and MP4, about 25 pF) follows VDD through the ramp; the tail alone brings it down to VDD - VSG3 only after
10..20 us, and until then MP4 cannot source, MN2 pulls D2 low and MP5 drives PG up whatever the input says.
The start-up now pulls D1 down and ties D2 to D1 while its kick is on, so when the kick ends the mirror
conducts and MP5 sits at its balanced bias, limited by MPL: the loop takes over with nothing wound up.
MPL, MPD and MNL keep their sizes.

Time after which VREF stays within 0.1% of its final value (final = mean over 140..150 us, equal to the
.op within 1 mV); peak of VREF; peak-to-peak over the last 20 us.

| corner | VDD | t_settle (us) | VREF peak (V) | p-p, last 20 us |
|---|---|---|---|---|
| tt | 1.80 | 28.4 | 1.49 | 0.03 uV |
| slow_cold | 1.62 | 32.6 | 1.33 | 0.14 uV |
| slow_cold | 1.98 | 29.6 | 1.69 | 0.03 uV |
| fast_hot | 1.62 | 28.7 | 1.35 | 0.03 uV |
| fast_hot | 1.98 | 26.3 | 1.63 | 0.02 uV |
| tt | 1.62 | 30.5 | 1.34 | 0.03 uV |
| tt | 1.98 | 27.1 | 1.64 | 0.01 uV |

No relaxation and no second kick. The sign-off start-up bench gives 26.2..32.5 us at the six corner
points. VREF overshoots before it settles: the kick ends on the amplifier's bias IB, whose node must
first charge (`doc/design/vref_startup.md`).

### 3.4 PSRR (`benches/blocks/amp_psrr.sp`)

| corner | VDD | 10 Hz (dB) | 1 kHz (dB) | 100 kHz (dB) |
|---|---|---|---|---|
| tt | 1.80 | 56.2 | 45.7 | 12.5 |
| slow_cold | 1.62 | 48.6 | 42.2 | 11.3 |
| slow_cold | 1.98 | 57.0 | 44.9 | 12.4 |
| fast_hot | 1.62 | 52.7 | 46.3 | 13.4 |
| fast_hot | 1.98 | 59.0 | 47.2 | 13.7 |
| tt | 1.62 | 51.9 | 44.9 | 12.5 |
| tt | 1.98 | 57.6 | 45.9 | 12.7 |

Over the 40 dB limit everywhere, under the 55 dB target at tt. At 10 Hz and 1 kHz the figures are within
0.05 dB of those before the start-up and M4 changes; at 100 kHz the output filter passes more (R4 halved with M4 = 8u: 12.5 dB
at tt against 16.7). The 1 kHz path, split by device group (`doc/notes/amp-psrr-trim-path.md`): the PMOS
bank and this amplifier cancel to about 3.7 mV/V at slow_cold 1.62 V; the trim cell's estimated deep
n-well junction and its inverters put 5.4 mV/V in at SENSE, where the loop gain does not act. Without that
junction (a what-if copy) psrr is 46.1..54.0 dB over the six points. That junction's deep n-well now sits on
its own quiet bias in vref_trim (`doc/notes/psrr-crossing-trim-well.md`).

## 4. Open

- PSRR at 1 kHz under the plan's 55 dB (figures in the README): what is left is the remainder of the bank and
  this amplifier, which grows at 1.62 V, and the high trim pins' ripple through the tree's switch gates
  (`doc/notes/psrr-crossing-trim-well.md`).
- Load offset 0.16 mV against about 0.1: 0.1 mV needs about 2.7 times the load's area, and the mirror pole
  drops to about 60 kHz, under the UGB.
- Phase margin at the crossing of ss fets with low R and C, 1.62 V, -40 C: 57.5 deg, under the plan's
  60 deg target (row 45 deg).

## 5. How to run

From the project root, after `make netlist kit`, one corner per run, for example:

    AMP_KIT=build/kit/slow_cold.spice amp_vdd=1.62 amp_temp=-40 ngspice -b benches/blocks/amp_loop.sp
    AMP_KIT=build/kit/slow_cold.spice amp_vdd=1.62 amp_temp=-40 ngspice -b benches/blocks/amp_sat.sp
    AMP_KIT=build/kit/tt.spice amp_vdd=1.8 amp_temp=27 ngspice -b benches/blocks/amp_startup.sp
    AMP_KIT=build/kit/tt.spice amp_vdd=1.8 amp_temp=27 ngspice -b benches/blocks/amp_psrr.sp
    ngspice -b benches/blocks/amp_loop_check.sp

The points of the tables: tt 27 C, slow_cold -40 C, fast_hot 125 C, each at the supplies shown.
