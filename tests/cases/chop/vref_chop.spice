* stand-in for vref_chop (written for the test)
.subckt vref_chop VDD
.ends
