v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched core (drawn): PTAT core, PMOS bank, amplifier input pair
(the pair sits here to be drawn common-centroid)} -420 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=A}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=B}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=E2}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=SENSE}
C {devices/iopin.sym} -400 -170 0 0 {name=p8 lab=D1}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=D2}
C {devices/iopin.sym} -400 -110 0 0 {name=p10 lab=TAIL}
C {devices/iopin.sym} -400 -80 0 0 {name=p11 lab=E3}
C {devices/iopin.sym} -400 -50 0 0 {name=p12 lab=OUT}
C {devices/iopin.sym} -400 -20 0 0 {name=p13 lab=IB}

T {PMOS bank, unit u: W=40 L=10, one finger, about 1 uA. 400 um2: VT sigma 0.29 mV a unit (kit 5.86 mV um).
Weak or moderate inversion at slow_cold: PG >= 0.3 V for the second stage (review R10).
45-unit degeneration a unit (0.2 MOhm, 0.2 V): gm Rs 5.6 divides VT mismatch by 6.6,
M2/M1 0.12% sigma (review R2). L=10 also sets the output resistance for line and PSRR.} -420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1[1:0] L=10 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l101 lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l102 lab=PG}
C {devices/lab_pin.sym} 20 230 0 0 {name=l103 lab=A}
C {devices/lab_pin.sym} 20 200 0 0 {name=l104 lab=VDD}
T {M1: 2u into A} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=RS1[89:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l105 lab=VDD,rs1a[43:0],VDD,rs1b[43:0]}
C {devices/lab_pin.sym} 0 130 0 0 {name=l106 lab=rs1a[43:0],s1,rs1b[43:0],s1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l107 lab=VSS}
T {RS1: 2 x 45 units, one string a unit of M1} 20 90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP2[1:0] L=10 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l201 lab=s2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l202 lab=PG}
C {devices/lab_pin.sym} 320 230 0 0 {name=l203 lab=B}
C {devices/lab_pin.sym} 320 200 0 0 {name=l204 lab=VDD}
T {M2: 2u into B, matched to M1} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 100 0 0 {name=RS2[89:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l205 lab=VDD,rs2a[43:0],VDD,rs2b[43:0]}
C {devices/lab_pin.sym} 300 130 0 0 {name=l206 lab=rs2a[43:0],s2,rs2b[43:0],s2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l207 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP3[1:0] L=10 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l301 lab=s3}
C {devices/lab_pin.sym} 580 200 0 0 {name=l302 lab=PG}
C {devices/lab_pin.sym} 620 230 0 0 {name=l303 lab=E3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l304 lab=VDD}
T {M3: 2u into E3, = M1: Q3 on a copy of I, small emitter resistance (review R13)} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=RS3[89:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l305 lab=VDD,rs3a[43:0],VDD,rs3b[43:0]}
C {devices/lab_pin.sym} 600 130 0 0 {name=l306 lab=rs3a[43:0],s3,rs3b[43:0],s3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l307 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MP4[7:0] L=10 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l401 lab=s4}
C {devices/lab_pin.sym} 880 200 0 0 {name=l402 lab=PG}
C {devices/lab_pin.sym} 920 230 0 0 {name=l403 lab=OUT}
C {devices/lab_pin.sym} 920 200 0 0 {name=l404 lab=VDD}
T {M4: 8u into OUT: VREF = 4 R4 I, R4 a quarter of what M4 = 2u needs; output pole R4 (C1 + 10 pF) half that with 4u, 1.6..2.0 us: 0.1% in about 12 us of the 50 us start-up row (review R6, L1); costs 4 uA} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 100 0 0 {name=RS4[359:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l405 lab=VDD,rs4a[43:0],VDD,rs4b[43:0],VDD,rs4c[43:0],VDD,rs4d[43:0],VDD,rs4e[43:0],VDD,rs4f[43:0],VDD,rs4g[43:0],VDD,rs4h[43:0]}
C {devices/lab_pin.sym} 900 130 0 0 {name=l406 lab=rs4a[43:0],s4,rs4b[43:0],s4,rs4c[43:0],s4,rs4d[43:0],s4,rs4e[43:0],s4,rs4f[43:0],s4,rs4g[43:0],s4,rs4h[43:0],s4}
C {devices/lab_pin.sym} 880 100 0 0 {name=l407 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP5 L=10 W=40 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l501 lab=s5}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l502 lab=PG}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l503 lab=IB}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l504 lab=VDD}
T {M5: 1u, amplifier bias IB (tracks the core)} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 100 0 0 {name=RS5[44:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l505 lab=VDD,rs5a[43:0]}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l506 lab=rs5a[43:0],s5}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l507 lab=VSS}

T {PTAT core. Q1, Q2: W3p40 (IS sigma 0.22% against 1.7% for W0p68; XTI 5).
Eight separate Q2: each draws its own mismatch (drawn 3 x 3 common-centroid).} -420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 500 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l601 lab=A}
C {devices/lab_pin.sym} -20 500 0 0 {name=l602 lab=VSS}
C {devices/lab_pin.sym} 20 530 0 0 {name=l603 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 500 0 0 {name=Q2[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l604 lab=E2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l605 lab=VSS}
C {devices/lab_pin.sym} 320 530 0 0 {name=l606 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=R1[19:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l607 lab=B,r1[18:0]}
C {devices/lab_pin.sym} 600 530 0 0 {name=l608 lab=r1[18:0],E2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l609 lab=VSS}
T {R1: 20 units (88 kOhm); with the trim divider Rd (229.4 units) across it, R1' about 81 kOhm:
zero TC of the core sizing run (tt, R3 = 18 units) at tap a = 0.88, near code 32} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=R2a[125:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l610 lab=A,r2a[124:0]}
C {devices/lab_pin.sym} 0 730 0 0 {name=l611 lab=r2a[124:0],VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l612 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 700 0 0 {name=R2b[125:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l613 lab=B,r2b[124:0]}
C {devices/lab_pin.sym} 300 730 0 0 {name=l614 lab=r2b[124:0],VSS}
C {devices/lab_pin.sym} 280 700 0 0 {name=l615 lab=VSS}
T {R2a, R2b: 126 units (0.56 MOhm): VA/R2, about 1.2 uA, the CTAT part of the 2 uA leg} 340 690 0 0 0.2 0.2 {}

T {Input pair: nfet_01v8_lvt W=50 L=20 nf=4 (two halves of two 12.5 um fingers, cross-coupled quad),
1000 um2 each: VT sigma 0.17 mV. Wider cuts its share of the TC spread (W=480 L=5: yield 0.94 against 0.80..0.84,
doc/design/mismatch-split.md), but its gate-drain overlap couples supply ripple (D2 follows VDD) into SENSE,
a 0.18 MOhm tap: PSRR at 1 kHz, slow_cold 1.62 V, code 32: 43.0 dB at W=50, 41.4 at W=80, 39.7 at W=120 (L=20),
37.0 at W=480 L=5, row 40 dB (benches/blocks/codes_psrr_loop.sp). L=20: the lvt model's longest bin.
lvt: TAIL above the tail's VDSAT with VA down to 0.45 V at fast_hot.
Load diode on D1: PG follows +(SENSE - A), the loop through the core is negative.} -420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN1 L=20 W=50 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l701 lab=D1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l702 lab=A}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l703 lab=TAIL}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l704 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MN2 L=20 W=50 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l705 lab=D2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l706 lab=SENSE}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l707 lab=TAIL}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l708 lab=VSS}
