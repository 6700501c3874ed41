# Chopper: a residual offset of millivolts at VREF

**What failed.** The chopped variant's mean VREF with a 2 MHz clock differs from the mean of its two static
phases by 0.9..3.6 mV, of either sign over tt, slow_cold and fast_hot (`make chop-proto`), and by 1..3 mV over
-40..125 C on one kit. The plan allows 20 uV at the input (0.36 mV at VREF) and the agreement row 0.05 mV.

**Cause.** Charge pumped at the clock's rate into the two high-impedance nodes: SENSE (0.14 MOhm) by the input
switches, DO by the output switches and the drains that change role each half period. The first stage's gm is
15..20 uS, so 1 fC a cycle at 2 MHz is 0.1 mV at the input, 1.8 mV at VREF. Ideal switches on one side leave
the other side's part, of the same size (doc/design/chopper.md, section 2).

**Fix.** None found in this step: smaller input switches traded the sign and the corner, and an equal
resistance on A (review C4) made it worse. The variant stays out of the product; the way on is a lower source
impedance at the input chopper and charge-balanced switches with more first-stage gm.
