* stand-in for vref_trim (written for the test)
.subckt vref_trim VDD
.ends
