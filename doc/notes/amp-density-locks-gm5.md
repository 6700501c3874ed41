# Amplifier: a strong-inversion load ties MP5 to a low gm

**What failed.** With a load sized for matching in strong inversion (pfet_01v8_lvt, a stack of six
W=6 L=20, 720 um2, VSG about 1.1 V) and MP5 at the same current density, the loop had a phase margin of
28 deg or less for any CC that put the UGB near 50 kHz or above (tt, slow_cold); GM stayed under 3 dB.

**Cause.** No systematic offset needs D2 = D1 at balance, so MP5 must run at the load's current density.
In strong inversion that density gives gm/I of about 5/V: 4 uA in MP5 is 18..20 uS. Against the bank's
gates on PG, the second pole sits near 110 kHz, at the UGB. A weak-inversion MP5 beside a strong-inversion
load leaves D2 about 0.4 V from D1, and MN2's output conductance (gds/gm about 5.5e-3 for the L=20 lvt pair)
turns that into about 2 mV of offset.

**Fix.** Both in weak inversion: load pfet_01v8 W=160 L=10 (VSG 1.12 V at ss, -40 C, so the pair keeps 0.24 V
of VDS at 1.62 V without lvt devices), MP5 pfet_01v8 W=85 L=1.25 at the matching density (gm 55..68 uS).
The width 85 um, not the nominal ratio, is the value that centres v(SENSE) - v(A) at every corner
(-0.047..+0.004 mV, `benches/blocks/amp_sat.sp`). The cost is offset: a weak-inversion load has gm close to
the pair's, so its 0.21 mV of dVT counts at 0.79 (`amp-offset-against-speed.md`).
