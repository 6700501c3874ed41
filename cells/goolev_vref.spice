* goolev_vref: 1.0 V curvature-compensated reference, top cell
* TRIM5 is the MSB; code 32 is the untrimmed value and VREF rises with the code
.subckt goolev_vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* loop closed: PGA = PGB = PG
Xvref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PG PG goolev_vref_open
.ends goolev_vref

* open form for the loop bench: PGA from the amplifier, PGB to the bank and the start-up
.subckt goolev_vref_open VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PGA PGB
* matched core (drawn)
Xcore VDD VSS PGB A B E2 SENSE D1 D2 TAIL E3 VREF IB vref_core
* error amplifier: (+) SENSE, (-) A
Xamp VDD VSS D1 D2 TAIL IB PGA vref_amp
* start-up: zero-state kick released on IB (a copy of the core current); injection into A while VREF
* (4 R4 I) is under VA + n VT ln 24, which lifts the core out of the false region
Xstart VDD VSS PGB A VREF IB D1 D2 vref_startup
* VT lnT compensation
Xcomp VSS A B E3 vref_comp
* 6-bit trim: Kelvin divider across R1, tap tree to SENSE; PG biases the tree's deep n-well (a PG-gated copy)
Xtrim VDD VSS B E2 SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PGB vref_trim
* R4 and MIM filter
Xout VSS VREF vref_out
* inter-cell wire loads (ideal C), 0.1 fF/um, core in the middle: 200 um for PG, A, B; 100 um others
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
* start-up branches of IB, D1, D2 (100 um each); the trim cell's branch of PG (100 um)
CwIBs IB VSS 10f
CwD1s D1 VSS 10f
CwD2s D2 VSS 10f
CwPGt PGB VSS 10f
.ends goolev_vref_open
