# Layout: benches on the extracted core ran 7 to 12 times slower

**What failed.** With the first drawn core in place (quad halves of one finger, R2 rows of 45 + 45 + 36),
the loop bench at tt took 102 s against 8.7 s on the schematic (`signoff sim signoff/vref_core.toml loop
--corner tt`, with and without `--schematic`), and the tc bench at tt 7 min 20 s against 57 s. By that ratio
the whole of CI, 13.4 min on the schematic, would run for more than an hour (an estimate), against the 30
minutes that CI aims at.

**Cause.** The extracted netlist holds 3518 capacitors (2939 fF, Magic, capacitance only, no threshold).
2297 of them couple two inner nodes of the resistor strings, neither a port nor a source node (lane A's
jumpers pass over lane B's heads and the other way round, and neighbouring rows face each other). Run with
ngspice alone on the loop deck at tt: the transient took the same number of time points with and without
those capacitors (1291 and 1294), but about 8 times longer per point (53.4 s against 6.6 s); without them,
or with the capacitors to VSS alone, the whole bench ran in 8 to 9 s. The time per point grew, not the
number of points: read as the couplings making the matrix of ngspice's default sparse solver dearer to
factor (an inference from these timings, not traced inside ngspice).

**Fix.** The sign-off configurations solve with KLU (`options = "klu ..."` in `[spice]` of
signoff/goolev.toml and signoff/vref_core.toml). Run with ngspice alone (outside signoff), the loop deck at
tt on the extracted core then took 14.8 s and gave the margins of the sparse run (66.9367 deg and 18.284 dB
in both); through `signoff sim signoff/vref_core.toml loop --corner tt`, extraction included, 16.1 s. The tc
bench at tt took 1 min 51 s on the extracted core (9.6886 ppm/C; 9.6890 with the sparse solver) and 52 s on
the schematic (9.6736 ppm/C; 9.6739 with the sparse solver). ngspice refuses .noise under KLU ("Noise
simulation is not (yet) supported with 'option KLU'"), so a deck that runs .noise switches back with `option
sparse` inside its control block first; no sign-off bench runs .noise yet.
