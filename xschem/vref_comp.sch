v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VT lnT compensation junction} -420 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -220 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -190 0 0 {name=p2 lab=A}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -400 -130 0 0 {name=p4 lab=E3}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=E3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
T {Q3: W3p40 as Q1, Q2 (IS sigma 0.22%, XTI 5); fed by M3 = 2u:
2VT/IQ3 small against R3 (review R13)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R3a[17:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=A,r3a[16:0]}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=r3a[16:0],E3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R3b[17:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=B,r3b[16:0]}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=r3b[16:0],E3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
T {R3a, R3b: 18 units each (80 kOhm, R3/R2 = 18/126): in the flat part of the core
sizing run's TC floor, 7.1..7.4 ppm/C for R3 = 70..90 kOhm (ideal amplifier, tt).
One L=18 unit throughout: ratios TC-free (review R4)} 160 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=Cw1 value=10f m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=E3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=VSS}
T {Cw1: E3 wire load (ideal C)} 620 -10 0 0 0.2 0.2 {}
