# Model against the transistors: 0.605 mV at the first cut

The first cut of the model (tt, extracted core, codes 0..63 at five points, -40..125 C) missed row
model_match: 0.605 mV at code 0 and 100 C against 0.5 mV. The node voltages A, B, E2 and E3 agreed with the
transistors within 2..6 uV below 100 C, and the offset within 1 uV, so the core's currents were right and
the error lay between I1 and VREF.

Cause, in three parts:
- The bank's ratios were read in one block run with the gate at the amplifier block's PG, which carries
  the current of tap a = 1 (SENSE on B), about 6% under code 32 and falling further with temperature,
  and with OUT at code 32's VREF. k4 = I4/I1 moves with both: +0.016% for +5% of current at 25 C, +0.023%
  at 95 C, and by M4's drain voltage, 0.3 mV of VREF for the 50 mV that OUT moves between codes 32 and 0.
  The error was code-proportional (-0.60..+0.31 mV from code 0 to 63) on a slope in temperature.
- Above 100 C the trim tree's isolated p-well leaks into the divider: 0.33 nA out of B and 0.05 nA into
  E2 at 125 C, which the model's R1' left out (0.3 mV at 125 C).
- The start-up's injector puts 1..9 pA into A (small, kept for completeness).

Fix: the bank's block run sweeps its gate at every temperature and holds its drains at the node voltages
of codes 0, 32 and 63, so the model reads k2, k3, k4 at its own I1 and VOUT; the trim cell's block run
gives its currents at B and E2 as well as its SENSE error; a block run of the start-up gives its current
into A. Result: 0.393 mV after the first part, 0.027 mV after all three (tt); 0.019..0.033 mV at the three
corners (doc/design/model.md).
