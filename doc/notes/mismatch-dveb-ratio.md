# Core: a larger dVEB against the offset gain breaks the loop and the trim's centring

**What failed.** Attempt 3 of `doc/design/mismatch-split.md`: raising dVEB = VT ln(8 IQ1/IQ2) so that the
amplifier's offset (and Q1's VEB error) weighs less against it. Two forms were run on the schematic at
slow_cold (block deck `benches/blocks/mm_split.sp`, every mismatch off):

- R2b shortened alone (92 units, M1 = M2, R1 61 units): VREF 1.055 V at code 32 and 1.008 V at code 0, off
  the trim's range, box TC 1820 ppm/C.
- Bank M1:M2 = 3:1 with R2b = 3 R2a (254 and 85 units), R3b = 3 R3a (36 and 12), R1 95 units: the offset
  gain falls from 51 to 41.7 ppm/C per mV, but one unit of R2b moves the trimmed slope by 23 ppm/C (nominal
  -10.8 ppm/C at best), and the loop's PM at slow_cold 1.62 V is 29.9 deg (GM 6.3 dB), start-up 56.0 us.

**Cause.** With M1 = M2 the ratio IQ1/IQ2 = (I - VA/R2a)/(I - VB/R2b) is a ratio of differences whose
CTAT parts do not cancel, so it moves with temperature and dVEB is no longer PTAT. With the 3:1 bank the
ratio holds, but IQ2 is then the small difference between M2's current and R2b's, so R2b's size and its
mismatch (and M2's) reach VREF with a larger gain; the loop's UGB rose from 74 to 88 kHz against a SENSE
pole of 121 kHz.

**Fix.** Not kept. The schematics keep M1 = M2 = 2u and the resistor counts; the yield is taken by the
input pair's area and CC (`doc/design/mismatch-split.md`, section 5). A larger dVEB would need the loop
compensated again and the trim law checked before it could be weighed.
