* unit-count cases: R1 3 units in series, R2 two strings of 2 in parallel, a tapped divider of 4 units
.subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB
XR1a B n1 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR1b n1 n2 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR1c n2 E2 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2a1 A m1 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2a2 m1 VSS VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2a3 A m2 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2a4 m2 VSS VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR2b B VSS VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=2 m=1
XMP1 A PG s1 VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1 mult=1 m=1
XMP4 OUT PG s4 VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1 mult=1 m=4
XRS1 s1 VDD VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XRS4 s4 VDD VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=4
.ends
.subckt vref_comp VSS A B E3
XR3a A E3 VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR3b B E3 VSS sky130_fd_pr__res_high_po_1p41 l=18
.ends
.subckt vref_out VSS OUT
XR4[1] r OUT VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
XR4[0] VSS r VSS sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
.ends
