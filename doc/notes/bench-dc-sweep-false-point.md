# The tc and mc benches: one point of the temperature sweep on a false solution

**What failed.** In CI, mc sample 4 at slow_cold gave no figure: its `.dc temp -40 125 5` read 0.249 V at
80 C while its neighbours read 1.001 V ("off-branch reading in the temperature sweep: min 0.248869"), so the
row mc_tc_yield was "not measured" (49 of 50 samples) instead of its figure. The same sample had passed on the
earlier drawing of the core; the interleaved R1 (review M4) moved its extracted netlist slightly.

**Cause.** A DC sweep starts each point from the previous point's solution; at 80 C that sample's Newton
iteration fell into the reference's false state, which is a DC solution. A sweep run the other way down in
temperature fell into it at the same point.

**Fix.** `benches/include/trimmed_tc.spice` sweeps down and then up; a point off the right branch in the up
sweep takes the down sweep's reading, and where both sweeps agree they must do so within 0.1 mV; a point off
the branch in both is settled by a transient from the supply ramp at that temperature, the part's own start-up,
and is refused if that too is off the branch. Sample 4 now reads 80 C from the transient and passes; the
other figures are unchanged where both sweeps are on the branch (tc at tt: 9.7128 ppm/C as before).
