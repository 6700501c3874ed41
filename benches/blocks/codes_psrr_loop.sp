* codes_psrr_loop: PSRR at 1 kHz and loop phase margin at one trim code
* run, after `make netlist kit` (schematic netlists):
*   CP_KIT=build/kit/slow_cold.spice cp_vdd=1.62 cp_temp=-40 cp_code=0 ngspice -b benches/blocks/codes_psrr_loop.sp
* figure lines as benches/psrr.sp and benches/loop.sp; checked in codes_psrr_loop_check.sp
.include $CP_KIT
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
.param vdd=1.8
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
.include benches/include/dut.spice
.param trim_ac=1
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 pga pgb goolev_vref_open
Vi pga pgb dc 0 ac 0
Ii 0 pga dc 0 ac 0
.control
set num_threads=1
setcs cv = $cp_vdd
setcs ct = $cp_temp
setcs cc = $cp_code
alterparam vdd=$cv
alterparam tcode=$cc
reset
option temp=$ct
let vtr = 0
let vpr = 0
let itr = 0
let vop = 0
let iop = 0
let pr = 0
let ok = 0
let pm = 0
let fu = 0
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let vtr = vt
let vpr = vpp
let itr = it
op
let vop = v(vref)
let iop = i(vsup)
* +-12%: the trim's +-5.5% on top of the untrimmed +-6%
let ok = (vtr gt 0.88) & (vtr lt 1.12) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
let ok = ok & (abs(vop - vtr) lt 1m) & (-iop gt idd_lo) & (-iop lt idd_hi)
ac lin 1 1k 1k
let pr = -db(v(vref)/v(vsrc))
alter vsup ac = 0
alter vt0 ac = 0
alter vt1 ac = 0
alter vt2 ac = 0
alter vt3 ac = 0
alter vt4 ac = 0
alter vt5 ac = 0
alter vi ac = 1
ac dec 20 1 100meg
let v1 = v(pga)
let i1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 100meg
let tl = -1/(1 - 1/(2*(ac2.i1*v(pga) - ac2.v1*i(vi)) + ac2.v1 + i(vi)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fux when tdb=0 fall=1
meas ac phu find tph at=fux
let fu = fux
let pm = 180 + phu
if ok
  echo result code $cc vdd $cv temp $ct vref $&vop psrr_db $&pr pm_deg $&pm ugb_hz $&fu
else
  echo no figure: code $cc vdd $cv temp $ct off the right branch: tran vref $&vtr pp $&vpr idd $&itr op vref $&vop
end
.endc
.end
