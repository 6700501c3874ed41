v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper clock of the chopped variant (not in the product's top cell yet: doc/design/chopper.md): two
non-overlapping phases from CHOP (CMOS 0/VDD, 2..4 MHz) for the input and output choppers. Phase 1 (P1 high)
while CHOP is low, phase 2 (P2 high) while CHOP is high; CHOP held static leaves the amplifier in that phase} -420 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=CHOP}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=P1}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=P1B}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=P2}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1001 lab=cb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1002 lab=CHOP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1003 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1004 lab=VDD}
T {I0, I1: CHOP's input buffer, smallest devices (the pin sees about 2 fF)} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1005 lab=cb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l1006 lab=CHOP}
C {devices/lab_pin.sym} 20 180 0 0 {name=l1007 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1008 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l1009 lab=ca}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1010 lab=cb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1011 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l1012 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l1013 lab=ca}
C {devices/lab_pin.sym} -20 550 0 0 {name=l1014 lab=cb}
C {devices/lab_pin.sym} 20 580 0 0 {name=l1015 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 0 {name=l1016 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA1 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l1017 lab=x1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l1018 lab=ca}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l1019 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l1020 lab=VDD}
T {NOR1 (ca, P2) and NOR2 (cb, P1): the cross-coupled pair that makes the phases non-overlapping;
each waits for the other phase's output P2 or P1 to fall. L=0.5 lengthens the dead time to about 1..3 ns, so that
the switches of both phases are never on together after 100 um of line} 650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPB1 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 0 {name=l1021 lab=n1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l1022 lab=P2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l1023 lab=x1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l1024 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNA1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l1025 lab=n1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l1026 lab=ca}
C {devices/lab_pin.sym} 620 430 0 0 {name=l1027 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l1028 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNB1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l1029 lab=n1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l1030 lab=P2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l1031 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l1032 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l1033 lab=P1B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l1034 lab=n1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l1035 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l1036 lab=VDD}
T {D1A, D1B: drivers of P1B and P1 (about 35 fF each with the lines); D2A, D2B the same for phase 2} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MND1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l1037 lab=P1B}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l1038 lab=n1}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l1039 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l1040 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPD1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l1041 lab=P1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l1042 lab=P1B}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l1043 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l1044 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MND1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l1045 lab=P1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l1046 lab=P1B}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l1047 lab=VSS}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l1048 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA2 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l1049 lab=x2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1050 lab=cb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l1051 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l1052 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPB2 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l1053 lab=n2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1054 lab=P1}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l1055 lab=x2}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l1056 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNA2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l1057 lab=n2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1058 lab=cb}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l1059 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l1060 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNB2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l1061 lab=n2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l1062 lab=P1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l1063 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l1064 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPD2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l1065 lab=P2B}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l1066 lab=n2}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l1067 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l1068 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MND2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l1069 lab=P2B}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l1070 lab=n2}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l1071 lab=VSS}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l1072 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MPD2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l1073 lab=P2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l1074 lab=P2B}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l1075 lab=VDD}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l1076 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MND2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l1077 lab=P2}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l1078 lab=P2B}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l1079 lab=VSS}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l1080 lab=VSS}
C {devices/capa.sym} 0 900 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l1081 lab=cb}
C {devices/lab_pin.sym} 0 930 0 0 {name=l1082 lab=VSS}
T {Cw1..Cw6: wire loads of cb, ca, n1, n2, x1, x2 (ideal C)} 20 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 900 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l1083 lab=ca}
C {devices/lab_pin.sym} 300 930 0 0 {name=l1084 lab=VSS}
C {devices/capa.sym} 600 900 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l1085 lab=n1}
C {devices/lab_pin.sym} 600 930 0 0 {name=l1086 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l1087 lab=n2}
C {devices/lab_pin.sym} 900 930 0 0 {name=l1088 lab=VSS}
C {devices/capa.sym} 1200 900 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l1089 lab=x1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l1090 lab=VSS}
C {devices/capa.sym} 1500 900 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l1091 lab=x2}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l1092 lab=VSS}
