# Loop: M4 = 8u took two degrees of phase margin

**What failed.** With M4 raised from 4u to 8u (output pole halved, review L1), four more bank units put
about 3 pF more on PG. The loop bench (schematic) lost 1.9..2.3 deg of phase margin: 62.8 deg at
slow_cold 1.62 V against 64.9; at the crossings, 55.5 deg with ss fets and low passives at 1.62 V, -40 C
(57.9 before) and 58.5 deg with ff fets at 1.62 V, -40 C (61.0 before), `make crossings`.

**Cause.** The second stage's pole at PG moves down with PG's load; the LHP zero of CC and RZ stayed
where it was.

**Fix.** RZ from 36 to 40 units (zero near 180 kHz, just under the SENSE pole): PM 65.0..69.7 deg and GM
17.4..18.8 dB at the six corner points, the figures the loop had before the change. 44 units gave
67.2..71.9 deg but GM down to 16.3 dB at slow_cold 1.98 V; 32 units 60.6..65.4 deg.
