# Start-up bench: .op and .dc temp scatter VREF by up to 1 mV at default tolerances

**What failed.** The first comparison of VREF with and without the start-up (tt, 1.8 V) reported up to
0.99 mV of difference. The difference was not from the start-up:

- With a .dc temp sweep at the default reltol (1e-3), VREF at -40..-25 C lay 0.2 to 0.4 mV off the value
  that an .op gives at the same temperature, in both circuits.
- With an .op per point, the circuit without a start-up (steered by .nodeset) scattered by up to 1 mV from
  point to point.

**Cause.** A reltol of 1e-3 allows node errors of about 1 mV at 1 V, and this high-gain loop settles
anywhere within them.

**Fix.** `benches/blocks/startup_dctemp.sp` runs an .op per temperature with reltol 1e-6 and vntol 1e-10.
The two circuits then agree within 0.2 to 0.5 uV at most temperatures, and within 3.6 uV at 125 C. The same
scatter reaches the tc bench: 0.4 mV over 165 C is 2.4 ppm/C of box TC, and 1 mV is 6 ppm/C. The tc bench
(not mine) may need tighter tolerances too.
