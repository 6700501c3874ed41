* stand-in for vref_comp (written for the test)
.subckt vref_comp VDD
.ends
