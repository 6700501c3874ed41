* stand-in for vref_out (written for the test)
.subckt vref_out VDD
.ends
