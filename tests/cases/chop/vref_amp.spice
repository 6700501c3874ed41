* the lines of vref_amp that the chopped variant changes (a cut-down copy, written for the test)
.subckt vref_amp VDD VSS D1 D2 TAIL IB PG
XMP3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=12.5 W=200 nf=10 mult=1 m=1
XMP4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=12.5 W=200 nf=10 mult=1 m=1
XMNC D1 D1 D2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
XMP5 PG D2 s5 VDD sky130_fd_pr__pfet_01v8 L=1.25 W=85 nf=5 mult=1 m=1
XCC D2 z sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=4 m=4
.ends
