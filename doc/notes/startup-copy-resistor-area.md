# Start-up: a copy of the core current into an R2-matched resistor does not fit

**What failed.** The plan allowed a release that compares a mirrored core current with a current set by a
resistor matched to R2. With only PG and A as inputs, the mirrored current has to be a PMOS copy of the bank
(gate on PG) with the bank's own 0.2 V source degeneration, so the copy ratio holds. That current then goes
into a resistor and is compared with VA. A release that does not fall with temperature faster than the core
needs 0.9 to 1.2 V across that resistor at the nominal current. Within the 0.5 uA static budget the copy can
carry at most 0.1 to 0.25 uA, so:

| part | resistance | unit resistors |
|---|---|---|
| release resistor | 4 to 10 MOhm | 1000 to 2400 |
| degeneration string for the copy | 0.8 to 2 MOhm | 180 to 450 |

The whole core uses about 770 unit resistors. Leaving the copy undegenerated makes its ratio to the bank
vary by a factor of 20 over temperature, because it scales as exp(0.2 V / n VT).

**Cause.** A resistor that turns a sub-uA current into about 1 V must be in the MOhm range. Every resistor
here is the 4.4 kOhm unit.

**Fix.** The cell uses VREF, which is already the mirrored core current (M4) through a matched resistor (R4).
It adds VREF as a fifth port, which only a gate loads. The top cell needs
`Xstart VDD VSS PGB A VREF vref_startup`.
