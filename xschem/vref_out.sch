v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_out: the output resistor and its filter. M4 (8u, four times the leg current) drives R4, so
VREF = (M4/M1) R4 I = 4 R4 I; R4 is the same unit as R1, R2, R3, so VREF rests on ratios.} -420 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -190 0 0 {name=p2 lab=OUT}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R4[28:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT,r4[27:0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r4[27:0],VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R4: 29 units (0.128 MOhm at tt): with M4 = 8u, (M4/M1) R4/R2 = 4 x 29/126, the same as 2 x 58/126, which
puts the zero-TC VREF of the core sizing run (tt, code 32, ideal amplifier) at 1.000 V; also the output
resistance of the pin, half of what it was with M4 = 4u (review R6, L1)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
T {C1: cap_mim_m3_1 38 x 38 um, about 2.9 pF: filters M4's noise and supply feed-through; C1 + 10 pF sets the
kT/C noise at VREF, which R4 does not change. With the rated 10 pF load, tau = R4 (C1 + 10 pF) is about
1.7 us at tt and under 2 us at slow_cold, so 0.1% takes about 7 tau = 14 us of the 50 us start-up row (review R6, L1)} 340 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Cw1 value=20f m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=VSS}
T {Cw1: wire-load estimate of net OUT inside the cell (ideal C)} 620 -10 0 0 0.2 0.2 {}
