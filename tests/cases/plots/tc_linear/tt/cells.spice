* synthetic test case, written by tests/cases/plots/synthetic.py
* vref_core
.subckt vref_core VDD VSS
.ends
