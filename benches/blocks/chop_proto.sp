* chop_proto: the chopped variant (scripts/chop_variant.py, doc/design/chopper.md) at code 32, one transient
* from a 10 us supply ramp: CHOP low (phase 1) to 100 us, high (phase 2) to 140 us, then a 2 MHz clock with
* 2 ns edges to 220 us. Prints the two static phases, the chopped mean (180..220 us), the ripple over the last
* 20 us, the residual |chopped - two-phase mean| and the clock's supply current.
* run: make chop-proto (writes build/chop/cells*.spice and one deck a corner from this file)
* The deck's first include, build/kit/tt.spice, and the cells file are replaced by make chop-proto; .temp and
* vdd follow the corner (tt 27 C 1.8 V, slow_cold -40 C 1.62 V, fast_hot 125 C 1.98 V).
.include build/kit/tt.spice
.option klu reltol=1e-5 vntol=1e-7 abstol=1e-13
.temp 27
.param vdd=1.8
.include build/chop/cells.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 chop goolev_vref_chop
Rchop tpc chop 1k
Vchop tck 0 dc 0 pwl(0 0 100u 0 100.002u {vdd} 140u {vdd} 140.002u 0)
Vclk tpc tck pulse(0 {vdd} 140u 2n 2n 248n 500n)
.control
set num_threads=1
tran 0.2u 220u
meas tran va avg v(vref) from=90u to=100u
meas tran vb avg v(vref) from=130u to=140u
meas tran vc avg v(vref) from=180u to=220u
meas tran rip pp v(vref) from=200u to=220u
meas tran is avg i(vsup) from=130u to=140u
meas tran ic avg i(vsup) from=180u to=220u
let vtwo = (va + vb)/2
let ripple = rip*1e3
let resid = (vc - vtwo)*1e3
let iclk = (is - ic)*1e6
let ok = (va gt 0.94) & (va lt 1.06) & (vb gt 0.94) & (vb lt 1.06) & (vc gt 0.94) & (vc lt 1.06)
let ok = ok & (-is gt idd_lo) & (-is lt idd_hi) & (-ic gt idd_lo) & (-ic lt idd_hi)
if ok
  echo chop_proto: phase1_v $&va phase2_v $&vb chopped_v $&vc resid_mv $&resid ripple_mv $&ripple iclk_ua $&iclk
else
  echo chop_proto: off the right branch: phase1_v $&va phase2_v $&vb chopped_v $&vc
end
.endc
.end
