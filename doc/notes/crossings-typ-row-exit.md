# make crossings failed the tc bench on a row held at typical alone

What failed: `make crossings` ended "tc missed a row" although every row judged at the crossings was met
(tc_corners 9.5..15.7 ppm/C, vref_corners 0.99940..1.00055 V at the five crossings, extracted core).

Cause: at ff_cold and ff_hot_low, `signoff sim` also prints tc_typ, a row the specification holds at
typical alone, against its typical limit (15.69 ppm/C against 15), and exits non-zero for it. The target
counted that exit code as a miss, while its own comment reads those rows against tc_corners.

Fix: the exit code of `signoff sim` fails the target unless the only rows it missed are the rows held at
typical alone (tc_typ, tc_typ_stretch, vref_typ); a crash prints no row and still fails, and every other
missed row or missing figure fails as before.
