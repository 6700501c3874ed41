# Amplifier: PSRR at 1 kHz under the 55 dB target

**What failed.** `benches/blocks/amp_psrr.sp`: PSRR of VREF at 1 kHz 45.7 dB at tt, 1.8 V; 42.2..47.2 dB over
the seven points. The limit of 40 dB holds; the 55 dB target does not.

**Cause.** Above the dominant pole (about 35 Hz) the loop gain falls with frequency; at 1 kHz it is about
36 dB with the UGB at 60 kHz, and it has to cover the open-loop coupling of the supply into the bank's
current. MN5's output conductance is not what limits: an MN5 of L=8 or L=16 moved the 1 kHz figure by
0.2 and 0.4 dB. An idealised amplifier with its output referred to VDD gave 35.6 dB in the same core, so the
real amplifier's capacitive tracking of VDD on PG already helps.

**Status.** Open. The UGB cannot rise much (gain margin, and the 100 kHz limit); the remaining lever is
an output stage whose PG follows VDD more closely at 1 kHz. Not tried yet.

**Later.** A split of the 1 kHz supply path by device group (`amp-psrr-trim-path.md`) shows the bank and
this amplifier cancelling to about 3.7 mV/V at slow_cold 1.62 V, and the trim cell's deep n-well junction
and inverters adding 5.4 mV/V at SENSE, where the loop gain does not act.
