* the lines of vref_core that the chopped variant changes (a cut-down copy, written for the test)
.subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB
XMN1 D1 A TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 D2 SENSE TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
