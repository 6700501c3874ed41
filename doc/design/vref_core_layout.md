# vref_core layout: the drawn PTAT core

`layout/vref_core.tcl` draws vref_core in Magic with the kit's own devices: `magic::gencell sky130::...`
for the PMOS bank units, the input pair's halves and the rows of unit resistors, and the kit's fixed cell
`sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` for the pnp. Every wire is a straight run painted by the script;
no router or placer is involved. `make layout` runs it (about 1 s) and writes build/layout/vref_core.gds,
which is never committed; `make test` builds it before the sign-off runs. `make layout-png` draws
`doc/plots/vref_core_layout.png` with `scripts/layout_png.py` (KLayout's Python module, `$PYTHON_EXE`).

![vref_core layout](../plots/vref_core_layout.png)

## Sizes are variables

The counts and sizes that the schematic may still change stand at the top of the script, so that a change
of `xschem/vref_core.sch` is a change of a few numbers there:

| variable | now | what it sets |
|---|---|---|
| `N_M4` | 8 | M4 units, and with them M4's degeneration strings and its place in the bank row |
| `PB_W`, `PB_L` | 40, 10 | the PMOS bank unit, pfet_01v8 W and L (um) |
| `PB_FINGERS` | 1 | fingers drawn a bank unit (W/PB_FINGERS each); the schematic's nf is 1 too |
| `PB_DUMMIES` | 1 | dummy units at each end of the bank row |
| `N_DEG` | 45 | unit resistors in one degeneration string |
| `DEG_PER_DEV` | 1 | degeneration strings a bank transistor (M1, M2, M3 have two, M4 N_M4, M5 one) |
| `MN_W`, `MN_L` | 50, 20 | the input pair MN1, MN2 (nfet_01v8_lvt), each drawn as two halves of MN_W/2 |
| `MN_FINGERS` | 2 | fingers a half (12.5 um each, so the quad is no taller than the pnp array) |
| `N_R1`, `N_R2` | 20, 126 | units of R1 (spread over R2's rows) and of R2a, R2b |
| `UNIT_W`, `UNIT_L` | 1.41, 18 | the unit resistor res_high_po_1p41 |
| `LANE` | `N_DEG` | units of one string in one row |
| `PNP_DUMMY_RING` | 1 | the ring of 16 dummy pnp around the 3 x 3 array |
| `BANK` | M1 2 A, M2 2 B, M3 2 E3, M4 N_M4 OUT, M5 1 IB | bank groups: transistors and drain net |

From these the script plans the resistor rows, the bank order, the tracks and the buses, and prints each
row and the centroids of R1, R2a, R2b and of each group's degeneration (`build/layout/vref_core.log`). It
checks the geometry it draws against (the generators' boxes) and stops with a message if a generator draws otherwise,
or if the input quad and the pnp array no longer fit side by side under the field. Two other sets of sizes
were drawn in scratch copies outside CI, each with the schematic edited to match, and both passed
`signoff run signoff/vref_core.toml --only drc,lvs`: N_M4 2, bank unit W 30 L 8, N_DEG 40, MN_W 40
(172.09 x 285.43 um); and N_M4 8 (194.84 x 342.35 um, a bank of 17 units wider than the field). Both
were drawn before R1 moved among R2's units.

## Floor plan

```
 y ^  [ PMOS bank: 17 units in one row (D M1 M2 M3 M4 M4 M4 M4 M5 M4 M4 M4 M4 M3 M2 M1 D), met2 tracks ]
   |  [ left  ][ row 10  RS M2_1 | RS M1_1   (two strings a row, interleaved unit by unit)  ][ right ]
   |  [ bus   ][ row 9   RS M4_1 | RS M3_1                                                    ][ bus   ]
   |  [ met3: ][ row 8   RS M4_6 | RS M4_7                                                    ][ met3: ]
   |  [ VSS,  ][ row 7   RS M4_4 | RS M4_5                                                    ][ links ]
   |  [ E2,   ][ row 6   RS M4_2 | RS M4_3                                                    ][ 0..2, ]
   |  [ links ][ row 5   RS M3_0 | RS M4_0                                                    ][ A, B, ]
   |  [ 3..5, ][ row 4   RS M1_0 | RS M2_0                                                    ][ VDD   ]
   |  [ s_M*  ][ row 3   RS M5_0 (45, alone)                                                  ][       ]
   |  [       ][ row 2   R2a 42 | R2b 42 | R1 7   (R1's units spread among R2's, lane C)      ][       ]
   |  [       ][ row 1   R2b 42 | R2a 42 | R1 6                                               ][       ]
   |  [       ][ row 0   R2a 42 | R2b 42 | R1 7                                               ][       ]
   |  [ bottom channel: met2 tracks VSS A E2 SENSE D1 D2 TAIL                                         ]
   |  [ input pair: 2 x 2 cross-coupled quad ]                        [ pnp: 5 x 5, Q1 in the centre ]
```

- **Resistor field**: 11 rows of one gencell each (res_high_po_1p41, W 1.41, L 18, 93 units side by side at
  1.89 um, no guard ring), 23.46 um apart. Each unit keeps its own two heads, so every resistor is a
  series string of whole units, as in the schematic. Two strings share a row (lanes A and B), interleaved
  unit by unit; lane A's jumpers run on met1 just outside the heads, lane B's on met2 over the heads. A
  string longer than a row continues in the next one, spread evenly over its rows (R2a, R2b: 42 + 42 +
  42), joined through the edge bus; the lanes swap from row to row. R2's three rows carry a third lane
  (C) for R1 (review M4): 7, 6 and 7 units, spread evenly and symmetric about each row's middle (every
  13th or about every 15th column), the rest of the row alternating R2a and R2b. Lane C's via stack sits
  near the outer end of each head, clear of lane B's met2; its jumpers run on met3 over the row, and the
  ends of each row's part of R1 leave on met4 for the edge buses (E2 and a link on the left, B and a link
  on the right). M5's string, which shared R1's row, now has row 3 to itself (48 dummy places).
- **Edge buses**: one met3 run a net on each side of the field, from its lowest row terminal up to its
  bank track or down to its channel track (10 runs on the left, 6 on the right).
- **PMOS bank**: 17 pfet_01v8 units (W 40, L 10, one finger) that share their n-tap rings, in one row above
  the field; 11 tracks on met2 (VDD, the five source nodes, A, B, E3, OUT, IB) over the units, each
  source/drain strip dropping a via1 on its own track; gate lines (PG) on met1 along the top and bottom.
  The row is 194.84 um long, longer than the field with its buses (193.28 um), and sets the cell's width;
  it is centred over the field as far as the cell's width allows (the buses are uneven).
- **Input pair**: four halves of nfet_01v8_lvt (W 25 in two fingers of 12.5, L 20) in a 2 x 2 quad with
  shared p-tap rings; per row, met2 tracks for D1, D2 and TAIL; the gates leave on met1 (top contacts in
  the upper row, bottom contacts in the lower row) and go up on met3.
- **pnp**: 25 kit cells at the kit's 6.44 um step; Q1 in the centre, the eight Q2 around it, 16 dummies
  around those. The eight Q2 emitters share a square met2 ring (E2); Q1 leaves on met3 (A).

**Area.** 194.84 x 342.35 um, 66,693 um2 (`vref_core.area_um2` of the sign-off run in CI), against the
plan's 200 x 200 um (40,000 um2): 67% over (56,118 um2 before M4 went from 4u to 8u). Moving R1 among
R2's units changed neither: R2's rows grew by one column (91 units, 93 places), still inside the bank's
width, and M5's string keeps the row that R1 left. The resistor units decide the area. The field holds 11
rows of 93 places, 1023 units (947 of the schematic's, 76 dummies) of 1.89 x 23.46 um each with their
share of the jumpers, about 45,400 um2, more than the plan's whole core. The bank takes 194.84 x 42 um,
the quad 84 x 28 um, the pnp array 32.5 x 32.5 um.

M5's string cannot leave the field for the band under the channel as it stands: its row of 45 units and
two dummies is 88.4 um long, and the band beside the quad (84 um) and the pnp array (32.5 um) has about
50 um free, 77 um with both pushed to the cell's edges. (On the chopper branch the small input pair freed
the band, and the move saved a row.) Two other ways were weighed and not drawn: M5's string folded into
two rows of 23 and 22 units in the band would make the band about 15 um taller for the 23.46 um row it
frees, about 2.5% of the area; and M5's units as a third lane over the seven degeneration rows would free
the row but widen the field by about 17 um (six more places and its links on the buses), past the bank,
for no net gain.

By estimate, with this floor plan a 200 x 200 um core leaves about 112 um of height to the field: 4 rows
of about 95 units, about 380 units. R1, R2a and R2b (272) would leave about 108 for the fifteen
degeneration strings, about 7 units a string (32 kOhm in place of 0.2 MOhm), which would divide the bank's
VT mismatch by about 1.9 in place of 6.6. The degeneration count is the mismatch budget's to set; this layout
draws what the schematic holds.

## Matching

- **pnp**: 3 x 3 common centroid, Q1 in the centre and the eight Q2 around it, inside a full ring of 16
  dummies (5 x 5, 32.5 um square: the ring fits the budget easily). Dummies have their emitter tied to
  their base in li. In every cell the base ring is joined to the collector ring in li. The collectors are
  the substrate: VSS is the substrate tie (the pnp collector rings and the quad's p-tap rings, on VSS),
  one ground.
- **Unit resistors**: every resistor is built of the one unit (res_high_po_1p41, L 18 um, each unit with
  its own heads). Each row interleaves two strings unit by unit, with a dummy unit at each end and a
  dummy in every unused column; dummies are shorted by li and tied to VSS. Degeneration strings: the
  rows form a palindrome (M1|M2, M3|M4, M4|M4, M4|M3, M2|M1), so every group's centroid sits on the
  middle row, and M1's and M2's strings take both lanes. M5's string, alone in row 3, sets IB only and
  matches none of them. R2a and R2b interleave over three rows with the lanes swapped in the middle row.
  R1 (review M4) is spread over the same three rows, 7, 6 and 7 units, each row's units evenly spaced and
  symmetric about the row's middle, so that its centroid lies on R2's. Before, R1 shared row 3 with M5's
  string: its centroid lay two row pitches (46.92 um) above R2's and one column (1.9 um) to the side.
  Centroids as drawn (cell coordinates; the script prints them):

  | resistor | units | rows (units a row) | centroid x, y (um) | from R2's centroid (um) |
  |---|---|---|---|---|
  | R1 | 20 | 0, 1, 2 (7, 6, 7) | 98.86, 76.22 | +0.03, 0 |
  | R2a | 126 | 0, 1, 2 (42 each) | 98.56, 76.22 | -0.27, 0 |
  | R2b | 126 | 0, 1, 2 (42 each) | 99.09, 76.22 | +0.26, 0 |
  | R2 (R2a and R2b) | 252 | | 98.83, 76.22 | 0 |
  | degeneration of M1, M2, M3, M4 | 90, 90, 90, 360 | 4 to 10 | 98.19 (M4 98.20), 216.98 | |
  | degeneration of M5 | 45 | 3 | 99.14, 123.14 | |

  R2a and R2b lie 0.27 um (a seventh of a column) either side of R2's centroid, along the row: R2a takes
  lane A in two rows of three.
- **Input pair**: each of MN1, MN2 is drawn as two halves on the diagonals of a 2 x 2 quad (MN1 upper
  left and lower right). The right column is drawn mirrored (source and drain strips swapped), so each
  device has one half of each orientation.
- **PMOS bank**: one row, order D M1 M2 M3 M4 M4 M4 M4 M5 M4 M4 M4 M4 M3 M2 M1 D: every group is symmetric about the
  middle unit (M5). Units right of the middle are mirrored (source strip on the other side). The two
  dummies have gate, source and drain on VDD.

## Checks and their results

Run on this layout (commit of this file), from the project's root:

    make netlist layout
    signoff run signoff/vref_core.toml --only drc,lvs,pex

| check | result |
|---|---|
| DRC, the kit's KLayout deck (sky130A_mr.drc, FEOL and BEOL, one thread) | no violation |
| DRC, Magic's full rules (drc(full)) | no error |
| LVS (Magic extraction, netgen against build/netlist/vref_core.spice) | 973 devices and 13 ports match (789 before M4 = 8u) |
| pex (capacitance only) | 3718 fF of wiring (3694 fF with R1 in one row, 2985 fF before M4 = 8u) |
| faults (`--only faults`: the planted Q2 emitter fault) | caught by LVS |
| loop, slow_cold 1.62 V, extracted core (`signoff sim signoff/vref_core.toml loop --corner slow_cold`) | phase margin 68.69 deg (row core_loop_pm: at least 45), gain margin 16.66 dB, unity gain 57.0 kHz |

Antenna rules are not run by the sign-off (it says so); the layout has no density fill.

## Extracted figures beside the schematic's

Each run below is `signoff sim` at one corner, once with the extracted core (the other cells from their
schematics) and once with `--schematic`, on the first drawing (M4 = 4u, the first start-up and load); the
figures of the present design with the extracted core are the README's sign-off run. The schematic no longer carries the wire-load estimates of the
core (ideal capacitors fail LVS), so its figures differ slightly from the README's earlier ones.

| bench, corner | figure | extracted core | schematic |
|---|---|---|---|
| loop, tt (vref_core.toml, row core_loop_pm) | phase margin | 66.87 deg | 68.31 deg |
| | gain margin | 18.30 dB | 18.13 dB |
| | unity-gain frequency | 61.97 kHz | 62.14 kHz |
| | VREF at code 32 | 0.99459 V | 0.99460 V |
| tc, tt, 1.8 V (goolev.toml) | trimmed TC | 9.692 ppm/C | 9.674 ppm/C |
| | code, trimmed VREF at 27 C | 35, 0.999637 V | 35, 0.999643 V |
| amp_op, slow_cold (goolev.toml, row amp_saturation) | least margin (MN5) | 136.72 mV | 140.81 mV |
| | MN1, MN2 from their ports (review R11) | 192.17, 194.66 mV | 192.18, 194.61 mV |
| | PG | 0.1721 V | 0.1761 V |

Commands: `signoff sim signoff/vref_core.toml loop --corner tt`, `signoff sim signoff/goolev.toml tc
--corner tt --at vdd=1.8`, `signoff sim signoff/goolev.toml amp_op --corner slow_cold`, each also with
`--schematic`, all with KLU (doc/notes/layout-extracted-solver-time.md). The amplifier's saturation row
reads the input pair from its ports (review R11): on the extracted core its figure moves by 4.09 mV and the
pair's margins by 0.01 and 0.05 mV, within the 10 mV asked. The 4 mV lower PG comes from the bank's
one-finger units (below): the schematic netlist with its bank units at nf = 1 (a scratch copy, run outside
CI) gave PG 0.17204 V and 136.72 mV, the extracted core's figures. The loop at slow_cold and fast_hot, and
every other goolev row on the extracted core, were not run here; they run in CI.

## Open

- 67% over the plan's area (above).
- Closed (review M4): R1 is interleaved over R2's rows; its centroid lies 0.03 um from R2's (table above).
- Closed: the bank unit and the pair's halves are drawn with the schematic's finger counts (bank nf = 1,
  one 40 um finger, since four fingers a unit would make the row about 560 um long; pair nf = 4, two
  halves of two 12.5 um fingers).
- Antenna rules and density fill are not checked.
