# PSRR under its row at ff with high R and C, 1.62 V, -40 C: the trim tree's deep n-well on VDD

**What failed.** At the crossing of ff transistors with high R and C, 1.62 V, -40 C (corner ff_high_rc_cold
of `crossings/goolev.toml`), the psrr bench gave 39.84 dB at 1 kHz at code 63 against the 40 dB row (40.48
at the trimmed code 36, 42.99 at code 0; extracted core, trim pins carrying the ripple; `signoff sim
crossings/goolev.toml psrr --corner ff_high_rc_cold`). The crossings had run ff with high R and C only at
1.98 V and 125 C.

**Cause.** The 1 kHz path split by VDD connection, each group alone given the ripple (a copy of the psrr run
at code 63 with a 0 V source in each group's supply, extracted core), in mV of VREF a V of VDD:

| group | 1.62 V | 1.98 V (schematic) |
|---|---|---|
| PMOS bank M1..M5 with their n-wells | +5.16 +51.00j | +3.17 +50.93j |
| amplifier's first stage MP3, MP4 | +226.52 -2.07j | +200.62 -2.80j |
| amplifier's second stage MP5, MPL, MPD | -226.39 -51.84j | -202.44 -48.50j |
| trim cell: p-well to deep n-well junction DPW (deep n-well on VDD) | -0.09 -3.34j | -0.08 -3.13j |
| trim cell: the high pins through the switch gates | -0.06 -2.53j | -0.07 -2.65j |
| start-up, complement inverters | under 0.01 | under 0.01 |
| total | +5.34 -8.67j (39.84 dB) | +1.37 -6.05j (44.15 dB) |

The bank and the amplifier cancel to an in-phase remainder that grows at low supply: there the second
stage's sink MN5 sits at PG = 0.18 V (gm/gds 136 against 214 at 1.98 V) and M4 at 0.38 V of VSD, and the
loop's gain at 1 kHz has more real part. The two trim-cell terms enter at SENSE, the amplifier's (+) input,
where the loop does not reject them, and DPW was the largest single term left.

**Tried** (psrr bench through `signoff sim`, extracted core, unless a figure names its run).
1. The second stage's gain: MN5 W=64 L=8 alone gave 39.14 dB (its current moved with its length and VREF
   rose 5 mV); MB, MT, MN5 and MNL all at L=8 with W/L kept gave 40.20 dB (+0.36 dB): the remainder's real
   part fell from 5.34 to 4.74 mV/V only.
2. The deep n-well on VREF: 42.37 dB, but VREF then supplies the deep n-well's own leakage to the substrate
   (about 3 nA at 125 C, R4 times it 0.4 mV): the trimmed TC at tt went from 9.71 to 12.02 ppm/C and
   mc_tc_yield from 0.78 to 0.72 (36 of 50).
3. Kept: the deep n-well on its own node DNW in vref_trim, a PG-gated PMOS MW (W=1 L=10, 0.44..0.61 uA)
   into two diode-connected lvt NMOS (W=8 L=2): 0.99..1.07 V at -40 C, 0.71 V at 125 C. With the lvt
   diodes at W=1 L=4 DNW sat at 1.27..1.36 V at -40 C and MW left saturation at 1.62 V (41.78 dB).

**Fix.** Attempt 3 (`doc/plan-trim-well.md`): 42.38 dB at the crossing (code 63, 1.62 V) and 43.49 dB at
slow_cold 1.62 V, against 39.84 and 40.56; the trimmed TC at tt 9.72 ppm/C (was 9.71); the supply current
at tt 0.46 uA more. The high pins' own term (about 2.5 mV/V at code 63) and the bank's remainder are left.
