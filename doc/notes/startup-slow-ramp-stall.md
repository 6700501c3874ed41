# Start-up: a stall on slow supply ramps at slow_cold, 1.62 V

**What failed.** All figures are from the schematic, slow_cold kit, -40 C, trim code 32. With the cell as
it stood (MPJ1 one unit, MNQ W=4), a supply ramp of 10 ms to 1.62 V left the core stuck: VREF stayed at
0.19 V until the end of the run, 100 us after the ramp ended, with no mismatch (a work-folder copy of
`benches/blocks/startup_supply_ss.sp`, part 1, on that netlist). With mismatch
(`benches/blocks/startup_supply_mc.sp`, seeds 19, 2, 14 and 9), seeds 19 and 2 stalled on the 10 ms ramp
(VREF at most 0.26 and 0.19 V). Seeds 19, 2 and 14 were still off on the 1 ms ramp 100 us after its end
(VREF 0.26, 0.34 and 0.76 V then). The DC check (`benches/blocks/startup_lift.sp`, 50 seeds, loop opened
at PG) found the loop could rest in the false region at seed 19, 1.62 V (13 points). There the
injection lifted A over SENSE by only 0.51..0.86 mV, while the offset of the bad sign reached 0.79 mV.

**Cause.** There were two causes.

- The injection was Ib/4, 8..25 nA. Only part of A's rise reaches A - SENSE, because R3 and the trim
  divider carry some of it to SENSE. So the lift was under 1 mV, against the 4..14 mV of the plan's
  estimate.
- On a slow ramp, the zero-state kick ends at IB = 4 Ib, about 0.17 of nominal at 1.62 V. There A is
  about 0.29 V, and the amplifier's nfet_01v8_lvt pair does not conduct yet. With the larger injection
  alone (MPJ1 four units, MNQ still W=4), seed 19 still stalled on the 10 ms ramp, at VREF 0.17 V, with
  A - SENSE at 2.26 mV. At the end of that run the pair's tail node sat at 0.2 mV. The first stage
  carried no current, so D2 and PG stayed where they were, MN5 and MP5 each carrying 0.53 uA. There the
  amplifier cannot answer any lift at all. The nominal 10 ms ramp stalled the same way (VREF 0.21 V). With a
  10 us ramp the kick still ends at 1.3..2.4 times nominal, because the IB node lags, so the bench
  ramp never showed this.

**Fix** (xschem/vref_startup.sch).

- MPJ1 is four units, so the injection is Ib. A - SENSE now rises 2.22..3.03 mV in the false region at
  1.62 V (50 seeds). The smallest margin over the loop's balance is 1.45 mV, and no point is left where
  the loop can rest (50 of 50 seeds at 1.62 V and at 1.98 V).
- MNQ is W=3 (IB/21), so the kick lasts until IB = 5.3 Ib. It now ends at 0.21..0.64 of nominal at DC,
  against 0.15..0.43 before (`benches/blocks/startup_release_{tt,ss,ff}.sp`).

After the fix: the nominal 10 ms ramp to 1.62 V starts, and so does every ramp of the four seeds, 1 ms
and 10 ms, at both supplies (16 of 16). The sign-off start-up bench at slow_cold gives 35.5 / 30.0 us at
1.62 / 1.98 V, against 32.6 / 29.9 us before.

**Still open.** On a 100 us ramp to 1.62 V at slow_cold, -40 C, the longer kick now overshoots, and the
loop collapses once afterwards. VREF comes within 0.1% only 72.7 us after the ramp's end, against 18.2 us
with MNQ W=4. A work-folder trial with MNQ W=3.5 gave 61.5 us. No width of MNQ serves both the 10 ms
ramp and the 100 us ramp, since both follow from the kick's threshold being a bare ratio of Ib. A
lasting fix must end the kick on something the amplifier needs: its input pair's current, or A.
