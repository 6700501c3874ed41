# Output noise

VREF = (M4/M1) R4 I = 4 R4 I, so every source that moves the leg current I reaches VREF through the core's
gain, and all of it is filtered by the output pole R4 (C1 + 10 pF): 96 kHz at tt, 85 kHz at slow_cold,
108 kHz at fast_hot (noise_units). The gains, from the architecture's equation (1) linearised about the
operating point (`model/noise.py`, `core_gains`; tt):

| source | gain to VREF |
|---|---|
| amplifier input offset (A against SENSE) | -20.5 V/V |
| VEB of Q1 / Q2 (8) / Q3 | +14.0 / -9.2 / -4.0 V/V |
| current into A (M1, R2a) / B (M2, R2b) / E3 (M3) | 3.09 / -6.58 / -0.51 R4 |
| current into OUT (M4, R4) | R4 |
| current into the trim tap SENSE (the divider Rd) | -23.3 R4 |

The architecture's error-budget form of the offset gain, (M4/M1) R4 (1/R1' + (1 + 1/ln 8)/Rp), gives 17.2
here; the linearised equations give 20.5 because they keep the pnps' emitter resistance and the R3 paths.
An offset gain of 20 makes the core's input-referred sources, not R4 or the bank, set the noise:

- **Q1's flicker noise** leads. The kit's pnp_05v5_W3p40L3p40 has KF = 4.94e-11, AF = 1.30 on its base
  current; at about 0.9 uA its VEB noise is 128 nV/rtHz at 1 kHz and 12.7 uV/rtHz at 0.1 Hz, and its flicker
  corner against the shot noise lies near 70 kHz (noise_pnp, tt). Through a gain of 14 that is 1.8 uV/rtHz at VREF
  at 1 kHz. Q2's eight devices add 0.95 uV/rtHz through a gain of 9.
- **The amplifier**: 65 nV/rtHz input-referred at 1 kHz, 3.0 uV/rtHz at 0.1 Hz (noise_amp, tt), mostly the
  input pair (W = 50, L = 20, 0.5 uA each, in weak inversion) and the load mirror.
- **The trim divider Rd**: the tap SENSE sits a (1 - a) Rd = 108 kOhm from the divider's ends, and its
  4kTR there enters the amplifier's input: 0.87 uV/rtHz at VREF, the largest resistor.
- R4 itself is 46 nV/rtHz at VREF, and the whole PMOS bank (M1..M4 with their degeneration strings) 0.35
  uV/rtHz; of the bank, M2 weighs most (its current into B has twice M1's gain).

## Figures (extracted core)

`make noise` (44 s on this machine, three ngspice runs at a time): `signoff sim noise/goolev.toml noise
--corner C` for the whole IP, with the **extracted core** (vref_core's layout, as the sign-off simulates it)
and the other five cells' schematics, VREF loaded with 10 pF, the supply through 1 Ohm and the trim pins at
code 32 behind 1 kOhm (benches/include/dut.spice). Noise in uV rms; density at VREF in nV/rtHz; the
model's figures (below) in brackets.

| corner | 0.1..10 Hz | 10 Hz..10 kHz | 10 Hz..100 kHz | at 1 kHz | at 0.1 Hz |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 143.0 (144.1) | 241.2 (242.1) | 482.9 (528.7) | 2673 (2684) | 213,000 |
| slow_cold (ss, 1.62 V, -40 C) | 152.3 (153.7) | 240.4 (240.0) | 461.0 (479.5) | 2699 (2701) | 227,000 |
| fast_hot (ff, 1.98 V, 125 C) | 129.7 (130.5) | 248.6 (249.3) | 527.8 (602.0) | 2696 (2702) | 194,000 |

143 uV rms over 0.1..10 Hz is about 0.9 mV peak to peak (6.6 sigma), 0.09% of VREF. The specification
sets no noise limit; its later buffered low-noise output is where a filter would go, since nearly all of
the noise lies below the output pole.

The same run at tt with the schematic core (`signoff sim noise/goolev.toml noise noise_units noise_bank
noise_pnp noise_amp --corner tt --schematic -j 3 --out build/noise-schematic/sim`, then `python3
scripts/noise.py build/noise-schematic/sim build/noise-schematic tt`): 143.0, 241.2 and 484.2 uV rms,
2673 nV/rtHz at 1 kHz; the layout adds 0.8% over 10 Hz..100 kHz and nothing below.

Shares of the noise power by device group, tt, extracted core (`build/noise/contributions.json`):

| group | at 1 kHz, nV/rtHz | 0.1..10 Hz | 10 Hz..10 kHz | 10 Hz..100 kHz |
|---|---|---|---|---|
| Q1 | 1775 | 69.9% | 37.6% | 12.6% |
| Q2 (8 devices) | 950 | 19.8% | 10.8% | 3.8% |
| Q3 | 410 | 3.7% | 2.0% | 0.7% |
| input pair MN1 + MN2 | 1146 | 4.6% | 22.4% | 35.9% |
| amplifier, rest (vref_amp) | 670 | 1.6% | 7.3% | 12.9% |
| Rd, the trim divider | 867 | 0.0% | 12.9% | 20.6% |
| R3b / R3a / R1 | 355 / 210 / 235 | 0.0% | 3.9% | 6.1% |
| bank M1..M4 and strings RS1..RS4 | 351 | 0.3% | 2.1% | 3.2% |
| R4 | 46 | 0.0% | 0.04% | 0.07% |
| all resistors | 1050 | 0.05% | 18.9% | 32.7% |

At slow_cold and fast_hot the order is the same (Q1 68..70% of 0.1..10 Hz; the resistors 17.5..19.6% of
10 Hz..10 kHz, 29..34% of 10 Hz..100 kHz).

## The poly resistors make noise

The kit's res_high_po is a subcircuit of two R elements with a model (head and body), and ngspice gives
them thermal noise and no flicker noise. Two checks, both in `make noise`:

- one unit resistor (res_high_po_1p41, L = 18 um) in a tiny deck, noise_units: its density squared is
  4kTR within 2e-6 at each corner (8.56 nV/rtHz at 4423 Ohm, tt); the script fails past 1e-3;
- per device in the whole IP's .noise (`.noise ... 1` writes every generator's density): the resistors
  carry 18.9% of the noise power over 10 Hz..10 kHz and 32.7% over 10 Hz..100 kHz at tt (table above);
  silent resistors would have read about 10% and 18% low in rms there. Below 10 Hz they matter little
  (0.05%), since the flicker noise of the pnps and the amplifier leads.

## The model

`model/noise.py` sums the main sources, each through its gain (the table above) and the output pole:

    S_VREF = |H|^2 [4kT R4 + (N4 R4^2 + N1 G_A^2 + N2 G_B^2 + N3 G_E3^2) S_u
                    + G_os^2 S_amp + G_Q1^2 S_Q1 + G_Q2^2 S_Q2 + G_Q3^2 S_Q3 + sum G_R^2 4kT/R]

with the resistors R1, R2a, R2b, R3a, R3b and Rd's two parts about the tap. Its inputs come from block
runs at each corner (benches/blocks/noise_*.sp, in the same `make noise`; schematic devices, the input pair
and a bank unit written as in xschem/vref_core.sch), none from the whole IP's .noise: the unit resistor, R4, the output pole, Rd and the
tap (noise_units); one degenerated bank unit's drain current noise at the unit current VREF/(8 R4)
(noise_bank); the VEB noise of Q1, of Q2's eight devices and of Q3 on ideal currents that the block
settles on equation (1) (noise_pnp); the input-referred noise of the input pair with vref_amp, biased as in
the core, A and SENSE at Q1's VEB, PG at a bank unit's level (noise_amp). The unit counts are read from the
simulated netlist, and the script fails if a block deck states other counts.

How close, by the same groups (tt; uV rms over 0.1..10 / 10..10k / 10..100k Hz, nV/rtHz at 1 kHz):

| term | whole IP (extracted) | model |
|---|---|---|
| pnps Q1..Q3 | 138.3 / 171.3 / 201.7 / 2055 | 139.4 / 172.8 / 207.2 / 2071 |
| amplifier (pair and vref_amp) | 35.8 / 131.6 / 349.6 / 1328 | 35.9 / 132.2 / 386.6 / 1333 |
| core resistors (R1, R2, R3, Rd) | 3.2 / 99.9 / 255.5 / 1002 | 3.2 / 100.3 / 279.5 / 1006 |
| bank M1..M4 | 7.2 / 34.6 / 86.8 / 351 | 7.2 / 34.7 / 94.2 / 353 |
| R4 | 0.1 / 4.6 / 12.7 / 45.6 | 0.1 / 4.6 / 12.8 / 46.1 |
| not in the model (trim switches, M5, start-up) | 0.6 / 17.8 / 46.6 / 179 | |

The sum is within 1% of the whole IP over 0.1..10 Hz, within 0.4% over 10 Hz..10 kHz and within 0.5%
at 1 kHz at every corner. Over 10 Hz..100 kHz it reads 3% (slow_cold), 8% (tt) and 13% (fast_hot) high:
the core's sources reach VREF only within the loop's bandwidth (unity gain at 57..66 kHz at slow_cold and
fast_hot, benches/blocks/amp_loop.sp, schematic), which the model, filtered by the output pole alone, leaves
out. A first estimate of three terms alone (R4, M4 with M1's
noise mirrored by 4, and the amplifier at the budget's gain of 17.2; `three_term_density`) gives 30.4,
112.8 and 329.1 uV rms and 1138 nV/rtHz at tt: 4.7 times low over 0.1..10 Hz, because it has no pnp.

## How the runs are made and checked

benches/noise.sp runs the transient of a 10 us supply ramp and requires the right branch (VREF within
1.0 V +-6%, settled under 0.5 mV peak to peak over 90..100 us, supply current within 19.8 uA +-30%); it
then sets the nodesets of the top cell's nets to the transient's last values (alterparam, reset) and runs
the .op, which must agree with the transient within 1 mV and hold the supply current in range, so the
noise run starts from the settled right branch and never from the zero state; otherwise it prints no
figure and `make noise` fails. ngspice refuses .noise under KLU, the configuration's solver: every .noise
deck sets `option sparse` first. `scripts/noise.py` then fails on any of: a missing or garbled file or
figure; a negative, nan or zero density; device densities that do not add up to the total within 1e-6; a
noise run whose supply-to-VREF gain differs from an .ac run's at the same point by more than 0.1% (found
within 5e-11); its own integral against ngspice's total over 0.1 Hz..100 kHz beyond 0.1% (found within
1.1e-4); a core device of no known function; the block decks' unit counts against the netlist. The
integration takes each segment between points as a power law, exact for white and 1/f densities
(tests/test_noise.py).

Not run: the noise at other trim codes, over mismatch samples, at the crossings of the ranges, or at
1.62 V and 1.98 V at one process corner; the noise of the start-up's transient; the loop's bandwidth in
the model.
