v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller error amplifier (input pair in vref_core)
bias: ratios of IB, 1 uA from the bank's M5; notes: doc/design/vref_amp.md} -420 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=D2}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB L=4 W=32 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {MB: IB diode, 2 units W=32 L=4. Weak inversion at 0.5 uA a unit:
VDSAT 0.06 V at ff, 125 C, where TAIL is only 0.12 V} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT L=4 W=32 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l8 lab=VSS}
T {MT: tail, 3 units = 1.5 uA: pair gm (UGB with CC), D2 slew 0.27 V/us;
faster start-up than with 1 uA} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN5 L=4 W=32 nf=1 mult=7 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l9 lab=PG}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 lab=ibf}
C {devices/lab_pin.sym} 20 830 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l12 lab=VSS}
T {MN5: second-stage sink, 7 units = 3.5 uA. Gate from IB through RF: M5 makes IB follow PG, and the
positive path PG - M5 - IB - MN5 - PG would flatten the loop gain near -10 dB above 100 kHz} 50 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1000 0 0 {name=RF[69:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l13 lab=IB,rf[68:0]}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l14 lab=rf[68:0],ibf}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l15 lab=VSS}
T {RF: 70 units (0.31 MOhm): with MN5's gates (3.9 pF), 130 kHz low-pass on that path;
raises the gain margin from about 10 to 18 dB. No DC current: no offset} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP3 L=12.5 W=200 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l16 lab=D1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 lab=D1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 lab=VDD}
T {MP3: load diode on D1, 0.75 uA, W=200 L=12.5 nf=10. Weak inversion, VSG 1.12 V at ss, -40 C:
the pair keeps 0.19 V over VDSAT at 1.62 V (amp_sat.sp). W/L = 16: density matches MP5's (no systematic offset).
2500 um2, sigma(dVT) 0.17 mV: the load's share of the TC spread falls with area (7.7 ppm/C at 1600 um2,
doc/design/mismatch-split.md); 3600 um2 slowed the start-up to 44.6 us at slow_cold 1.62 V, no yield gain} 1450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP4 L=12.5 W=200 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l20 lab=D2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 lab=D1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l23 lab=VDD}
T {MP4: mirror output, = MP3} 1450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MNC L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l24 lab=D1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l26 lab=D2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l27 lab=VSS}
T {MNC: D1-D2 clamp, off in balance (VDS = 0). Zero state: D1 rises to VDD,
MNC lifts D2, MP5 turns off: the start-up's kick is not fought} 1450 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MP5 L=1.25 W=85 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l28 lab=PG}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l30 lab=s5}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l31 lab=VDD}
T {MP5: second stage, 3.5 uA, W=85 L=1.25 nf=5. Weak inversion: gm about 60 uS; with the bank's 8.3 pF and CC,
PG pole near 0.9 MHz. Short L: 0.4 pF gate. Density = load's (D2 = D1 at balance, no systematic offset):
85 um, not 8 x 160/10, centres it at all corners} 2850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPL L=2 W=240 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l32 lab=s5}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l33 lab=nbp}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l35 lab=VDD}
T {MPL: MP5's current limit, 96 x MPD = 24 uA at IB = 1 uA; triode (about 10 mV) in operation.
Scales with IB: in start-up and overload MP5 sources at most a few times MN5,
so the loop cannot swing PG high enough to drop the core into the false region} 2850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNL L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l36 lab=nbp}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l37 lab=IB}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l39 lab=VSS}
T {MNL: limit reference, half a unit, 0.25 uA} 2850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MPD L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l40 lab=nbp}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l41 lab=nbp}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l43 lab=VDD}
T {MPD: limit reference diode} 2850 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l45 lab=z}
T {CC: Miller, 4 x 26 x 26 um (about 5.5 pF): UGB 57..66 kHz, PM 70.0..75.0 deg, GM 15.5..16.7 dB
at slow_cold and fast_hot (benches/blocks/amp_loop.sp, schematic). 8 units: 85 deg, 0.8 dB more PSRR, but
start-up at ss, 125 C 53.1 us against the 50 us row (39.3 us with 4; benches/blocks/startup_ramp_ss.sp;
doc/notes/amp-cc-startup-hot.md)} 4240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4200 200 0 0 {name=RZ[39:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l46 lab=z,rz[38:0]}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l47 lab=rz[38:0],PG}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l48 lab=VSS}
T {RZ: 40 units (0.18 MOhm) with CC: LHP zero near 180 kHz, under the core's SENSE pole (190..240 kHz).
40, not 36: gives back the 2 deg of PM taken by M4 = 8u's 3 pF on PG (PM 65..70 deg, GM 17.4..18.8 dB
at the six corner points). More RZ raises the loop gain's feed-forward floor (44 units: GM 16.3 dB at slow_cold 1.98 V)} 4240 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 450 0 0 {name=Cw1 value=5f m=1}
C {devices/lab_pin.sym} 4200 420 0 0 {name=l49 lab=z}
C {devices/lab_pin.sym} 4200 480 0 0 {name=l50 lab=VSS}
T {Cw1: z wire load (ideal C)} 4220 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 600 0 0 {name=Cw2 value=10f m=1}
C {devices/lab_pin.sym} 4200 570 0 0 {name=l51 lab=ibf}
C {devices/lab_pin.sym} 4200 630 0 0 {name=l52 lab=VSS}
T {Cw2: ibf wire load (ideal C)} 4220 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 750 0 0 {name=Cw3 value=10f m=1}
C {devices/lab_pin.sym} 4200 720 0 0 {name=l53 lab=s5}
C {devices/lab_pin.sym} 4200 780 0 0 {name=l54 lab=VSS}
T {Cw3: s5 wire load (ideal C)} 4220 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 900 0 0 {name=Cw4 value=5f m=1}
C {devices/lab_pin.sym} 4200 870 0 0 {name=l55 lab=nbp}
C {devices/lab_pin.sym} 4200 930 0 0 {name=l56 lab=VSS}
T {Cw4: nbp wire load (ideal C)} 4220 890 0 0 0.2 0.2 {}
