* goolev_vref: the Goolev 1.0 V curvature-compensated current-mode reference (top cell, hand-written).
* Ports: VDD VSS VREF TRIM0..TRIM5 (static CMOS levels, TRIM5 the MSB; code 32 is the untrimmed value
* and VREF rises with the code). The six leaf cells are xschem schematics under xschem/.
.subckt goolev_vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* The reference is goolev_vref_open with its loop closed: the amplifier's output and the bank's gate
* line are one net, PG.
Xvref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PG PG goolev_vref_open
.ends goolev_vref

* goolev_vref_open: the same circuit with the gate line split at the amplifier's output, PGA (driven by
* the amplifier) and PGB (the PMOS bank and the start-up), so that the loop bench can inject there.
.subckt goolev_vref_open VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PGA PGB
* matched core: Q1, Q2 x8, R1, R2a, R2b, the degenerated PMOS bank M1..M5, the input pair MN1/MN2
Xcore VDD VSS PGB A B E2 SENSE D1 D2 TAIL E3 VREF IB vref_core
* rest of the two-stage Miller error amplifier: (+) SENSE, (-) A, output PG
Xamp VDD VSS D1 D2 TAIL IB PGA vref_amp
* start-up: while the amplifier's bias IB (a copy of the core current) is under about 4 Ib of its triode
* bias, it pulls PG low, pulls the load mirror's gate line D1 down to where it conducts and ties D2 to D1
* (no wind-up of the second stage); while VREF (4 R4 I) is under VA + n VT ln 24, a core-tracking
* threshold, it injects Ib/4 into A, which lifts the core out of the false region through the amplifier
Xstart VDD VSS PGB A VREF IB D1 D2 vref_startup
* VT lnT compensation junction: Q3 on M3's copy of I, R3a (A-E3), R3b (B-E3)
Xcomp VSS A B E3 vref_comp
* 6-bit PTAT-weight trim: Kelvin divider across R1 (B to E2), tap tree to SENSE
Xtrim VDD VSS B E2 SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 vref_trim
* output resistor R4 and cap_mim filter
Xout VSS VREF vref_out
* Wire-load estimates (ideal C) of the nets that run between the cells, from a floor plan with the
* core in the middle (about 200 um of route for PG, A and B, 100 um for the others, 0.1 fF/um).
CwPG PGB VSS 20f
CwA A VSS 20f
CwB B VSS 20f
CwE2 E2 VSS 10f
CwSENSE SENSE VSS 10f
CwE3 E3 VSS 10f
CwD1 D1 VSS 10f
CwD2 D2 VSS 10f
CwTAIL TAIL VSS 10f
CwIB IB VSS 10f
CwVREF VREF VSS 20f
* the start-up's branches of IB, D1 and D2 (about 100 um each from the amplifier)
CwIBs IB VSS 10f
CwD1s D1 VSS 10f
CwD2s D2 VSS 10f
.ends goolev_vref_open
