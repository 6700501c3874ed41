* vref_zout: impedance of the VREF pin from 1 Hz to 10 MHz with the rated 10 pF, and its DC shift under a DC load
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* test current into VREF: 1 A of AC, so |Z| reads as |v(vref)|
Iinj 0 vref dc 0 ac 1
* DC load, 2 nA then 10 nA
Iload vref 0 dc 0 pwl(0 0 100u 0 100.01u 2n 120u 2n 120.01u 10n)
* output cell alone: R4, C1
Vf rout 0 dc 1 ac 1
Xr4 0 rout vref_out
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vtr = 0
let vpr = 0
let itr = 0
let vop = 0
let iop = 0
let rtf = 0
let vlpp = 1
let vd2 = 0
let vd10 = 0
let fpole = -1
let ir4 = 0
* settling check, DC loads
tran 0.2u 140u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
meas tran v2 avg v(vref) from=115u to=120u
meas tran v2pp pp v(vref) from=115u to=120u
meas tran v10 avg v(vref) from=135u to=140u
meas tran v10pp pp v(vref) from=135u to=140u
let vtr = vt
let vpr = vpp
let itr = it
let vd2 = v2
let vd10 = v10
let vlpp = v2pp + v10pp
op
let vop = v(vref)
let iop = i(vsup)
let ir4 = -i(vf)
* DC resistance of the pin
tf v(vref) iinj
let rtf = output_impedance_at_v(vref)
* 20 points a decade: 1 kHz and 100 kHz are points of the sweep
ac dec 20 1 10meg
let zmag = mag(v(vref))
meas ac z1 find zmag at=1
meas ac z1k find zmag at=1k
meas ac z10k find zmag at=10k
meas ac z100k find zmag at=100k
meas ac z1meg find zmag at=1meg
* The sweep's last point lands a rounding short of 10 MHz.
meas ac z10meg find zmag at=9.99999meg
let zn = zmag/z1
meas ac fp when zn=0.70711 fall=1
let fpole = fp
let yr4 = -i(vf)
let gr4 = real(yr4)
let cr4 = imag(yr4)/(2*pi*real(frequency))
meas ac g4 find gr4 at=1
meas ac c4 find cr4 at=100k
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
* loads settled, .tf against .ac
let ok = ok & (vlpp lt 20u) & (vd10 gt 0.94) & (vd10 lt 1.06)
let ok = ok & (abs(rtf - z1) lt 0.01*z1) & (fpole gt 1) & (z10meg lt z1k)
* cell alone near its size
let ok = ok & (ir4 gt 5u) & (ir4 lt 12u) & (c4 gt 1p) & (c4 lt 6p)
echo tran vref $&vtr pp $&vpr idd $&itr, op vref $&vop idd $&iop, tf $&rtf Ohm, ac 1 Hz $&z1 Ohm, loaded pp $&vlpp
if ok
  set wr_vecnames
  set wr_singlescale
  wrdata vref_zout.txt zmag
  let rdc_kohm = rtf/1e3
  let z1_kohm = z1/1e3
  let z1k_kohm = z1k/1e3
  let z10k_kohm = z10k/1e3
  let z100k_kohm = z100k/1e3
  let z1meg_kohm = z1meg/1e3
  let z10meg_kohm = z10meg/1e3
  let fpole_khz = fpole/1e3
  let dv2n_mv = (vtr - vd2)*1e3
  let dv10n_mv = (vtr - vd10)*1e3
  let rdc10n_kohm = (vtr - vd10)/10n/1e3
  echo vref_v = $&vop
  echo rdc_kohm = $&rdc_kohm
  echo z1_kohm = $&z1_kohm
  echo z1k_kohm = $&z1k_kohm
  echo z10k_kohm = $&z10k_kohm
  echo z100k_kohm = $&z100k_kohm
  echo z1meg_kohm = $&z1meg_kohm
  echo z10meg_kohm = $&z10meg_kohm
  echo fpole_khz = $&fpole_khz
  echo dv2n_mv = $&dv2n_mv
  echo dv10n_mv = $&dv10n_mv
  echo rdc10n_kohm = $&rdc10n_kohm
  let r4_kohm = 1/ir4/1e3
  let r4ac_kohm = 1/g4/1e3
  let c1_pf = c4*1e12
  echo r4_kohm = $&r4_kohm
  echo r4ac_kohm = $&r4ac_kohm
  echo c1_pf = $&c1_pf
else
  echo no figure: off the right branch, or the small-signal figures disagree
end
.endc
.end
