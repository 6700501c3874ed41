* amp_psrr: PSRR of VREF with vref_amp in the loop
* run: AMP_KIT=build/kit/tt.spice amp_vdd=1.8 amp_temp=27 ngspice -b benches/blocks/amp_psrr.sp
.include $AMP_KIT
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
Vsup vs 0 dc 1.8 ac 1
Rsup vs vdd 1
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 goolev_vref
Cl vref 0 10p
* trim pins at code 32, the high pin on the supply as in the benches
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdd 1k
.nodeset v(vref)=1.0 v(xdut.xvref.a)=0.7 v(xdut.xvref.b)=0.7 v(xdut.xvref.e2)=0.62 v(xdut.xvref.e3)=0.66
+ v(xdut.xvref.sense)=0.7 v(xdut.pg)=0.4 v(xdut.xvref.d1)=0.8 v(xdut.xvref.d2)=0.8 v(xdut.xvref.tail)=0.22
+ v(xdut.xvref.ib)=0.55
.control
set num_threads=1
let ok = 0
let psrr_1k_db = 0
let psrr_10_db = 0
let psrr_100k_db = 0
alter vsup dc=$amp_vdd
option temp=$amp_temp
op
let vop = v(vref)
let iop = -i(vsup)
* right branch: supply current 14..27 uA, the nominal 19.8 uA at tt +-30%
let ok = (vop gt 0.94) & (vop lt 1.06) & (iop gt 14u) & (iop lt 27u)
echo operating point: VREF $&vop V, supply current $&iop A
ac dec 20 1 10meg
let pr = -db(v(vref)/v(vs))
meas ac p1k find pr at=1k
meas ac p10 find pr at=10
meas ac p100k find pr at=100k
let psrr_1k_db = p1k
let psrr_10_db = p10
let psrr_100k_db = p100k
if ok
  echo psrr_1k_db = $&psrr_1k_db
  echo psrr_10_db = $&psrr_10_db
  echo psrr_100k_db = $&psrr_100k_db
else
  echo no figures: off the right branch
end
.endc
.end
