* vref_rc_standin: a known answer for benches/vref_zout.sp and benches/vref_loadstep.sp in place of the top cell
* A Norton source: si into VREF, sr and sc from VREF to VSS; 12 uA more from VDD make up the supply
* current. The nets that the loadstep bench probes (PG, and X of the start-up in Xvref.Xstart) are dividers
* that do not move. vref_out, the output cell alone, is sr and sc.
* The test that uses it sets sr, sc and si with .param.
.subckt goolev_vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
Iout VDD VREF dc {si}
Rout VREF VSS {sr}
Cout VREF VSS {sc}
Rbias VDD VSS 150k
Rpg1 VDD PG 2meg
Rpg2 PG VSS 2meg
Xvref VDD VSS standin_open
.ends goolev_vref

.subckt standin_open VDD VSS
Xstart VDD VSS standin_start
.ends standin_open

* X at vdd/10
.subckt standin_start VDD VSS
Rx1 VDD X 9meg
Rx2 X VSS 1meg
.ends standin_start

* the output cell alone: sr and sc
.subckt vref_out VSS OUT
Rr4 OUT VSS {sr}
Cc1 OUT VSS {sc}
.ends vref_out
