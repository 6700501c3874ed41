v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output resistor and filter} -420 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -190 0 0 {name=p2 lab=OUT}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R4[28:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT,r4[27:0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r4[27:0],VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R4: 29 units (0.128 MOhm at tt), the unit of R1, R2, R3. VREF = 4 R4 I (M4 = 8u): 4 x 29/126, = 2 x 58/126, puts
the zero-TC VREF of the core sizing run (tt, code 32, ideal amplifier) at 1.000 V.
Also the pin's output resistance, half that with M4 = 4u (review R6, L1)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
T {C1: 38 x 38 um, about 2.9 pF: filters M4's noise and supply feed-through; kT/C set by C1 + 10 pF, not R4.
tau = R4 (C1 + 10 pF) 1.7 us at tt, under 2 us at slow_cold: 0.1% in 7 tau = 14 us
of the 50 us start-up row (review R6, L1)} 340 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Cw1 value=20f m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=VSS}
T {Cw1: OUT wire load (ideal C)} 620 -10 0 0 0.2 0.2 {}
