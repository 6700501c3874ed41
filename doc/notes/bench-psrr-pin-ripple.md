# The psrr bench's trim pins: an alter of the AC magnitude lost the operating point

What failed: to drive the high trim pins with the supply's ripple, the psrr bench first set each pin
source's AC magnitude from its control section (`alter` of the source's AC magnitude before the analyses).
The bench then printed no figure: its right-branch check refused the operating point.

Cause: not traced to the line in ngspice; the same deck without the alters gave the right branch.

Fix: the AC magnitude is part of the netlist. `benches/include/dut.spice` gives each pin source
`ac {trim_ac*bit}` with `.param trim_ac=0`, and `benches/psrr.sp` sets `.param trim_ac=1` after the
include. The other benches keep quiet pins. A block deck that changes a source's AC magnitude does it after
its `.op` (`benches/blocks/codes_psrr_loop.sp`), and so does `benches/psrr.sp` now that it judges three codes
(the trimmed code, 0 and 63, review M3): it sets each pin's AC magnitude from the code after that code's `.op`.

Correction (review M3): an earlier version of this note credited the drop of psrr at slow_cold 1.62 V from
42.36 dB to 41.21 dB to the driven pins. Those two figures compare the quiet schematic with the driven
extracted core; the pins alone cost about 0.16 dB (review P4), the rest is the extraction. Code 63 is the
worst code: 40.56 dB at slow_cold 1.62 V with the extracted core (code 35: 41.24, code 0: 43.83; `signoff sim
signoff/goolev.toml psrr --corner slow_cold`).
