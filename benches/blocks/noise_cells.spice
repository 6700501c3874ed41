* noise_cells: a bank unit as in xschem/vref_core.sch, for the noise block decks
* five unit resistors in series
.subckt noise_str5 a b
XR0 a n1 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR1 n1 n2 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2 n2 n3 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR3 n3 n4 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR4 n4 b 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
.ends noise_str5
* one unit's degeneration string: 45 units
.subckt noise_str45 a b
X0 a n1 noise_str5
X1 n1 n2 noise_str5
X2 n2 n3 noise_str5
X3 n3 n4 noise_str5
X4 n4 n5 noise_str5
X5 n5 n6 noise_str5
X6 n6 n7 noise_str5
X7 n7 n8 noise_str5
X8 n8 b noise_str5
.ends noise_str45
* bank unit: pfet W=40 L=10 on its string
.subckt noise_bank_unit d g vdd
Xs vdd s noise_str45
XM d g s vdd sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends noise_bank_unit
