v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=E2}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=SENSE}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=T0}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=T1}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=T2}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=T3}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=T4}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=T5}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=PG}
T {Kelvin divider Rd, E2 to B: 300 unit res_high_po (L=18, W=1.41), Rd = 229.385 units} -400 -1000 0 0 0.3 0.3 {}
T {taps tp[0] (E2 side, code 63) .. tp[63] (B side, code 0); a = R(E2..tap)/Rd} -400 -970 0 0 0.3 0.3 {}
T {tap tree: 6 levels of lvt switches, code T5..T0; SENSE drives a gate only (no DC current)} -400 -940 0 0 0.3 0.3 {}
T {tree bodies: isolated p-well on the mid tap tp[32], deep n-well on the quiet node DNW: every junction within a few mV,} -400 -910 0 0 0.3 0.3 {}
T {so junction leakage at 125 C neither pulls the taps nor raises Vth} -400 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -600 0 0 {name=RU[17:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=B,nu[16:0]}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=nu[16:0],tp[63]}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=VSS}
T {upper fixed part, 18 units: a(0) = 0.9215 (code 0, VREF -5.5%)} 30 -625 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -420 0 0 {name=RF5[10:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l4 lab=tp[63:53]}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 lab=tp[62:52]}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 lab=VSS}
T {group 5, taps 52..63 (codes 11..0): 11 series units = 11 segments,} 30 -445 0 0 0.25 0.25 {}
T {each bypassed by RB5: segment 5/(11+5) = 0.3125 unit, graded to the law's slope} 30 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -420 0 0 {name=RB5[4:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l7 lab=tp[63],b5[3:0]}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l8 lab=b5[3:0],tp[52]}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l9 lab=VSS}
T {RB5: 5 series units (whole units: TC-free)} 630 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -270 0 0 {name=RF4[8:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l10 lab=tp[52:44]}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l11 lab=tp[51:43]}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l12 lab=VSS}
T {group 4, taps 43..52 (codes 20..11): 9 series units = 9 segments,} 30 -295 0 0 0.25 0.25 {}
T {each bypassed by RB4: segment 4/(9+4) = 0.3077 unit, graded to the law's slope} 30 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -270 0 0 {name=RB4[3:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l13 lab=tp[52],b4[2:0]}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l14 lab=b4[2:0],tp[43]}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l15 lab=VSS}
T {RB4: 4 series units (whole units: TC-free)} 630 -295 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -120 0 0 {name=RF3[11:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l16 lab=tp[43:32]}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l17 lab=tp[42:31]}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l18 lab=VSS}
T {group 3, taps 31..43 (codes 32..20): 12 series units = 12 segments,} 30 -145 0 0 0.25 0.25 {}
T {each bypassed by RB3: segment 5/(12+5) = 0.2941 unit, graded to the law's slope} 30 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -120 0 0 {name=RB3[4:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l19 lab=tp[43],b3[3:0]}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l20 lab=b3[3:0],tp[31]}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l21 lab=VSS}
T {RB3: 5 series units (whole units: TC-free)} 630 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 30 0 0 {name=RF2[14:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 0 0 0 {name=l22 lab=tp[31:17]}
C {devices/lab_pin.sym} 0 60 0 0 {name=l23 lab=tp[30:16]}
C {devices/lab_pin.sym} -20 30 0 0 {name=l24 lab=VSS}
T {group 2, taps 16..31 (codes 47..32): 15 series units = 15 segments,} 30 5 0 0 0.25 0.25 {}
T {each bypassed by RB2: segment 6/(15+6) = 0.2857 unit, graded to the law's slope} 30 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 30 0 0 {name=RB2[5:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l25 lab=tp[31],b2[4:0]}
C {devices/lab_pin.sym} 600 60 0 0 {name=l26 lab=b2[4:0],tp[16]}
C {devices/lab_pin.sym} 580 30 0 0 {name=l27 lab=VSS}
T {RB2: 6 series units (whole units: TC-free)} 630 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 180 0 0 {name=RF1[15:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l28 lab=tp[16:1]}
C {devices/lab_pin.sym} 0 210 0 0 {name=l29 lab=tp[15:0]}
C {devices/lab_pin.sym} -20 180 0 0 {name=l30 lab=VSS}
T {group 1, taps 0..16 (codes 63..47): 16 series units = 16 segments,} 30 155 0 0 0.25 0.25 {}
T {each bypassed by RB1: segment 6/(16+6) = 0.2727 unit, graded to the law's slope} 30 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 180 0 0 {name=RB1[5:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 150 0 0 {name=l31 lab=tp[16],b1[4:0]}
C {devices/lab_pin.sym} 600 210 0 0 {name=l32 lab=b1[4:0],tp[0]}
C {devices/lab_pin.sym} 580 180 0 0 {name=l33 lab=VSS}
T {RB1: 6 series units (whole units: TC-free)} 630 155 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 330 0 0 {name=RL[192:0] L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 300 0 0 {name=l34 lab=tp[0],nl[191:0]}
C {devices/lab_pin.sym} 0 360 0 0 {name=l35 lab=nl[191:0],E2}
C {devices/lab_pin.sym} -20 330 0 0 {name=l36 lab=VSS}
T {lower fixed part, 193 units: a(63) = 0.8414 (code 63, VREF +5.3%)} 30 305 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -600 0 0 {name=MA1[31:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l37 lab=n1[31:0]}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l38 lab=tp[62:0:2]}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l39 lab=T0}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l40 lab=tp[32]}
T {level 1, even side (T0=1): 64 switches at the taps: W=1: Ron about 7k at ss, -40 C, 1.62 V, tap 0.8 V, with little junction} 1550 -625 0 0 0.25 0.25 {}
T {L=0.15: lvt minimum, the gate sees only VDD - 0.8 V of drive at -40 C; body tp[32] (isolated p-well)} 1550 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -510 0 0 {name=MB1[31:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -540 0 0 {name=l41 lab=n1[31:0]}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l42 lab=tp[63:1:2]}
C {devices/lab_pin.sym} 1480 -510 0 0 {name=l43 lab=T0_N}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l44 lab=tp[32]}
T {level 1, odd side (T0=0): same size as its pair} 1550 -535 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -400 0 0 {name=MA2[15:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l45 lab=n2[15:0]}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l46 lab=n1[30:0:2]}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l47 lab=T1}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l48 lab=tp[32]}
T {level 2, even side (T1=1): 32 switches: as level 1} 1550 -425 0 0 0.25 0.25 {}
T {L=0.15 as level 1} 1550 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -310 0 0 {name=MB2[15:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l49 lab=n2[15:0]}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l50 lab=n1[31:1:2]}
C {devices/lab_pin.sym} 1480 -310 0 0 {name=l51 lab=T1_N}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l52 lab=tp[32]}
T {level 2, odd side (T1=0): same size as its pair} 1550 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=MA3[7:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l53 lab=n3[7:0]}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l54 lab=n2[14:0:2]}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l55 lab=T2}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l56 lab=tp[32]}
T {level 3, even side (T2=1): 16 switches: W=2, Ron 2.7k; few devices, so width costs little junction} 1550 -225 0 0 0.25 0.25 {}
T {L=0.15 as level 1} 1550 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -110 0 0 {name=MB3[7:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l57 lab=n3[7:0]}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l58 lab=n2[15:1:2]}
C {devices/lab_pin.sym} 1480 -110 0 0 {name=l59 lab=T2_N}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l60 lab=tp[32]}
T {level 3, odd side (T2=0): same size as its pair} 1550 -135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MA4[3:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l61 lab=n4[3:0]}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l62 lab=n3[6:0:2]}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l63 lab=T3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l64 lab=tp[32]}
T {level 4, even side (T3=1): 8 switches: as level 3} 1550 -25 0 0 0.25 0.25 {}
T {L=0.15 as level 1} 1550 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 90 0 0 {name=MB4[3:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l65 lab=n4[3:0]}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l66 lab=n3[7:1:2]}
C {devices/lab_pin.sym} 1480 90 0 0 {name=l67 lab=T3_N}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l68 lab=tp[32]}
T {level 4, odd side (T3=0): same size as its pair} 1550 65 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MA5[1:0] L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l69 lab=n5[1:0]}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l70 lab=n4[2:0:2]}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l71 lab=T4}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l72 lab=tp[32]}
T {level 5, even side (T4=1): 4 switches: W=4, Ron 1.1k on the shared path} 1550 175 0 0 0.25 0.25 {}
T {L=0.15 as level 1} 1550 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 290 0 0 {name=MB5[1:0] L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l73 lab=n5[1:0]}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l74 lab=n4[3:1:2]}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l75 lab=T4_N}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l76 lab=tp[32]}
T {level 5, odd side (T4=0): same size as its pair} 1550 265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MA6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l77 lab=SENSE}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l78 lab=n5[0]}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l79 lab=T5}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l80 lab=tp[32]}
T {level 6, even side (T5=1): 2 switches into SENSE: as level 5} 1550 375 0 0 0.25 0.25 {}
T {L=0.15 as level 1} 1550 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 490 0 0 {name=MB6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l81 lab=SENSE}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l82 lab=n5[1]}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l83 lab=T5_N}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l84 lab=tp[32]}
T {level 6, odd side (T5=0): same size as its pair} 1550 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MIP[5:0] L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l85 lab=T5_N,T4_N,T3_N,T2_N,T1_N,T0_N}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l87 lab=T5,T4,T3,T2,T1,T0}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l88 lab=VDD}
T {complement inverters (static, gates only): W=0.84 L=0.5, twice the n width: mid-rail trip} 3050 -625 0 0 0.25 0.25 {}
T {L=0.5: less off-state leakage at ff, 125 C; static pins, speed irrelevant} 3050 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -450 0 0 {name=MIN[5:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -480 0 0 {name=l89 lab=T5_N,T4_N,T3_N,T2_N,T1_N,T0_N}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2980 -450 0 0 {name=l91 lab=T5,T4,T3,T2,T1,T0}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l92 lab=VSS}
T {W=0.42 (minimum) L=0.5: drives at most 32 switch gates (about 60 fF)} 3050 -475 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=MW L=10 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l94 lab=DNW}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l95 lab=PG}
C {devices/lab_pin.sym} 3620 -600 0 0 {name=l96 lab=VDD}
T {deep n-well bias DNW: MW, gate on PG as the bank's, copies the bank's gate voltage from VDD: 0.44..0.61 uA,} 3650 -625 0 0 0.25 0.25 {}
T {little of the supply's ripple; L=10, W=1: a small current without a degeneration string} 3650 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -450 0 0 {name=MDW1 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -480 0 0 {name=l97 lab=DNW}
C {devices/lab_pin.sym} 3620 -420 0 0 {name=l98 lab=dw1}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l99 lab=DNW}
C {devices/lab_pin.sym} 3620 -450 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -300 0 0 {name=MDW2 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l101 lab=dw1}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l103 lab=dw1}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l104 lab=VSS}
T {two lvt diodes: DNW 0.99..1.07 V at -40 C, 0.71 V at 125 C, 0.19 V or more above the p-well (tp[32], near A);} 3650 -475 0 0 0.25 0.25 {}
T {W=8 L=2: a low current density keeps DNW low enough that MW stays saturated at 1.62 V, -40 C} 3650 -450 0 0 0.25 0.25 {}
T {their 1/gm holds DNW at 1 kHz; they also carry the deep n-well's leakage to the substrate (about 3 nA at 125 C)} 3650 -325 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 3000 -150 0 0 {name=PWELL only_toplevel=false value="* Estimated junctions of the tree's isolated p-well until the cell is drawn. DPW: p-well (tp[32]) to deep
* n-well (DNW), 500 um2, 90 um. DNS: deep n-well and its n-well ring to the substrate, 625 um2, 100 um.
* Parameters of the kit's pw2dn and ps2dn diodes (tt capacitance) with rs = 0: the kit subckts' area-scaled rs
* (about 1e-12 Ohm) upsets the operating point of the divider node it sits on.
.model dpw2dn_est d level=3 tlevc=1 area=1e12 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tref=30
+ cj=3.824e-16 mj=0.33982 pb=0.58758 cjsw=3.743e-16 mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675
.model dps2dn_est d level=3 tlevc=1 area=1e12 js=6.1049e-17 jsw=8.1115e-16 n=1.0791 eg=1.17 xti=1 tref=30
+ cj=7.743e-17 mj=0.49 pb=0.5348 cjsw=8.1664e-16 mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675
DPW tp[32] DNW dpw2dn_est area=500 pj=90
DNS VSS DNW dps2dn_est area=625 pj=100
* wire-load estimates (ideal C): DNW and dw1, 20 um each
CwDNW DNW VSS 2f
Cwdw1 dw1 VSS 2f"}
