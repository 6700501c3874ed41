# Review table

One row a finding of the plan's design review (R1..R13), with the test or run that closes it and its
result. Figures come from the schematic (xschem netlists with the kit's models) unless a row says
otherwise, and name the bench or deck and corner that made them. A finding whose part is not built, or
whose test has not been run, says so.

Runs named "sign-off" are `signoff run signoff/goolev.toml` from `make test` (schematic). "Step 1" marks the
findings that this step owes; the others are owed by later steps and say how far they have come.

| # | finding (short) | test or run that closes it | result | status |
|---|---|---|---|---|
| R1 (step 1) | R2/R1 and R4/R2 set for an uncompensated core leave 200 ppm/C after trim | tc at tt at the searched code (sign-off); `make tc-codes`: TC and VREF of codes 0..63 at tt (sweeping the code sweeps R1's effective weight); `make core-sizing`: R1 and R3 swept with an ideal amplifier | searched code 35: 9.67 ppm/C, VREF 0.99964 V. tc-codes: code 32 12.9 ppm/C (VREF 0.9946 V), code 34 8.7 ppm/C (0.9980 V), the least of the swept codes; 173 and 133 ppm/C at codes 0 and 63. The zero-TC VREF lies at about code 34, inside the trim span and two codes from 1.000 V. core-sizing: zero TC at R1 near 89.5 kOhm, VREF 0.992 V | closed |
| R2 | offset gain about 15, mirror error constant in T; yield 65..73% | mc at slow_cold printing each sample's code and TC (sign-off); a +0.5% width step on M2 in the tc bench | mc: each sample prints code and TC; yield 0.80, TC sigma 12.4 ppm/C. The M2 width step was not run | open (step 2) |
| R3 | XTI of Q1 tied to its IS draw: about 13 ppm/C sigma that the trim cannot touch | mc at slow_cold; a split of the TC sigma by source | mc run (above); the split by source was not run | open (step 2) |
| R4 (step 1) | a series tap string of sub-unit segments makes the TC depend on the code through the resistor heads | trim bench, all 64 codes at three corners (sign-off); tc at codes 0, 32, 63 at tt (`make tc-codes`) | every resistor is the one unit; the 63 segments are whole units in five groups of series strings with bypasses (doc/design/vref_trim.md). Trim rows met at all three corners. tc-codes: 173, 12.9, 133 ppm/C at codes 0, 32, 63: codes 0 and 63 put VREF 5% off the zero-TC balance, which gives about 3300 x 5% of slope whatever the resistors; read as "each within the TC row" this test holds only at the code a part trims to, and the project reads it that way | closed (with that reading) |
| R5 (step 1) | the lift of B over A makes the trim steeper and uneven | trim bench at three corners, VREF of all 64 codes, largest step, both spans (sign-off) | up 5.31..5.33%, down 5.48..5.49%, largest step 0.1751..0.1756% (smallest 0.168% at tt); graded segments, law error within +-0.02% (doc/design/vref_trim.md) | closed |
| R6 (step 1) | 0.1% settling alone exceeds 50 us with 10 pF at slow_cold | startup at slow_cold and fast_hot, both supplies, 10 pF (sign-off) | fast_hot 45.7 and 33.4 us; slow_cold 60.7 and 54.9 us. The output filter itself is within budget (tau about 3.4..3.9 us); the misses come from a collapse after the first release and a second kick (doc/notes/startup-release-overshoot-collapse.md) | open (row pending) |
| R7 (step 1) | a bare triode release spreads 5x and releases inside the false region or never | release share and kick current after start over {ss, tt, ff} x {1.62, 1.98 V} x {-40, 125 C}; 200 seeds at slow_cold | block decks `benches/blocks/startup_release_*.sp`: release at 0.91..0.93 of nominal at -40 C and 0.65..0.67 at 125 C (false region ends near 0.45); kick current after start at most 0.024 nA; off state into PG at most 0.057 nA; 20 seeds at slow_cold 1.62 V all started (doc/design/vref_startup.md). The 200-seed run was not made; the sign-off mc started all 50 samples at -40 C | open (200 seeds) |
| R8 (step 1) | benches can pass on a wrong branch | each figure only on the right branch (benches/include/dut.spice); a copy of the project with both kick transistors of the start-up cut from PG, run outside CI with `signoff sim` at tt | the copy stays in the zero state (VREF 2..6 uV): startup, psrr and idd give no value, so their rows fail. The planted fault entries come with the faults (pending) | closed by a run outside CI; fault entry pending |
| R9 | second-stage pole and SENSE pole against the UGB | loop at the six corner-supply points; .ac of the PG, SENSE and A poles | PM 64.8..69.5 deg, GM 17.4..18.8 dB (sign-off); UGB 58..63 kHz, SENSE pole 189..239 kHz (3.0..3.8 x UGB, plan 5 x), A pole 0.97..2.2 MHz (`benches/blocks/amp_loop.sp`, with the trim stand-in) | open (SENSE pole) |
| R10 (step 1) | a strong-inversion bank leaves the second stage no room at ss, 1.62 V, -40 C | amp_op at slow_cold with the bank's margins beside it (sign-off) | least margin 140.8 mV (MN5), input pair 192/195 mV from its ports; PG 0.176 V, under the 0.3 V budget, VDD - VREF 0.62 V | row met; PG budget open |
| R11 (step 1) | amp_saturation cannot use device probes once the core is extracted | amp_op measures the pair from its ports and a bench replica; run once on the schematic and once on the extracted core | `signoff sim signoff/goolev.toml amp_op --corner slow_cold`, with and without `--schematic` (KLU): extracted core 136.72 mV (MN5), MN1/MN2 191.97/194.46 mV from their ports; schematic 140.81 mV (MN5), MN1/MN2 192.18/194.61 mV. The row's figure moves by 4.09 mV, the pair's by 0.21/0.15 mV, within the 10 mV asked; PG is 0.172 V against 0.176 V (the bank unit drawn as one finger, doc/design/vref_core_layout.md) | closed |
| R12 (step 1) | a binary search by alterparam and reset re-expands the netlist at each step | trim pins set with alter in the search; the whole of CI timed once | the search uses alter (one alterparam and reset for the chosen code only); the whole of .ci/run from a clean clone with an empty HOME took 806 s (13.4 min) on 8 cores, of which the spec check 803 s | closed (under 30 min) |
| R13 (step 1) | Q3's emitter resistance eats the compensation unless IQ3 is large | core and comp at tt, .dc temp, IQ3(T); R3 swept (`make core-sizing`, ideal amplifier and mirror) | M3 = 2u. IQ3 1.74..1.75 uA over -40..125 C with the leg current 2.11..1.93 uA; least TC over R1 for R3 = 60..120 kOhm: 12.6, 7.2, 7.1, 7.4, 6.4, 51.8 ppm/C (R1 in 0.5..1 kOhm steps, so upper bounds), against the hand estimate of about 2; R3 = 80 kOhm chosen | closed (floor about 7 ppm/C, not 2) |
