# VREF pin: output impedance and settling

VREF is the drain of M4 (8 units of the degenerated PMOS bank, in `vref_core`, carrying 4 I) into
`vref_out`: R4, 29 res_high_po_1p41 units of L = 18 um in series, and C1, one cap_mim_m3_1 of 38 x 38 um.
The pin also carries the gate of the start-up's comparator (MNB in `vref_startup`) and its wiring. It is
not buffered: its impedance is R4 in parallel with M4's output resistance and with C1, the load and the
drain and wiring capacitance. It drives comparators and a sampling ADC's input gate, rated 10 pF in all.

Hand values at tt: R4 = 29 x 4.42 kOhm = 128.2 kOhm; C1 about 2.9 pF (its schematic comment); with the
rated 10 pF the pole is 1/(2 pi R4 (C1 + 10 pF)) = 96.3 kHz, tau = 1.65 us; a DC sink I moves VREF by
I R4, 0.256 mV (0.026%) at 2 nA and 1.28 mV (0.13%) at 10 nA; an empty sampling capacitor Cs takes
VREF Cs / (Cs + C) at once, and R4 gives the charge back with the pin's time constant.

## Runs

Every figure below is from the **extracted core**: `plots/goolev.toml` includes `signoff/goolev.toml`, so
vref_core is its drawn layout extracted and the other five cells are their xschem schematics. The benches
drive the top cell as every sign-off bench does (`benches/include/dut.spice`: supply through 1 Ohm, trim
pins at code 32, untrimmed, behind 1 kOhm, the rated 10 pF on VREF). Each first checks the right branch
(VREF within 1.0 V +-6% and settled after the 10 us supply ramp, supply current within +-30% of nominal)
and prints no figure off it.

| bench | command (from the project root, after `make netlist layout kit`) | time |
|---|---|---|
| vref_zout | `signoff sim plots/goolev.toml vref_zout --corner tt --at vdd=1.8 --out build/appnote/zout_tt` | 16.9 s |
| vref_zout | `... vref_zout --corner slow_cold --at vdd=1.62 --out build/appnote/zout_slow_cold` | 20.7 s |
| vref_zout | `... vref_zout --corner fast_hot --at vdd=1.98 --out build/appnote/zout_fast_hot` | 16.8 s |
| vref_loadstep | `... vref_loadstep --corner tt --at vdd=1.8 --out build/appnote/step_tt` | 50.1 s |
| vref_loadstep | `... vref_loadstep --corner slow_cold --at vdd=1.62 --out build/appnote/step_slow_cold` | 49.0 s |

Times are wall-clock on 8 shared cores, two runs side by side in the order of the table (the last alone).

`benches/vref_zout.sp`: a transient to 140 us; after the 90..100 us settling check it sinks 2 nA from 100
us and 10 nA from 120 us (10 ns edges), and reads the settled levels over 115..120 and 135..140 us. Then,
with no load, `.op` (which must agree with the transient within 1 mV), `.tf` for the pin's small-signal
DC resistance, and `.ac` from 1 Hz to 10 MHz with 1 A of AC injected into VREF, so |Z| reads as
|v(vref)|; the pole is where |Z| falls 3 dB under its 1 Hz value. The `.tf` and 1 Hz figures must agree
within 1%. A separate copy of `vref_out`, forced to 1.0 V, gives R4 (DC) and C1 (at 100 kHz) alone.

`benches/vref_loadstep.sp`: one transient to 200 us, time steps of 20 ns at most, so every settling time
reads to 0.02 us. (a) 10 nA sunk from VREF by the bench's current source from 100 to 130 us, 10 ns edges.
(b) at 160 us, a 1 pF capacitor, held at 0 V by a 1 kOhm reset until 159.9 us, joins VREF through 1 kOhm
for 1 us, then is cut off. The switch is a conductance stepped by a pwl (a B source, 10 ns edges), not
a kit nfet_01v8: with its gate at VDD an nfet_01v8 passing 1.0 V sees VGS = 0.62 V at slow_cold, 1.62 V,
under its threshold with 1 V of source-to-body bias, so it would not act as the 1 kOhm that the case
names (an operating point in passing, plain ngspice with `build/kit/` headers, not kept: W = 1 um, L =
0.15 um, 1 mV across, gave 78 kOhm at tt, 1.8 V and 1.1 GOhm at slow_cold, 1.62 V); an ADC's sampling
switch there needs a boosted gate or a transmission gate. Each settling time is
the last time outside the band, counted from the event's edge: for the load's on edge, the band is
about the loaded level (125..130 us); for its off edge and the kick, about the level before the event
(90..100 and 150..160 us). The bands are 0.1% and 0.01% of the level before the step (0.995 mV and
0.0995 mV). A time is printed only if the level was settled to a tenth of the 0.01% band before the event
and VREF settled at least 5 us before the window's end.

`tests/test_vref_output_benches.py` runs both decks as written on a stand-in of known answer
(`tests/cases/vref_rc_standin.spice`: a current into R parallel C) at two values of R, and checks that an
off-branch or unsettled stand-in prints no figure (`python3 -m pytest -q tests/test_vref_output_benches.py`,
under 2 s).

## Figures (extracted core)

Code 32 (untrimmed): VREF 0.99459 V at tt, 0.99540 V at slow_cold, 0.99182 V at fast_hot. The trim moves
VREF by +-5% and M4's current with it, not R4, so the impedance should move little; the code-0 copy of
the slow_cold run (last section) shifted by 1.3933 mV under 10 nA, against 1.3931 mV at code 32.

**Impedance of the pin**, the rated 10 pF in place (vref_zout; tt 1.8 V, slow_cold 1.62 V, fast_hot
1.98 V):

| corner | DC (.tf) | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | pole | R4 alone | C1 alone |
|---|---|---|---|---|---|---|---|---|---|
| tt | 126.90 kOhm | 126.89 kOhm | 126.29 kOhm | 87.83 kOhm | 11.91 kOhm | 1.199 kOhm | 96.19 kHz | 128.28 kOhm | 2.960 pF |
| slow_cold | 139.30 kOhm | 139.30 kOhm | 138.50 kOhm | 90.38 kOhm | 11.58 kOhm | 1.165 kOhm | 86.57 kHz | 140.90 kOhm | 3.317 pF |
| fast_hot | 115.57 kOhm | 115.57 kOhm | 115.11 kOhm | 84.54 kOhm | 12.23 kOhm | 1.232 kOhm | 107.12 kHz | 116.77 kOhm | 2.621 pF |

|Z| at 1 Hz equals the .tf figure to the printed digits at each corner. The magnitude curve is in each
run's `vref_zout.txt` (not committed).

**DC shift under a DC sink** (vref_zout, the transient's settled levels):

| corner | 2 nA | 10 nA | (VREF at 0 - at 10 nA) / 10 nA |
|---|---|---|---|
| tt | 0.2538 mV (0.026%) | 1.2689 mV (0.128%) | 126.89 kOhm |
| slow_cold | 0.2785 mV (0.028%) | 1.3927 mV (0.140%) | 139.27 kOhm |
| fast_hot | 0.2311 mV (0.023%) | 1.1557 mV (0.117%) | 115.57 kOhm |

**Settling** (vref_loadstep; tt 1.8 V and slow_cold 1.62 V, the sign-off's slowest start-up):

| case | figure | tt | slow_cold |
|---|---|---|---|
| (a) 10 nA on | shift of the settled level | 1.269 mV | 1.393 mV |
| | within 0.1% / 0.01% of the loaded level | 0.41 / 4.13 us | 0.63 / 4.71 us |
| (a) 10 nA off | back within 0.1% / 0.01% of the level before the step | 0.41 / 4.13 us | 0.63 / 4.71 us |
| (b) 1 pF kick | dip | 69.33 mV | 67.62 mV |
| | the 1 pF at the end of its 1 us | 0.9543 V (40.3 mV under VREF) | 0.9536 V (41.8 mV under) |
| | back within 0.1% / 0.01%, from the connect edge | 6.96 / 9.70 us | 7.64 / 10.24 us |
| | gate line PG, peak to peak | 0.91 mV | 1.06 mV |
| | start-up's X at most (0.0168 / 0.0136 V before; the injection turns on near VDD/2) | 0.025 V | 0.027 V |

With 10 nA the settled level itself lies 0.13% (tt) to 0.14% (slow_cold) under the unloaded one, outside
the 0.1% band of the level before the step: the on edge can only settle to the loaded level.

## Against the hand values

- **DC resistance.** R4 alone is 128.28 kOhm at tt, 0.08% over the hand 29 x 4.42 kOhm = 128.18 kOhm.
  The pin reads 126.90 kOhm, 1.1% lower: M4's output resistance lies in parallel, 11.8 MOhm by
  1/(1/126.90 - 1/128.28) kOhm (12.3 MOhm at slow_cold, 11.2 MOhm at fast_hot, from the same two
  figures). The DC shifts are that resistance times the load: 10 nA x 126.90 kOhm = 1.269 mV, as printed;
  the pin is linear to 10 nA (the 10 nA slope and the .tf figure agree within 0.03%).
- **Output pole.** Hand R4 (C1 + 10 pF) gives 96.3 kHz; the pin's pole is 96.19 kHz at tt; with the cell's
  own R4 and C1, 1/(2 pi R4 (C1 + 10 pF)) is 95.7 kHz (84.8 at slow_cold, 108.0 at fast_hot, against 86.57
  and 107.12). At 10 MHz the pin's |Z| is that of 13.27 pF (13.66 pF at slow_cold, 12.92 pF at
  fast_hot): C1 + 10 pF and 0.30..0.34 pF of M4's drain, the comparator's gate and the wiring, extracted
  in the core, estimated outside it. The pole reads 1.8% (tt), 3.5% (slow_cold) and 0.5% (fast_hot) above
  1/(2 pi R C) with the DC resistance and that capacitance, so the pin is close to, not exactly, one RC
  near its pole. The kick shows VREF reaching the gate line PG through M4's gate-drain capacitance, where
  the loop answers; that is a likely cause, which no run here separates.
- **Load step.** From tau = 1/(2 pi f_pole), 1.655 us at tt and 1.838 us at slow_cold, a single pole
  gives tau ln(1.269 mV / 0.995 mV) = 0.40 us and tau ln(1.269 / 0.0995) = 4.21 us at tt (0.62 and 4.85 us
  at slow_cold), against 0.41 / 4.13 and 0.63 / 4.71 us: the step is first order within the 20 ns
  reading.
- **Kick.** Charge sharing with the 13.27 pF seen at high frequency gives a dip of 0.99459 V x 1 / 14.27 =
  69.7 mV (67.9 mV at slow_cold), against 69.33 and 67.62 mV. One pole, with a time constant of R (C + 1 pF)
  while connected and tau after, would give 7.11 / 10.92 us at tt and 7.86 / 12.09 us at slow_cold; the pin is
  back sooner, 6.96 / 9.70 and 7.64 / 10.24 us. In the tt run (PG in `vref_loadstep.txt`) PG falls
  0.52 mV at the connect edge, lies 0.39 mV high at 0.9 us and up to 0.08 mV low between 3 and 8 us: M4
  gives more current in the tail than R4's share, and VREF undershoots by 3 uV near 15..20 us, inside the
  0.01% band.

## What it means for the load

- A comparator's gate draws no DC; a DC load of 2 nA stays within 0.03% at every corner, 10 nA does not
  stay within 0.1% (0.12..0.14%).
- A sampled load of Cs at a rate fs draws Cs VREF fs on average (hand arithmetic): 1 pF at 10 kS/s is 10 nA,
  1.27 mV low at tt.
- At the end of its 1 us window the 1 pF holds VREF 40 mV (4%) low: an ADC that samples VREF through this
  pin for 1 us sees that error, and VREF needs 9.7 us (tt) to 10.2 us (slow_cold) before the next sample to
  be back within 0.01%. A sample within 0.01% of VREF needs a capacitance on the pin of about 10^4 Cs
  (hand arithmetic; 10 nF for 1 pF), or the buffered output that the specification leaves to later work.
- The dip does not reach the start-up: its comparator (VREF against VA + about 5 VT) releases the
  injection into A near 0.90 of the nominal core current at -40 C, code 32 (doc/design/vref_startup.md),
  about 0.898 V at slow_cold, and the 1 pF kick takes VREF down to 0.928 V there. Two edited copies of
  the slow_cold run deck (`build/appnote/step_slow_cold/spec/vref_loadstep/slow_cold_vdd_1.62/run.sp`
  with code 0, or a 2 pF capacitor, the branch window opened to 0.88 V and X written out), run once in plain ngspice and not kept
  as benches, dipped VREF by 64.7 and 126.4 mV, both under the comparator's DC release for under 1 us;
  X rose to 0.050 and 0.061 V at most, far from where the injection turns on, and VREF was back within
  0.01% after 10.60 and 10.91 us.
