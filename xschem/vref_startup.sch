v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_startup: start-up of the Goolev core. A comparator decides whether the core runs: it sets VREF = 2 R4 I
(the core current through R4, a unit matched to R2) against VA + n VT ln(48/2) (Q1's VEB plus a PTAT offset of
its weak-inversion pair), so the release tracks the core over process and temperature: 0.65 .. 0.93 of the
nominal current (DC, code 32). While the core is below that (X high, K high) a weak kick MNK pulls PG and MPJ
injects about 20 nA into A, so the error amplifier sees A above SENSE and drives the core up itself. While A is
still near ground (zero state or deep false region) a strong kick MNKS, able to beat the amplifier's PMOS output
stage at full drive, pulls PG down. Released, both kicks are off (under 0.1 nA into PG at ff, 1.98 V, 125 C).
Bias: a long PMOS stack in triode (MPB, the triode device), boosted by MPBB only while the kick is on.} -420 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=A}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=VREF}
T {Bias. Every current of the cell is a ratio of Ib, the current of the MPB stack.} -420 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB[11:0] L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=nb[10:0],NB}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD,nb[10:0]}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {MPB: 12 in series, W=0.42 L=16, gate at VSS: the triode device; Ib = 32..97 nA over corners and supply at rest. L=16, not 20: the kit's ss card gives pclm < 0 for W=0.42 L=20.} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBB[2:0] L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=nbb[1:0],NB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=XB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDD,nbb[1:0]}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
T {MPBB: 3 in series, gate XB: adds about 4 Ib only while the kick is on, so the bias, a slow RC line, is up during the ramp (0.16..0.49 uA)} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MND L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {MND: 4 units W=1 L=8, the mirror diode; L=8 for matching (sigma Vt 1.2 mV a unit)} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNT L=8 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=TL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {MNT: 3 units, the pair's tail It = 3/4 Ib} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=PP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {MNP: 1 unit, Ib/4 into MPP} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPP L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l21 lab=PP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=PP}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 lab=VDD}
T {MPP: diode of the PMOS mirror, W=2 L=8 (sigma Vt 1.5 mV)} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPU L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=PP}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=VDD}
T {MPU: pull-up of X, Ipu = Ib/4 = It/3; the ratio G = It/Ipu = 3 enters the threshold as ln(48/(G-1))} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPW L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l29 lab=W}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=PP}
C {devices/lab_pin.sym} 20 570 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l32 lab=VDD}
T {MPW: pull-up of W, Ib/4} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPJ1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l33 lab=jn}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=PP}
C {devices/lab_pin.sym} 20 670 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 0 {name=l36 lab=VDD}
T {MPJ1: injection current, Ib/4: 40..120 nA while the kick is on (bias boosted)} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPJ2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l39 lab=jn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=VDD}
T {MPJ2: switch, on while the kick is on: A rises I R2 = 20..70 mV above SENSE in the false region, well over the amplifier offset, so the amplifier drives the core up; a few mV once Q1 runs. Off: 9 pA at 125 C (VREF moves 4 uV)} 40 790 0 0 0.2 0.2 {}
T {Comparator: VREF against VA + n VT ln(N/(G-1)), N = 48, G = 3} 1400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNA L=4 W=1 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l43 lab=TL}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l44 lab=VSS}
T {MNA: 48 units W=1 L=4 (N = 48 times MNB), gate on A; both in weak inversion at the threshold} 1440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l45 lab=DB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l46 lab=VREF}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l47 lab=TL}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l48 lab=VSS}
T {MNB: W=1 L=4, gate on VREF (no DC load on the pin); sigma Vt 1.7 mV, 0.2% of the threshold} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPD L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l49 lab=DB}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l50 lab=DB}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l52 lab=VDD}
T {MPD: diode of MNB's current, W=2 L=8} 1440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPO L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l53 lab=Z}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l54 lab=DB}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l56 lab=VDD}
T {MPO: copy of MNB's current} 1440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNZ L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l57 lab=Z}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l58 lab=Z}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l60 lab=VSS}
T {MNZ: diode, W=1 L=8} 1440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNO L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=Z}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l64 lab=VSS}
T {MNO: sinks MNB's current from X: X falls once VREF > VA + 5 VT} 1440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CPU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l65 lab=X}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l66 lab=VDD}
T {CPU: cap_mim 5 x 5 um (about 50 fF) to VDD: X rides up with the supply ramp, so the kick and the boost start during the ramp} 1440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPI1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l67 lab=XB}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l68 lab=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l70 lab=VDD}
T {MPI1, MNI1: inverter X to XB (L=1: small crowbar current)} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNI1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l71 lab=XB}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l72 lab=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l74 lab=VSS}
T {} 1440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPI2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l75 lab=K}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l76 lab=XB}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l78 lab=VDD}
T {MPI2, MNI2: inverter XB to K: K is full swing, so the kick is either on or at VGS = 0} 1440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNI2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l79 lab=K}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l80 lab=XB}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l82 lab=VSS}
T {} 1440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNK L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l83 lab=PG}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l84 lab=K}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l86 lab=VSS}
T {MNK: weak kick, W=0.42 L=8: 2.6..8.8 uA into PG until the release, less than the amplifier can oppose} 1440 990 0 0 0.2 0.2 {}
T {Zero state: strong kick while VA is near ground} 2800 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MNV L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l87 lab=W}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l88 lab=A}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 0 {name=l90 lab=VSS}
T {MNV: W=4 L=1, gate on A: pulls W down once VA passes 0.36..0.53 V while kicking (core at 25..35% of nominal, in the false region); at rest W flips at 0.28..0.48 V, well under VA = 0.46..0.80 V of the running core} 2840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPI3 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l91 lab=WB}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l92 lab=W}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l94 lab=VDD}
T {MPI3, MNI3: inverter W to WB} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MNI3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l95 lab=WB}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l96 lab=W}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l98 lab=VSS}
T {} 2840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPI4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l99 lab=WK}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l100 lab=WB}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l102 lab=VDD}
T {MPI4, MNI4: inverter WB to WK} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MNI4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l103 lab=WK}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l104 lab=WB}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l106 lab=VSS}
T {} 2840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNKS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l107 lab=PG}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l108 lab=WK}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l110 lab=VSS}
T {MNKS: strong kick, W=2 L=1: 105..290 uA at WK = VDD, above the amplifier output stage MP5 at full drive (37..117 uA at the same corners); off at VGS = 0, both kicks together 57 pA at ff, 1.98 V, 125 C} 2840 390 0 0 0.2 0.2 {}
T {Wire-load estimates (ideal C) of the nets inside the cell, about 50 x 80 um} -420 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l111 lab=X}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 100 1200 0 0 {name=Cw2 value=5f m=1}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l113 lab=NB}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 200 1200 0 0 {name=Cw3 value=5f m=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l115 lab=TL}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 300 1200 0 0 {name=Cw4 value=3f m=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l117 lab=DB}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 400 1200 0 0 {name=Cw5 value=3f m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l119 lab=Z}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 500 1200 0 0 {name=Cw6 value=5f m=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l121 lab=PP}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 600 1200 0 0 {name=Cw7 value=3f m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l123 lab=W}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 700 1200 0 0 {name=Cw8 value=3f m=1}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l125 lab=K}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 800 1200 0 0 {name=Cw9 value=3f m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l127 lab=WK}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 900 1200 0 0 {name=Cw10 value=3f m=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l129 lab=XB}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l130 lab=VSS}
T {Cw1..Cw10: wire-load estimate (ideal C)} -420 1260 0 0 0.2 0.2 {}
