v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_amp: the error amplifier less its input pair (MN1, MN2 in vref_core). Two-stage Miller op-amp:
PMOS mirror load with its diode on D1, output D2; PMOS common-source second stage into an NMOS sink,
driving PG, the gates of the PMOS bank. Its bias IB comes from M5 (1u) of the bank, so it tracks the core.} -420 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=D2}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
T {MB: diode of the bias mirror, takes IB = 1 uA; L = 8 for matching and output resistance} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 320 330 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l8 lab=VSS}
T {MT: tail, 1:1 with MB, 1 uA} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VDD}
T {MP3: load diode on D1, 0.5 uA; L = 8 for matching} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP4 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 lab=D2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
T {MP4: load mirror output, equal to MP3} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP5 L=8 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 lab=PG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=D2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VDD}
T {MP5: second stage, W/L 8x MP3 so that at balance it carries 8 x 0.5 uA = the sink's 4 uA (no
systematic offset)} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN5 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l24 lab=VSS}
T {MN5: second-stage sink, 4x MB = 4 uA, sets the slew and the pole at PG} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l25 lab=D2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l26 lab=z}
T {CC: Miller capacitor, about 1 pF} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 150 0 0 {name=RZ[9:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 120 0 0 {name=l27 lab=z,rz[8:0]}
C {devices/lab_pin.sym} 900 180 0 0 {name=l28 lab=rz[8:0],PG}
C {devices/lab_pin.sym} 880 150 0 0 {name=l29 lab=VSS}
T {RZ: 10 units (44 kOhm) in series with CC, moves the Miller zero} 940 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l30 lab=z}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l31 lab=VSS}
T {Cw1: wire-load estimate of net z (ideal C)} 1220 -10 0 0 0.2 0.2 {}
