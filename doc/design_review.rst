Goolev design review table
==========================

One row a finding: the failing case, its severity, the fix (or the reason for none), the test or run that
covers it, and what that run gave. Figures come from the schematic (xschem netlists of the six cells with
the kit's models) unless a row says "extracted core"; each names the bench or deck and the corner that
made it. A row whose test has not been run says so.

Severity: **high**, a binding row of the specification missed, or a judged figure possible on a wrong
branch; **medium**, a row met with too little margin for extraction, mismatch or the crossings, or a plan
budget missed; **low**, a documentation or bookkeeping fault, or an effect under 1 ppm/C.

Runs named "sign-off" are ``signoff run signoff/goolev.toml`` from ``make test``; "signoff sim" names one
bench at one corner (``signoff sim signoff/goolev.toml BENCH --corner C``).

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
     - see L2 for the mc figures; the M2 step run is listed under L2
   * - R3
     - the kit ties XTI to the IS draw: about 13 ppm/C sigma of trimmed TC from Q1 that the trim cannot touch
     - high
     - counted in the budget as the principal risk; the specification fixes one Q1 and eight Q2
     - mc at slow_cold; a split of the TC sigma by source on the same seeds
     - see L2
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
       1.98 V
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
     - open. PM 64.8..69.5 deg, GM 17.4..18.8 dB; UGB 58..63 kHz; SENSE pole 189..239 kHz, 3.0..3.8 x UGB
       (plan 5 x; ``doc/notes/trim-sense-pole.md``); A pole 0.97..2.2 MHz (first landing)
   * - R10
     - a strong-inversion bank leaves the second stage no room at ss, 1.62 V, -40 C
     - medium
     - the bank in weak or moderate inversion, degenerated; PG >= 0.3 V budgeted
     - amp_op at slow_cold with the bank's margins beside it (sign-off)
     - row met, budget open: least margin 140.8 mV (MN5); PG 0.176 V against the 0.3 V budget (first
       landing)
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
     - the model's command bench (not built yet)
     - open: the model is a later part; listed in ``signoff/pending`` as ``model-code-choice``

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
       at 1.98 V (at most 31.9 us). Extracted core and crossings: see ``doc/crossings.md`` and the README
   * - L2
     - trimmed-TC yield 0.80 at slow_cold (row 0.9): a large term does not move the code (the XTI draws of
       Q1 and Q3, by estimate, beside the offset of 0.29 mV)
     - high
     - in work
     - a split of the sigma by source on the same seeds; mc at slow_cold
     - in work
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
     - row met, margin open: schematic 42.4..47.4 dB; extracted core and crossings in the README and
       ``doc/crossings.md``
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
     - in work (sized from the split of L2)
     - loop and startup with the chosen bank
     - in work
   * - L6
     - the review table stood apart from ``doc/design_review.rst``, without severities, in a second
       document tree
     - low
     - one table here (case, severity, fix or reason, test or run, result); one document tree, ``doc/``
     - this file; ``git ls-files docs`` is empty
     - closed
