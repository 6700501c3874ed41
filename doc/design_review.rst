Goolev design review table
==========================

Review of the plan (R1..R13)
----------------------------

Held on the first version of the plan, before any circuit existed, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - R2/R1 and R4/R2 set for an uncompensated core leave about 200 ppm/C after the trim
     - high
     - R4/R2 = (M1/M4)(1.000 V / bracket); R2/R1' from the core bench with R3 and M3 in place
     - tc at tt at the searched code (sign-off); ``make tc-codes`` (TC and VREF of codes 0..63 at tt);
       ``make core-sizing`` (R1 and R3 swept with an ideal amplifier)
     - closed. Searched code 35: 9.67 ppm/C, VREF 0.99964 V (first landing). tc-codes: code 32 12.9 ppm/C
       (0.9946 V), code 34 8.7 ppm/C (0.9980 V); the zero-TC VREF lies two codes from 1.000 V, inside the
       trim span. core-sizing: zero TC at R1 near 89.5 kOhm, VREF 0.992 V
   * - R2
     - the offset gain is about 15, not R4/R1, and a mirror error is constant in T: yield 65..73% by estimate
     - high
     - budget rewritten with these gains; sigma(Vos) <= 0.25 mV; a degenerated PMOS bank
     - mc at slow_cold printing each sample's code and TC (sign-off); a +0.5% width step on M2 in the tc
       bench (block run)
     - open with L2: the offset's gain measured on the schematic, 51 ppm/C of trimmed slope a mV at
       slow_cold (0.34 mV in series with MN2's gate, ``doc/design/mismatch-split.md``); ``make mm-step`` (tt,
       schematic, every mismatch off, the mm_split deck): M2 0.5% wider moves VREF at code 32 by -0.17%,
       the code from 35 to 36 and the trimmed slope by +2.1 ppm/C (TC 9.71 to 11.26 ppm/C); M2's
       degeneration 0.5% shorter moves VREF by -0.61%, the code to 39 and the slope by +24.4 ppm/C (TC 30.4
       ppm/C). A step of M2's width acts 3.6 times less than the same step of its degeneration, and an
       error constant in T costs about 40 ppm/C of trimmed slope a percent of VREF
   * - R3
     - the kit ties XTI to the IS draw: about 13 ppm/C sigma of trimmed TC from Q1 that the trim cannot touch
     - high
     - counted in the budget as the principal risk; the specification fixes one Q1 and eight Q2
     - mc at slow_cold; a split of the TC sigma by source on the same seeds
     - confirmed by the split (L2): Q1's IS/XTI draw is the largest term, 15.9 ppm/C of slope sigma; the
       pnp terms together 16.6, which alone would still allow a yield of 0.95
   * - R4
     - a series tap string of sub-unit segments makes the TC depend on the code through the resistor heads
     - high
     - every resistor from one unit; the trim is a Kelvin divider across R1 with whole-unit segments
     - trim bench, all 64 codes at three corners (sign-off); tc at codes 0, 32, 63 at tt (``make tc-codes``)
     - closed. The 63 segments are whole units in five groups; trim rows met at all three corners.
       tc-codes: 173, 12.9, 133 ppm/C at codes 0, 32, 63 (codes 0 and 63 put VREF 5% off the zero-TC
       balance, about 3300 x 5% of slope whatever the resistors); the row holds at the code a part trims to
   * - R5
     - the lift of B over A makes the trim steeper and uneven
     - high
     - the trim law with the lift; segments graded in five groups
     - trim bench at three corners (sign-off)
     - closed. Up 5.31..5.33%, down 5.48..5.49%, largest step 0.1751..0.1756% (first landing)
   * - R6
     - 0.1% settling with the rated 10 pF exceeds 50 us at slow_cold
     - high
     - M4 = 4u, R4 about 0.23 MOhm, C1 about 3 pF
     - startup at slow_cold and fast_hot, both supplies, 10 pF (sign-off)
     - closed with L1: M4 = 8u into R4 of 29 units, tau about 1.7 us at tt; start-up 26.2..32.5 us at the
       six points (schematic); extracted figures in the README
   * - R7
     - a bare triode release spreads 5x over corners and releases inside the false region, or never
     - high
     - the release tracks the core; >= 60% of nominal at every corner; off state <= 1 nA into PG
     - release share and kick current over {ss, tt, ff} x {1.62, 1.98 V} x {-40, 125 C}; 200 seeds at
       slow_cold, both supplies, outside CI
     - closed with the start-up of L1 (schematic): the kick ends on the amplifier's bias at 0.146..0.428 of
       nominal and the injection into A on the core-tracking threshold at 0.635..0.908 of the nominal core,
       over the twelve points; off state into PG at most 0.011 nA; 200 fixed seeds at slow_cold, -40 C
       (``benches/blocks/startup_mc.sp``, outside CI): 200 of 200 started at 1.62 V and 200 of 200 at
       1.98 V, with the first version of the cell; on the design as it stands (after P2's fix and L2's
       load), the same 200 seeds: 200 of 200 at 1.62 V (t_settle at most 36.3 us) and 200 of 200 at
       1.98 V (at most 31.3 us)
   * - R8
     - benches can pass on a wrong branch (zero state, false region)
     - high
     - every figure only on the right branch (``benches/include/dut.spice``); startup settles against the
       expected value
     - a copy with both kick transistors cut from PG, ``signoff sim`` at tt (outside CI); the planted
       start-up fault
     - closed by the run outside CI: the copy stays in the zero state (VREF 2..6 uV) and startup, psrr
       and idd give no value. The planted fault is listed under L1
   * - R9
     - the second-stage pole and the SENSE pole sit near the loop's UGB
     - medium
     - UGB 50..100 kHz; second-stage pole >= 2.5 x UGB; SENSE and A poles >= 5 x UGB
     - loop at the six corner-supply points (sign-off); .ac of the PG, SENSE and A poles
       (``benches/blocks/amp_loop.sp``)
     - first landing: PM 64.8..69.5 deg, GM 17.4..18.8 dB; UGB 58..63 kHz; SENSE pole 189..239 kHz,
       3.0..3.8 x UGB (plan 5 x; ``doc/notes/trim-sense-pole.md``); A pole 0.97..2.2 MHz. With CC of 8 units
       (L2), tried and not kept: UGB 32.0 / 33.5 kHz, SENSE pole 189 / 238 kHz (5.9 / 7.1 x UGB) at slow_cold
       1.62 V / fast_hot 1.98 V, but the start-up at ss, 125 C past its row. Kept sizes (CC of 4 units, load
       W=200 L=12.5; schematic, four points): UGB 57..66 kHz, SENSE pole 189..238 kHz (3.3..3.6 x UGB),
       PM 70.0..75.0 deg, GM 15.5..16.7 dB. Open in ``signoff/pending``
   * - R10
     - a strong-inversion bank leaves the second stage no room at ss, 1.62 V, -40 C
     - medium
     - the bank in weak or moderate inversion, degenerated; PG >= 0.3 V budgeted
     - amp_op at slow_cold with the bank's margins beside it (sign-off)
     - row met, budget open: least margin 140.8 mV (MN5); PG 0.176 V against the 0.3 V budget (first
       landing); with the extracted core and the kept sizes 136.7 mV (sign-off, slow_cold); 42.7 mV at the
       crossing ss_hot (``doc/crossings.md``)
   * - R11
     - amp_saturation cannot use device probes once the core is extracted
     - medium
     - the bench reads the input pair from its ports (A, SENSE, D1, D2, TAIL) and a bench replica
     - amp_op once on the schematic and once with the extracted core, same margin within 10 mV
     - closed. ``signoff sim signoff/goolev.toml amp_op --corner slow_cold``, with and without
       ``--schematic``: extracted core 136.72 mV (MN5), MN1/MN2 191.97/194.46 mV from their ports;
       schematic 140.81 mV, 192.18/194.61 mV. The row moves by 4.09 mV, the pair by 0.21/0.15 mV, within
       the 10 mV asked (the 4 mV is the bank unit drawn as one finger; the schematic with nf = 1 gives the
       extracted figure)
   * - R12
     - a binary search by alterparam and reset re-expands the netlist at each step: CI time
     - medium
     - the trim pins are sources set with alter
     - the whole of CI timed once
     - closed at the first landing: 806 s from a clean clone on 8 cores
   * - R13
     - Q3's emitter resistance eats the compensation unless IQ3 is large
     - high
     - M3 = M1 = 2u
     - ``make core-sizing``: IQ3(T) and R3 swept (ideal amplifier and mirror)
     - closed with a floor of about 7 ppm/C, not the hand estimate of 2: IQ3 1.74..1.75 uA over
       -40..125 C; least TC over R1 for R3 = 60..120 kOhm 12.6, 7.2, 7.1, 7.4, 6.4, 51.8 ppm/C; R3 = 80
       kOhm

Second review of the plan (case S1)
-----------------------------------

Found by reading the plan and the specification; nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - S1
     - ``model_match`` judged at code 32 alone: a model that treats the graded segments as uniform is off
       by about 6 mV at code 63 and picks a code about four steps wrong
     - high
     - model_match compares codes 0, 16, 32, 48 and 63 over -40..125 C; the code that the model picks
       from one code-32 reading at 27 C must bring the transistors within 0.1% of 1.0 V at each corner and
       sample
     - the model's command bench (bench ``model``): rows model_match and model_code at tt, slow_cold and
       fast_hot; the same bench on 10 mismatch samples at slow_cold (``signoff sim signoff/goolev.toml
       model --corner slow_cold --samples 10 -j 3``, extracted core)
     - closed: model_match 0.019..0.033 mV; the picked codes 35, 35, 36 bring VREF within 0.030..0.055%
       of 1.0 V (the binary search's codes); on the 10 samples the picks (codes 32..39) are within
       0.008..0.082% of 1.0 V (doc/design/model.md)

Review of the first landing (L1..L6)
------------------------------------

Held on the first whole circuit (schematic, typical rows met). Read: the six netlists, the top cell,
every bench, the pending list and the design notes. Run: CI on a clean clone, and the startup deck at
slow_cold 1.62 V with its nodes written out.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - L1
     - start-up 60.7 us at slow_cold 1.62 V (row 50 us): the release waits for VREF, which lags the core
       current by R4 (C1 + 10 pF); the second stage's current-limit bias slews from VDD until 18 us; the
       core overshoots, collapses into the false region and a second kick follows
     - high
     - a start-up that acts through the amplifier (``doc/plan-changes.md``, ``doc/design/vref_startup.md``):
       a zero-state kick released on a copy of the amplifier's bias IB (not on VREF), which also pulls the
       load mirror's gate line D1 down and ties D2 to D1, so the second stage is biased and D2 does not
       wind up when the kick ends; the core-tracking comparator keeps injecting Ib/4 into A in the false
       region; M4 = 8u into R4 of 29 units (half the output time constant); RZ 40 units gives back the
       phase margin that M4 = 8u took. 36 MOS instead of 41. Planted fault: MNK driven from the wrong phase
       (``tests/faults/startup_kick_phase.patch``, a ``[[fault]]`` of ``signoff/goolev.toml`` that must
       fail spec:startup)
     - startup at six points (sign-off); ramps at trim codes 0 and 63, DC release points over
       {ss, tt, ff} x {1.62, 1.98 V} x {-40, 125 C} and 200 fixed seeds at slow_cold (block decks
       ``benches/blocks/startup_*.sp``, outside CI); the crossings (``make crossings``)
     - closed. Schematic, signoff sim at the six points: 26.2..32.5 us; codes 0 and 63 22.8..37.9 us;
       kick released at 0.146..0.428 of nominal IB, injection at 0.635..0.908 of the nominal core; kick
       after start at most 0.0032 nA; 200 of 200 seeds started at 1.62 V (at most 36.9 us) and 200 of 200
       at 1.98 V (at most 31.9 us). These figures are of the first version; after the fix of P2 (MPJ1 four
       units, MNQ W=3) the kick ends at 0.21..0.64 of nominal and startup at slow_cold gives 35.5 / 30.0 us
       at 1.62 / 1.98 V (schematic); the 200 seeds again 200 of 200 at each supply (R7). Extracted core and crossings: see
       ``doc/crossings.md``: sign-off with the extracted core 27.8..35.5 us at the six points; crossings
       26.3..39.6 us, worst ss_hot 1.62 V
   * - L2
     - trimmed-TC yield 0.80 at slow_cold (row 0.9): a large term does not move the code (the XTI draws of
       Q1 and Q3, by estimate, beside the offset of 0.29 mV)
     - high
     - three attempts on the terms the design controls (``doc/design/mismatch-split.md``): the input pair
       W=480 L=5 with CC of 8 units (0.94 on the schematic), a larger load (0.92), a larger dVEB against
       the offset gain (0.86, loop and start-up rows missed). The first costs the PSRR row (37.0 dB; the
       pair's gate-drain overlap into SENSE, ``doc/notes/pair-width-psrr.md``), so the pair stays W=50
       L=20; the load W=200 L=12.5 is kept (CC of 8 units was tried with it and slowed the start-up at
       ss, 125 C past its row, ``doc/notes/amp-cc-startup-hot.md``). Not reached: the row stays open in
       ``signoff/pending`` with its figure
     - the split by source, 50 seeds at slow_cold (``make mm-split``, schematic); the three attempts on the
       same seeds; mc at slow_cold (sign-off, extracted core)
     - open. Split (schematic, pair W=300 L=5): slope sigma q1 15.9, pair 13.2, load 7.7, bank 7.2, resistors
       3.8, q3 3.8, BF 2.6, q2 2.4, all 21.2 ppm/C; the kit's pnp terms alone would give 0.95, so the other
       terms must come down to 11.1 ppm/C together. Extracted core, kept sizes: 0.78 (39 of 50; median 24.7, 90th
       percentile 46.5, largest 67.4 ppm/C; sign-off mc). Before the attempts, 0.72 (extracted core, first
       landing's load)
   * - L3
     - PSRR 42.4 dB at slow_cold 1.62 V (row 40 dB), line regulation 1.9 mV/V: little margin
     - medium
     - path found, margin not gained: one .ac contribution a VDD connection at a time
       (``doc/notes/amp-psrr-trim-path.md``, slow_cold 1.62 V) shows the bank and the amplifier cancelling
       to 3.5 - 1.3j mV/V, and the trim cell adding -5.4j mV/V at SENSE, outside the loop gain (its deep
       n-well junction 3.4, its complement inverters 2.0). Attempts recorded there: the second stage
       (MP5 W=165 L=2, W=170 L=2.5, MN5 W=64 L=8), the Miller capacitor (3 units) and 2 pF from PG to
       either rail, none more than 0.5 dB; the trim cell's bodies on VSS, which remove the deep n-well
       path, measured worse in TC by five times (L4). The row keeps its margin; the 55 dB of the plan stays
       open in ``signoff/pending`` (psrr-target)
     - psrr and line at the six points (sign-off); the crossings (``make crossings``)
     - row met, margin open: schematic 42.4..47.4 dB (quiet trim pins); with the extracted core and the
       pins carrying the ripple 41.2..45.8 dB (sign-off), crossings 41.7..45.8 dB (``doc/crossings.md``)
   * - L4
     - the trim tree's isolated p-well, tied to tap 32, leaks into the divider at hot: 0.42 of a step
       at fast_hot
     - low
     - fix asked (switch bodies on VSS) not taken: measured worse by a factor of five in TC. With bodies on
       VSS the source and drain junctions of the 252 switches (reverse-biased by the tap voltage) leak
       about 4 nA out of the taps at 125 C, against 0.35 nA of the p-well's own junction
       (``doc/notes/trim-tree-junction-leakage.md``). The p-well junction moves the fast_hot TC by
       under 1 ppm/C, and in the helpful direction at this sizing
     - tc at fast_hot, both supplies (signoff sim), three variants of vref_trim in copies of the project;
       trim at fast_hot
     - bodies on tap 32 with the p-well estimate (the design): 14.4 / 15.6 ppm/C at 1.98 / 1.62 V;
       the same with no p-well junction at all: 15.0 / 16.3; bodies on VSS: 73.0 / 79.2. Trim rows at
       fast_hot unchanged (up 5.33, down 5.49/5.50, step 0.1756%). Kept as designed
   * - L5
     - the PMOS bank puts 4400 um2 of gate on PG while its degeneration already divides its VT mismatch by
       6.6
     - medium
     - not changed: the split puts the bank at 7.2 ppm/C of slope sigma (10 seeds; 6.2 on the first
       landing's split), the fourth term; half the degeneration would raise it 1.74 x and half the gate
       area 1.41 x, in a row that is open. PG's load is 11.1 pF at 10 kHz (the plan's 20..30 pF was the bare
       gate capacitance), and the start-up no longer pulls PG through a strong kick (L1)
     - loop and startup at slow_cold with the bank kept (signoff sim, extracted core)
     - closed with the bank kept: loop_pm 68.4..73.7 deg and startup 27.8..35.5 us at the
       six points (sign-off, extracted core)
   * - L6
     - the review table stood apart from ``doc/design_review.rst``, without severities, in a second
       document tree
     - low
     - one table here (case, severity, fix or reason, test or run, result); one document tree, ``doc/``
     - this file; ``git ls-files docs`` is empty
     - closed

Review of the changed plan (P1..P10)
------------------------------------

Held on ``doc/plan-changes.md`` (the start-up that acts through the amplifier, M4 = 8u into R4 of 29
units, RZ 40, the offset plan) and the specification, with nothing else read; nothing was simulated in the
review. The runs below were made afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - P1
     - the injection of Ib/4 into A has no proven release: a part that keeps injecting after start carries
       an offset of Iinj R2/5
     - high
     - none needed: the comparator's output X sits at most 0.024 V once the core runs
     - an .op at every code 0..63, 1.62 and 1.98 V, -40 and 27 C, tt and slow_cold kits
       (``benches/blocks/startup_codes_{tt,ss}.sp``); 20 seeds at codes 0 and 63, both supplies, -40, 27
       and 125 C (``startup_mc_inject.sp``, slow_cold kit); release points at codes 0 and 63
       (``startup_release_code_ss.sp``); all outside CI, schematic
     - closed. 256 of 256 points a kit on the right branch; all that the start-up puts into A at most
       0.0013 nA (the channel of MPJ2 1.9e-8 nA); with mismatch at most 2.9e-8 nA at -40 and 27 C, 1.2e-4 nA
       at 125 C; the release lies 2.8% or more under the sample's own VREF at code 0 and 11.1% or more at
       code 63
   * - P2
     - the false region's lift is Iinj x R2/5, about 0.9..3.2 mV, not the plan's 4..14 mV, against an
       amplifier offset of 1.16 mV at 3 sigma: a slow ramp with a bad-sign offset may stay in the false
       region
     - high
     - MPJ1 four units (the injection Ib instead of Ib/4) and MNQ W=3 instead of 4 (the kick ends at
       IB = 5.3 Ib, where the input pair conducts); ``doc/notes/startup-slow-ramp-stall.md``
     - the lift and the loop's rest points with the loop opened at PG, 50 seeds, both supplies, slow_cold
       -40 C (``startup_lift.sp``); 1 ms and 10 ms ramps on the 16 seeds of worst margin and of the
       largest wrong-sign offset (``startup_supply_mc.sp``); outside CI, schematic
     - closed by the fix. Before: lift 0.51..0.86 mV, least margin -0.23 mV, seeds 19 and 2 (and the
       part without mismatch) never started on a 10 ms ramp. After: lift 2.2..3.0 mV, least margin
       1.45 mV, no rest point in 50 of 50 seeds at either supply; 64 of 64 slow ramps started, within
       0.1% at most 3.3 us after the ramp's end; startup row 35.5 / 30.0 us at slow_cold (was 32.6 /
       29.9)
   * - P3
     - the offset plan: a pair of 1500 um2 alone gives 0.82 of the pair term; pair and load together must
       reach about 9..13 ppm/C sigma; the pair's VDS at slow_cold with W/L 60 and a strong-inversion load
       has little room
     - high
     - the pair W=480 L=5 was tried (attempt 1) and refused for PSRR; the load enlarged to W=200 L=12.5
       (W/L 16 kept, VSG unchanged, so the pair's VDS is unchanged); the strong-inversion load was reasoned
       out (it needs more VSG than the pair's margin leaves at 1.62 V)
     - amp_op at slow_cold (sign-off, extracted core) and ``benches/blocks/amp_sat.sp`` (schematic,
       slow_cold 1.62 V); the crossings (amp_op at ff 1.62 V 125 C among them, ``make crossings``); the
       split and attempts of L2
     - row met: least margin 136.7 mV (MN5), the pair 192 / 195 mV over VDSAT; the offset's share stays
       the open term of L2
   * - P4
     - PSRR margin: the deep n-well estimate may be low by 1.78 x (about 40 dB); the bench held the trim
       pins quiet; the plan said the loop gain does not act at SENSE (it is the amplifier's input, so the
       error reaches VREF with the offset gain of about 15); remedies not tried: a deep n-well on a quiet
       node, an RC-filtered trim rail; codes other than 32 not run
     - high
     - the psrr bench drives every high trim pin with the supply's ripple (``trim_ac`` in
       ``benches/include/dut.spice``), as a CMOS output on VDD does; the wording of ``doc/plan-changes.md``
       corrected; the remedies are not taken in this step (the row holds with its margin), listed as
       psrr-target
     - psrr with the pins driven at the six points (sign-off, extracted core); codes 0, 32, 35 and 63 at
       slow_cold and fast_hot, both supplies (``benches/blocks/codes_psrr_loop.sp``, schematic, outside CI)
     - row met, margin small. Kept sizes (schematic), slow_cold 1.62 V: 44.5 / 42.2 / 42.0 / 41.3 dB at
       codes 0 / 32 / 35 / 63. With the first landing's load (W=160 L=10; the same at slow_cold 1.62 V
       to 0.05 dB): slow_cold 1.98 V 47.3 / 44.9 / 44.7 / 44.4; fast_hot 1.62 V 49.0 / 46.3 / 46.0 / 44.5, 1.98 V
       49.8 / 47.2 / 47.1 / 46.7. Extracted core: see the README
   * - P5
     - the loop's phase margin at the crossings (57.5 deg) and over the trim codes is not known; the figures
       for the capacitance on PG disagree (3 pF added against 20..30 pF planned)
     - medium
     - the PG load measured; the margin over codes measured (below); no change needed against the 45 deg
       row
     - loop at codes 0, 32, 35, 63, slow_cold and fast_hot, both supplies
       (``benches/blocks/codes_psrr_loop.sp``); PG load at 10 kHz (``benches/blocks/amp_loop.sp``,
       slow_cold 1.62 V); the crossings (``make crossings``)
     - row met. PM falls with the code (the SENSE tap's source resistance rises). Kept sizes (schematic),
       slow_cold 1.62 V: 76.6 / 70.0 / 68.2 / 65.5 deg at codes 0 / 32 / 35 / 63. First landing's load:
       slow_cold 1.62 V 72.2 / 65.2 / 63.3 / 60.5 deg; 1.98 V 76.7 / 69.8 / 67.9 / 65.4; fast_hot
       1.62 V 73.8 / 68.5 / 66.8 / 64.4; 1.98 V 74.4 / 69.2 / 67.6 / 65.2. PG carries 11.1 pF at
       10 kHz (the plan's 20..30 pF was the bare gate capacitance; the degeneration cuts the Miller share).
       Crossings: ``doc/crossings.md``
   * - P6
     - the bank change: halving the degeneration raises the bank's mismatch by 1.75 x, PG may not get
       lighter, no area estimate
     - medium
     - not changed (L5): the split puts the bank at 6.2 ppm/C of slope sigma (7.2 on 10 seeds of the
       second split); half the degeneration
       (gm Rs 5.6 to 2.8) gives 6.6 / 3.8 = 1.74 x, about 10.8 ppm/C, and half the gate area 1.41 x, in
       the term that keeps the yield row open; PG's load (11.1 pF) and start-up (row met) need no relief
     - the split of L2 (``doc/design/mismatch-split.md``)
     - closed with the bank kept: 11 units W=40 L=10, 45-unit strings
   * - P7
     - ramps from 1 us to 1 ms, a brown-out, a restart and the overshoot of VREF are untested
     - medium
     - none complete: the kick's threshold is a ratio of the start-up's own bias, so it cannot end the
       kick where the input pair conducts on every ramp; a lasting fix ends the kick on the pair's current
       or on A. Listed in ``signoff/pending`` (review-P7-ramp-100us)
     - ramps of 1 us, 10 us, 100 us, 1 ms and 10 ms to each supply at slow_cold -40 C and fast_hot 125 C
       (``startup_supply_{ss,ff}.sp``); brown-outs from 1.8 V to 1.2, 1.0 and 0 V held 2, 20 and 200 us;
       10 us ramps on 20 seeds, both supplies (``startup_mc.sp``); outside CI, schematic
     - open. Every run starts; 0.1% settling 1.4..23.5 us after the ramp's end except the 100 us ramp to
       1.62 V at slow_cold, 72.7 us (18.2 us before the fix of P2; MNQ W=3.5 gave 61.5 us); 18 of 18
       brown-outs recover in 7.5..26.5 us; 20 of 20 seeds start at each supply (at most 35.7 us).
       VREF overshoots to 1.34..1.71 V on 1..10 us ramps and to 1.52 V after a restart; the
       specification sets no overshoot limit
   * - P8
     - the start-up's off-state leakage at 125 C (fast_hot) is not named; VREF with and without the
       start-up at 125 C not compared
     - medium
     - none needed
     - 1.98 V, 125 C, fast_hot and slow_cold kits, 20 seeds: the start-up's currents into PG, D1, D2 and A
       from the observer copy, and VREF with and without the start-up (``startup_leak_{ff,ss}.sp``;
       outside CI, schematic)
     - closed. Into PG at most 0.011 nA (budget 1 nA), D1 0.052, D2 0.025, A 0.009 nA; static current
       0.26..0.35 uA (budget 0.5); VREF 39.1 uV higher at fast_hot (38.8 at slow_cold) with the start-up,
       about 1/40 of a trim step
   * - P9
     - the output pole moves to about 96 kHz and doubles the noise bandwidth, and .noise was not run
       again; the benches' supply window of +-30% against the block decks' 14..27 uA; the supply current
       at fast_hot not given
     - low
     - the noise of the whole IP belongs to the model and noise step (listed as model); the kT/C noise at
       VREF is set by C1 + 10 pF and does not move (``doc/plan-changes.md``, by hand); the window: the
       benches' +-30% of 19.8 uA is 13.9..25.7 uA, the block decks' 14..27 uA a wider check of the same
       branch
     - idd at fast_hot (signoff sim, extracted core, first landing's load)
     - idd 22.0 uA at fast_hot (the row, held at tt, is 19.85 uA; limit 40); ``make noise`` (the whole
       IP's .noise, extracted core, 10 pF): output pole 96 kHz at tt, 143.0 uV rms over 0.1..10 Hz and
       241.3 over 10 Hz..10 kHz (doc/design/noise.md)
   * - P10
     - ``doc/plan-changes.md`` inconsistent: PGB unnamed, 15.9 against 16.4 uA, 0.0032 against 0.011 nA,
       R4 0.23 against 0.256 MOhm, PG's capacitance, SENSE outside the loop gain, a second circuit fault
     - low
     - each corrected there: PGB is the bank's side of the loop bench's break; 15.9 uA the idd bench with
       M4 = 4u and 16.4 uA an earlier figure the window was centred on; 0.0032 nA MNK alone and 0.011 nA
       all of the start-up on PG; the 58 units of R4 were 0.256 MOhm; PG 11.1 pF measured; SENSE is the
       amplifier's input; the second circuit fault comes with the model
     - this reading of the file
     - closed

Review of the second and third landings (M1..M5)
------------------------------------------------

Held on the corners, the drawn core, the model and the datasheet (``../shared/design-review.md``). Runs below
are ``signoff sim`` with the extracted core unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - M1
     - mc_tc_yield 0.78 (row 0.9): with the pair's offset at zero the load, bank, resistor and BF terms still
       leave about 0.90; the W=480 pair moved no failing sample
     - high
     - chop the amplifier, pair and load together (section 6.1 of the plan); the chopper's plan
       (``doc/plan-chopper.md``) reviewed (C1..C11 below), then built as a variant and measured
       (``doc/design/chopper.md``)
     - ``make chop-proto`` (the variant, tt, slow_cold, fast_hot, nominal, schematic); the mc bench rewritten
       for the two static phases, run on the variant (signoff sim, schematic, slow_cold, 50 seeds)
     - open. The variant suppresses the pair's offset (15..20 uV of VREF a mV, against 20 mV unchopped) but
       leaves a residual of 0.9..3.6 mV at VREF that moves 1..3 mV over temperature, so it is not in the product.
       Its two-phase mc run was not usable: 11 of 50 samples failed their transient operating point and 29 more
       left the right branch in a temperature sweep (.dc continuation in the second phase); the 10 that gave a
       figure had a trimmed TC of 9.8 to 42.2 ppm/C (9 within 35). The row stays in ``signoff/pending``
   * - M2
     - the split and ``make model-yield`` use the W=300 design's load term; on the landed sizes the load refers
       0.141 mV to the input (about 9.4 ppm/C), and the model's 0.806 is optimistic
     - medium
     - rerun the split and the model's yield on the landed sizes
     - ``make mm-split`` on the landed sizes; ``make model-yield`` from it
     - closed. ``make mm-split MM_SETS="all pair load"`` (schematic, slow_cold, 50 seeds; doc/design/mismatch-split.md
       section 7): pair 15.98, load 9.03 ppm/C of slope sigma (the load refers 0.113 mV sigma to the input),
       all 23.09, yield 0.82 on the schematic; ``make model-yield`` from it 0.802 (was 0.806)
   * - M3
     - psrr judged at code 32 only; code 63 was 1 dB lower on the schematic
     - medium
     - the psrr bench now searches the trimmed code (binary search on .op points, the rule of tc) and
       judges the worst of that code and codes 0 and 63
     - psrr at slow_cold, both supplies (signoff sim, extracted core); the whole sign-off (README)
     - row met, margin smaller: slow_cold 1.62 V: 41.24 / 43.83 / 40.56 dB at codes 35 / 0 / 63, figure
       40.56 dB; 1.98 V: 43.78 / 46.33 / 43.37 dB at codes 34 / 0 / 63 (core with R1 interleaved). The note
       ``doc/notes/bench-psrr-pin-ripple.md`` is corrected
   * - M4
     - the datasheet said R1 is interleaved with R2; the script drew R1 in one row, its centroid 47 um from R2's
     - low
     - R1's 20 units as a third lane in R2's three rows (7 + 6 + 7)
     - LVS and DRC (``signoff run signoff/vref_core.toml``); the centroid table of
       ``doc/design/vref_core_layout.md``; core_loop_pm at slow_cold
     - closed: R1's centroid 0.03 um from R2's (was 46.9 um); 973 devices and 13 ports matched, DRC clean;
       3718 fF of wiring; core_loop_pm 68.69 deg, GM 16.66 dB at slow_cold 1.62 V. Area unchanged
       (194.84 x 342.35 um)
   * - M5
     - ``make sim`` failed in a fresh clone: the configuration simulates the drawn core and the target did not
       build it; its last line said "schematic"
     - medium
     - ``make sim`` (and the one-bench targets) depend on ``layout``; the line says what is simulated
     - ``make sim`` in a fresh clone with an empty HOME
     - closed: ``make sim`` in a fresh clone of b22e383 with an empty HOME built the netlists and the drawn
       core and ran tc at tt on the extracted core (exit 0; tc_typ 9.71 ppm/C); its line names the extracted core

Review of section 6 of the plan (B1..B5)
----------------------------------------

One reviewer, by reading and hand calculation (``../shared/design-review.md``). B2, B3 and B5 are owed with the
buffered output (step 5) and were not run in this step.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - B1
     - ripple: the chopped offset's square current into CC; 0.12 mV pp at 1 sigma at 1 MHz, growing as 1/f^2
     - medium
     - CHOP 2..4 MHz; ripple at most 0.3 mV on the worst seed
     - the variant at 2 MHz (``make chop-proto``); 1 mV in series with MN2's gate (scratch deck, tt)
     - measured, not in the product: nominal ripple 3.5..6.1 uV pp; 0.095 mV pp a mV of offset at 2 MHz (tt),
       0.50 mV pp a mV at 1 MHz. With the small pair's 1.9 mV sigma the worst of 50 seeds would reach about
       0.4..0.5 mV pp (hand, review C6); no mismatch run of the ripple was made
   * - B4
     - the input chopper starves the 0.18 MOhm SENSE tap: a quarter of the loop gain at 1 MHz with the landed
       pair, start-up 65..80 us
     - high
     - a gate small enough for SENSE's time constant
     - the landed pair chopped at 2 MHz (scratch deck, tt); pairs of 20, 100, 200 um2 at slow_cold
     - confirmed and worse than estimated: at 2 MHz the landed pair sees the error with the wrong sign for most
       of each half period; VREF 1.50 V (``doc/notes/chop-big-pair-sign.md``). 100 um2: start-up 67 us at
       2 MHz, no settling at 4 MHz; 20 um2: 39.3 / 45.7 us (worse of 2 and 4 MHz, slow_cold 1.62 / 1.98 V)
   * - B2, B3, B5
     - noise of the buffered output, the sampled load, headroom of the buffer at slow_cold
     - 
     - owed with the buffered output (step 5)
     - 
     - not run in this step

Review of the chopper's plan (C1..C11)
--------------------------------------

One fresh reviewer read only the specification, section 6.1 of the plan, ``doc/plan-chopper.md`` and the
amplifier's and core's netlists; it simulated small device decks (switches, gate capacitance, tail, the input
chopper alone with ideal clocks) and worked the rest by hand. Results are of the variant
(``doc/design/chopper.md``), schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - C1
     - the mean of the two static phases is not the chopped value: 5.2 mV apart in the plan's own prototype
       figures, against 0.05 mV; every DC figure would rest on it
     - high
     - keep the variant out of the product until the residual is small; the agreement check runs at three
       corners
     - ``make chop-proto`` at tt, slow_cold, fast_hot
     - confirmed: 0.9..3.6 mV apart (``doc/notes/chop-residual.md``). Not in the product
   * - C2
     - "a residual constant in temperature moves VREF27, not the trimmed TC" is not shown; at 51 ppm/C a mV the
       residual is 4..11 ppm/C of slope
     - high
     - the statement withdrawn; the residual measured over temperature
     - the variant's deck on the tt kit at -40, 27 and 125 C (scratch copies)
     - confirmed: the residual moves by 1..3 mV over -40..125 C (6..17 ppm/C of trimmed TC unseen by the
       two-phase method)
   * - C3
     - the plan's mechanism (C_D (V_DO - V_DG)) gives 16 uV, not the 50..150 uV seen; output switch charge missing
     - medium
     - split the residual by source before any fix
     - input or output switches ideal in turn (scratch copies of the variant)
     - done: output side alone 0.62 / 2.59 / 3.22 mV, input side alone (tt) 3.15 mV, both ideal 0.54 mV at tt
   * - C4
     - the input chopper's own residual from unequal source impedances at A and SENSE, 18..46 uV at 2 MHz, and
       its supply dependence
     - medium
     - an equal resistance from A to the A-side switches
     - the variant with 0.14 MOhm from A (scratch copy), tt and fast_hot
     - tried, worse: 3.68 mV at tt, 12.1 mV at fast_hot (W=0.5 switches). Not kept
   * - C5
     - tail in triode at 125 C and 1.62 V with the W=5 L=4 pair (TAIL 0.03..0.05 V), gm1 down 30..35%
     - medium
     - the same area at W=10 L=2
     - the variant's amp_op in both phases, slow_cold (signoff sim, schematic)
     - taken: least margin 136.8 mV (MN5), pair 220 / 225 mV at slow_cold; not rerun at 125 C
   * - C6
     - ripple on the worst seed 0.42..0.50 mV pp against 0.3
     - medium
     - a filter on M4's gate line, or 4 MHz
     - (none run)
     - open with the variant
   * - C7
     - CHOP stopped: 3.4% sigma, about 8.5% on the worst seed; the spread row would read about 10% unclocked
     - medium
     - put it to the specification's owner, or change the front end
     - (hand)
     - agreed; one of the three reasons the variant is not in the product (``doc/design/chopper.md``)
   * - C8
     - start-up phases: below the generator's threshold both phases may be partly on
     - medium
     - a defined power-up phase
     - the variant's start-up with the clock from the start, 2 and 4 MHz, slow_cold (signoff sim, schematic)
     - nominal part starts: 39.3 / 45.7 us at 1.62 / 1.98 V; no seed run
   * - C9
     - switch resistance 7.7 kOhm at 0.84 V (slow_cold); leakage at fast_hot 33 pA a switch, under 1 ppm/C
     - low
     - document the bodies on VSS and VDD
     - (reviewer's device decks)
     - recorded in ``doc/design/chopper.md``
   * - C10
     - the gate load is 0.11 pF, not 0.07: 19 ns at 0.17 MOhm, above a tenth of the 4 MHz half period
     - low
     - correct the figures
     - (reviewer's device decks)
     - corrected in ``doc/design/chopper.md`` (about 0.1 pF)
   * - C11
     - clock current 0.79 uA at 1.98 V and 2 MHz, thin margin to 1 uA
     - low
     - quote it at 1.98 V
     - ``make chop-proto``
     - 0.26..0.66 uA at 2 MHz over the three corners (fast_hot at 1.98 V: 0.66 uA)

Review of the trim cell's well bias (W1)
----------------------------------------

One fresh reviewer read only the specification, the plan and ``doc/plan-trim-well.md`` and worked by hand;
nothing was simulated. Result: ``signoff sim``, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - W1
     - p-well to deep n-well leakage still enters tp[32] at 125 C, about 2.7 mV of VREF a nA
     - medium
     - both junctions kit diodes, area and perimeter
     - tc tt, fast_hot; mc
     - modelled already: tc 9.72, 14.48 ppm/C; mc_tc_yield 0.76

Key
---

One row a finding: the failing case, its severity, the fix (or the reason for none), the test or run that
covers it, and what that run gave. Figures come from the schematic (xschem netlists of the six cells with
the kit's models) unless a row says "extracted core"; each names the bench or deck and the corner that
made it. A row whose test has not been run says so.

Severity: **high**, a binding row of the specification missed, or a judged figure possible on a wrong
branch; **medium**, a row met with too little margin for extraction, mismatch or the crossings, or a plan
budget missed; **low**, a documentation or bookkeeping fault, or an effect under 1 ppm/C.

Runs named "sign-off" are ``signoff run signoff/goolev.toml`` from ``make test``; "signoff sim" names one
bench at one corner (``signoff sim signoff/goolev.toml BENCH --corner C``).
