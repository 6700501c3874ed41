# Chopper: the landed input pair ran the loop away

**What failed.** The landed input pair (nfet_01v8_lvt W=50 L=20, about 3.4 pF at the gate) behind an input
chopper at 2 MHz, with an output chopper that moves the load's diode: VREF went to 1.50 V with PG at 0.04 V
(tt, whole reference, schematic, scratch deck). In each half period the gate that the chopper hands to SENSE
started at A's voltage and moved toward SENSE's by only about 24 mV in 240 ns; the other gate reached A in
about 20 ns. For most of the half period the pair saw the difference with the wrong sign, the first stage's
output came back to where it started at the end of each half period, and the loop had no gain left.

**Cause.** SENSE is the trim tap, 0.14 MOhm at slow_cold; 0.14 MOhm x 3.4 pF = 0.48 us against a 0.25 us half
period. Review B4 had estimated a quarter of the gain at 1 MHz; at 2 MHz the sign reverses.

**Fix.** A small gate (W=10 L=2, 20 um2, about 0.1 pF with the switches): 14 ns, a tenth of the half period
at 4 MHz. 100 um2 still stretched the start-up to 67 us at slow_cold 2 MHz and did not settle at 4 MHz. The
price is the static offset with CHOP stopped (doc/design/chopper.md).
