# VEB(T) of the pnp candidates, and the choice of device

Choice: W3p40L3p40 for Q1, Q2 and Q3. Its IS mismatch is 0.13 x 1.66% = 0.22% a device against 1.66% for
W0p68L0p68 (kit, models_bjt.spice), and its VEB follows the Gummel-Poon law more closely (residual 49 uV
against 236 uV), so the VT lnT compensation has less unexplained curvature left to fight.

Run: `make veb` (deck `benches/blocks/veb_char.sp`, fit `scripts/veb_fit.py`), schematic devices, tt,
-40..125 C in 5 C steps, each device forced by an emitter current with base and collector at ground.
Fit: VEB = a + b T + c T ln T over T in kelvin, XTI = -c q/k, VG0 = a.

| device, current | VEB at 27 C | fitted XTI | fitted VG0 | largest residual |
|---|---|---|---|---|
| pnp_05v5_W3p40L3p40, 1 uA (Q1) | 0.6796 V | 5.64 | 1.109 V | 49 uV |
| pnp_05v5_W0p68L0p68, 1 uA | 0.7426 V | 5.76 | 1.110 V | 236 uV |
| pnp_05v5_W3p40L3p40, 2 uA (Q3) | 0.6978 V | 5.63 | 1.110 V | 43 uV |
| 8 x pnp_05v5_W3p40L3p40, 8 uA (Q2) | 0.6796 V | 5.64 | 1.109 V | 49 uV |

The fitted XTI, 5.6, is above the model card's xti = 5: with the emitter current forced, the collector
current also follows the beta of the model, which rises with T (xtb = 1.692), and the fit takes that
into XTI. The compensation is therefore set by the core sizing run, not by R3 = R2/(XTI - 1) alone (which, with
XTI = 5.64 and R2 = 0.56 MOhm, would give 0.12 MOhm). `make core-sizing` (deck
`benches/blocks/core_sizing.sp`: ideal amplifier and mirror, kit pnps and res_high_po, tt; R1 in steps
of 0.5..1 kOhm) gives the least box TC over R1 for each R3:

| R3 (kOhm) | 60 | 70 | 80 | 90 | 100 | 120 |
|---|---|---|---|---|---|---|
| least TC found (ppm/C) | 12.6 | 7.2 | 7.1 | 7.4 | 6.4 | 51.8 |

(The R1 steps are coarse against the minimum, so these are upper bounds of the floor.) R3 = 18 units
(80 kOhm) sits in the flat part; the zero-TC point there is R1 near 89.5 kOhm with VREF = 0.992 V at
R4 = 256 kOhm. The floor, a residue that falls at both ends of the range, is the part of the curvature
that the single R3 term cannot take: beta(T) and the temperature terms of NF (tnf1, tnf2).
