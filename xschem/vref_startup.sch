v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up: (1) zero-state kick on PG, D1, D2, released on IB (follows the core: ends within about 1 us);
(2) injection into A while VREF is under VA + n VT ln 24 (false region)
Released, every device on PG, D1, D2 and A is off (VGS = 0 or below).} -420 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=A}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=D1}
C {devices/iopin.sym} -400 -170 0 0 {name=p8 lab=D2}
T {bias: every current a ratio of Ib (MPB stack)} -420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPB[11:0] L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=VDD,nb[10:0]}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l2 lab=nb[10:0],NB}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=VDD}
T {MPB: triode bias, 12 in series W=0.42 L=16, gate at VSS: Ib 32..97 nA over corners, supplies and temperatures. L=16, not 20: the ss card gives pclm < 0 at W=0.42 L=20 (doc/notes/startup-pfet-l20-ss.md)} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MND L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {MND: Ib diode, 4 units W=1 L=8; L=8 for matching (sigma Vt 1.2 mV a unit)} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNP L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=PP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=NB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {MNP: 4 units, Ib into MPP: PP settles within about 2 us (Ib/4 into four W=2 L=8 gates took 10 us and made the Q and X pull-ups late: doc/notes/startup-pp-slew.md)} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPP L=4 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l14 lab=PP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=PP}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=VDD}
T {MPP: PMOS mirror diode, 4 units W=1 L=4 (Ib). Each PMOS unit below: W=1 L=4 (sigma Vt 2.9 mV), Ib/4; small gates on PP} 40 290 0 0 0.2 0.2 {}
T {Zero-state kick (1): Q high while IB < 5.3 Ib} -420 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPQ L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} -20 500 0 0 {name=l19 lab=PP}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=VDD}
T {MPQ: Q pull-up, W=1 L=4, Ib/4 (8..25 nA)} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNQ L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 lab=IB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
T {MNQ: W=3 L=4, gate on IB: IB/21 of MB (2 x W=32 L=4), so Q falls once IB passes 5.3 Ib: 0.21..0.64 of nominal at DC (startup_release_*.sp), 1.57 times or more under it at rest. W=4 (0.15..0.43) ended the kick on a 10 ms ramp at slow_cold 1.62 V before the input pair conducted, and the core stayed there (doc/notes/startup-slow-ramp-stall.md)} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 0 730 0 0 {name=l26 lab=VDD}
T {CQ: MIM 5 x 5 um (about 50 fF), Q to VDD: Q rides the ramp, so the kick acts before Ib exists} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPI5 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l28 lab=QB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 20 800 0 0 {name=l30 lab=VDD}
T {MPI5, MNI5: inverter Q to QB (L=1: small crowbar current)} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNI5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l31 lab=QB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 20 900 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPI6 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l36 lab=QK}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l38 lab=VDD}
T {MPI6, MNI6: inverter QB to QK; full swing: each kick device on or at VGS = 0} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNI6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l39 lab=QK}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l41 lab=QB}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNK L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l43 lab=PG}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l45 lab=QK}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l46 lab=VSS}
T {MNK: W=0.42 L=8, PG kick of 2.6..8.8 uA: holds PG low through the ramp against the bank's gate coupling to VDD (about 1.3 uA by estimate) and beats MP5 while MPL limits it to 24 IB with IB under the threshold; weak, so that PG falls slowly and the core overshoots less before IB ends the kick (W=1 L=2: 44 us at trim code 0, slow_cold 1.98 V)} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNDK L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l47 lab=D1}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l49 lab=QK}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l50 lab=VSS}
T {MNDK: W=1 L=2, pulls D1 (MP3/MP4 gates, about 25 pF) from near VDD to conduction in under 1 us; the tail alone would take 10..20 us, with MP5 fully on} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNSW L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l51 lab=D2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l52 lab=D1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l53 lab=QK}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l54 lab=VSS}
T {MNSW: lvt W=2 L=0.5, ties D2 to D1 during the kick: MP5 at its balanced VSG, no wind-up at the release; off: VGS = -D1} 40 1390 0 0 0.2 0.2 {}
T {Core-tracking release (2): VREF against VA + n VT ln(N/(G-1)), N = 48, G = 3} 1380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MNT L=8 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l55 lab=TL}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l57 lab=NB}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l58 lab=VSS}
T {MNT: 3 units, the pair's tail It = 3/4 Ib} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MNA L=4 W=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l60 lab=TL}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l61 lab=A}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l62 lab=VSS}
T {MNA: 48 units W=1 L=4 (N = 48 times MNB), gate on A; both in weak inversion at the threshold} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l63 lab=DB}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l64 lab=TL}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l65 lab=VREF}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l66 lab=VSS}
T {MNB: W=1 L=4, gate on VREF (no DC load on the pin); sigma Vt 1.7 mV, 0.2% of the threshold} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MPD L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l68 lab=DB}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l69 lab=DB}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l70 lab=VDD}
T {MPD: diode of MNB's current, W=2 L=8} 1440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=MPO L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l72 lab=Z}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l73 lab=DB}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l74 lab=VDD}
T {MPO: copy of MNB's current} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=MNZ L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l75 lab=Z}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l77 lab=Z}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l78 lab=VSS}
T {MNZ: diode, W=1 L=8} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MNO L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l79 lab=X}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l81 lab=Z}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l82 lab=VSS}
T {MNO: sinks MNB's current from X: X falls once VREF > VA + n VT ln 24} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MPU L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l84 lab=X}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l85 lab=PP}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l86 lab=VDD}
T {MPU: X pull-up, W=1 L=4, Ib/4 = It/3: G = It/Ipu = 3 in ln(48/(G-1)); 8% sigma of G moves the threshold about 0.5%} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 760 0 0 {name=MPI1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l88 lab=XB}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l89 lab=X}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l90 lab=VDD}
T {MPI1, MNI1: inverter X to XB} 1440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=MNI1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l91 lab=XB}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l93 lab=X}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MPJ1 L=4 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l96 lab=jn}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l97 lab=PP}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l98 lab=VDD}
T {MPJ1: injection Ib (32..97 nA), 4 units W=1 L=4: one unit lifted A over SENSE by only 0.5..0.9 mV in the false region, under some samples' offset (doc/notes/startup-slow-ramp-stall.md)} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1060 0 0 {name=MPJ2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l99 lab=jn}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l100 lab=A}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l101 lab=XB}
C {devices/lab_pin.sym} 1420 1060 0 0 {name=l102 lab=VDD}
T {MPJ2: injection switch, on while X is high: A - SENSE up 2.2..3.0 mV in the false region (Q1 off; slow_cold, -40 C, 1.62 V, benches/blocks/startup_lift.sp), against bad-sign offsets up to 0.77 mV in 50 samples; off: 9 pA at 125 C} 1440 1050 0 0 0.2 0.2 {}
T {wire loads (ideal C), cell about 40 x 80 um} -420 1520 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l103 lab=NB}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 100 1600 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l105 lab=PP}
C {devices/lab_pin.sym} 100 1630 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 200 1600 0 0 {name=Cw3 value=3f m=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 300 1600 0 0 {name=Cw4 value=3f m=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l109 lab=QB}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 400 1600 0 0 {name=Cw5 value=5f m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l111 lab=QK}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 500 1600 0 0 {name=Cw6 value=5f m=1}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l113 lab=TL}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 600 1600 0 0 {name=Cw7 value=3f m=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l115 lab=DB}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 700 1600 0 0 {name=Cw8 value=3f m=1}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l117 lab=Z}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 800 1600 0 0 {name=Cw9 value=5f m=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l119 lab=X}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 900 1600 0 0 {name=Cw10 value=3f m=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l121 lab=XB}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 1000 1600 0 0 {name=Cw11 value=3f m=1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l123 lab=jn}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l124 lab=VSS}
T {Cw1..Cw11: wire loads} -420 1660 0 0 0.2 0.2 {}
