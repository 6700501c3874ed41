* stand-in for vref_startup (written for the test)
.subckt vref_startup VDD
.ends
