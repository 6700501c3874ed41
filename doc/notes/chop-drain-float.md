# Chopper: open drains in the dead time pumped the output node

**What failed.** A first output chopper swapped the pair's drains and the load's drains between D1 and D2 with
the same non-overlapping phases as the input chopper: VREF ran to 1.50 V at tt (scratch deck, small and
landed pair alike). Make-before-break phases on those switches did not help.

**Cause.** In each dead time the load's drains had no path: their current charged them toward VDD in a few ns,
and at the next phase that charge went into D2, the high-impedance first-stage output, every half period.

**Fix.** Keep the drains fixed (MN1 and MP3 on D1, MN2 and MP4 on D2) and move only the load's gate line DG and
the output pickup DO between D1 and D2. In the dead time only DG and DO are open, and each holds on its own
capacitance (DO on the Miller capacitor). This loop works in both phases and chopped.
