# The psrr bench's trim pins: an alter of the AC magnitude lost the operating point

What failed: to drive the high trim pins with the supply's ripple, the psrr bench first set each pin
source's AC magnitude from its control section (`alter` of the source's AC magnitude before the analyses).
The bench then printed no figure: its right-branch check refused the operating point.

Cause: not traced to the line in ngspice; the same deck without the alters gave the right branch.

Fix: the AC magnitude is part of the netlist. `benches/include/dut.spice` gives each pin source
`ac {trim_ac*bit}` with `.param trim_ac=0`, and `benches/psrr.sp` sets `.param trim_ac=1` after the
include. The other benches keep quiet pins. With the pins driven, psrr at slow_cold 1.62 V went from
42.36 dB (quiet pins, schematic) to 41.21 dB (extracted core, `signoff sim ... psrr --corner slow_cold`).
A block deck that changes a source's AC magnitude does it after its `.op` (`benches/blocks/codes_psrr_loop.sp`).
