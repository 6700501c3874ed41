* startup_mc: no sample may stall. Start-up of the whole IP from a 10 us supply ramp at slow_cold (ss fets,
* high res and cap), 1.62 V, -40 C, with the kit's mismatch on (MC_MM_SWITCH=1 after the kit header) and
* fixed seeds 1..20 (setseed, then reset re-draws every device). Per sample: the .op's VREF, the kick's
* first start (t_on) and release (t_rel, kick under 10 nA), the core current at release and the largest while
* the kick was on (shares of the sample's own .op current), and VREF at the end. started = 1 where the core
* passed 60% of its nominal current while the kick was on and the kick then released.
* Run from the repository root: ngspice -b benches/blocks/startup_mc.sp
.include build/kit/slow_cold.spice
.param MC_MM_SWITCH=1
.include benches/blocks/startup_dut.sp
.control
set num_threads=1
alterparam vdd=1.62
let vexp = 0
let dnom = 0
let nstart = 0
echo "seed | vref_op | t_on_us t_rel_us share_rel share_pk | vref_end started"
foreach sd 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $sd
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
  option temp=-40
  op
  let vexp = v(vref)
  let dnom = v(vdd) - v(xdut.xvref.xcore.s1)
  tran 0.05u 100u 0 0.1u
  let ik = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
  let sh = (v(vdd) - v(xdut.xvref.xcore.s1))/dnom
  let ton = vecmin(time + 1e3*(1 - (ik gt 1u)))
  let relv = (time gt ton) & (ik lt 10n)
  let trel = vecmin(time + 1e3*(1 - relv))
  let srel = vecmax(sh*(time eq trel)) + vecmin(sh*(time eq trel))
  let spk = vecmax(sh*(time le trel))
  meas tran vend avg v(vref) from=95u to=100u
  let st = (spk gt 0.6) & (trel lt 100u)
  let nstart = nstart + st
  let tonu = ton*1e6
  let trelu = trel*1e6
  echo "$sd | $&vexp | $&tonu $&trelu $&srel $&spk | $&vend $&st"
end
echo started = $&nstart of 20
.endc
.end
