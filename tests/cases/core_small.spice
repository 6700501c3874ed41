* a cut-down vref_core for the labelling tests, in the extracted form and (M2) the schematic's
.subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB
XM1 A PG s1 VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1
XM4 s4 PG OUT VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1
XMD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1
XMP2[0] B PG s2 VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XRS2[0] VDD s2 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XRS1a VDD n1 VSS sky130_fd_pr__res_high_po_1p41 l=18
XRS1b n1 s1 VSS sky130_fd_pr__res_high_po_1p41 l=18
XRS4a VDD n4 VSS sky130_fd_pr__res_high_po_1p41 l=18
XRS4b n4 s4 VSS sky130_fd_pr__res_high_po_1p41 l=18
XR2a A n2 VSS sky130_fd_pr__res_high_po_1p41 l=18
XR2b n2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=18
XR1 B E2 VSS sky130_fd_pr__res_high_po_1p41 l=18
XRD VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=18
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XN1 D1 A TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=12.5
XN2 TAIL SENSE D2 VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=12.5
C1 n1 n4 1f
C2 n2 VSS 1f
.ends
