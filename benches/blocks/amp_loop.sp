* amp_loop: loop gain broken at the amplifier's output PG; SENSE, A poles and PG load
* run: AMP_KIT=build/kit/slow_cold.spice amp_vdd=1.62 amp_temp=-40 ngspice -b benches/blocks/amp_loop.sp
* double injection (Middlebrook); the same lines are checked in amp_loop_check.sp
.include $AMP_KIT
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
Vsup vs 0 dc 1.8 ac 0
Rsup vs vdd 1
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 pga pgb goolev_vref_open
Cl vref 0 10p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdd 1k
* Vi joins PGB and PGA: loop closed at DC
Vi pgb pgx dc 0 ac 1
Ii 0 pga dc 0 ac 0
* the AC-only break of run 3: Lb joins pgx to pga at DC; in run 3 it is made 1 MH and Cb 1 F, so that
* Vdrv drives PGB at AC; in runs 1 and 2 Lb is 1 pH and Cb 1 aF (the loop closed, nothing added)
Lb pgx pga 1e-12
Cb pgx vdrv 1e-18
Vdrv vdrv 0 dc 0 ac 0
.nodeset v(vref)=1.0 v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.e2)=0.62 v(xdut.e3)=0.66 v(xdut.sense)=0.7
+ v(pga)=0.4 v(pgb)=0.4 v(xdut.d1)=0.8 v(xdut.d2)=0.8 v(xdut.tail)=0.22 v(xdut.ib)=0.55
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let ok = 0
let vop = 0
let iop = 0
let pm_deg = 0
let gm_db = 0
let ugb_khz = 0
let t10_db = 0
let ph10 = 0
let sense_pole_khz = 0
let a_pole_khz = 0
let cpg_pf = 0
alter vsup dc=$amp_vdd
option temp=$amp_temp
op
let vop = v(vref)
let iop = -i(vsup)
* right branch: supply current 14..27 uA, the nominal 19.8 uA at tt +-30%
let ok = (vop gt 0.94) & (vop lt 1.06) & (iop gt 14u) & (iop lt 27u)
echo operating point: VREF $&vop V, supply current $&iop A
* run 1 (voltage injection) and run 2 (current injection), loop closed at DC through Lb's short
ac dec 40 10 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 100meg
let tv = -ac1.v(pga)/ac1.v(pgb)
let ti = -(1 + ac2.i(vi))/ac2.i(vi)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac f180 when tph=-180 fall=1
meas ac t180 find tdb at=f180
let pm_deg = 180 + phu
let gm_db = -t180
let ugb_khz = fu/1e3
let t10_db = tdb[0]
let ph10 = tph[0]
* run 3: loop open at AC, PGB driven through Cb; SENSE and A poles 3 dB under their 10 Hz value,
* PG's load from i(Vdrv) at 10 kHz (review R9)
alter ii acmag=0
alter vi acmag=0
alter vdrv acmag=1
alter lb 1e6
alter cb 1
ac dec 40 10 100meg
let hs = db(v(xdut.sense)/v(pgb))
let ha = db(v(xdut.a)/v(pgb))
let hs0 = hs[0]
let ha0 = ha[0]
meas ac fs when hs=hs0-3 fall=1
meas ac fa when ha=ha0-3 fall=1
let ypg = -i(vdrv)/v(pgb)
let cpgv = imag(ypg)/(2*pi*real(frequency))
meas ac cpg find cpgv at=10k
let sense_pole_khz = fs/1e3
let a_pole_khz = fa/1e3
let cpg_pf = abs(cpg)*1e12
let ok = ok & (t10_db gt 20) & (abs(ph10) lt 45)
if ok
  echo pm_deg = $&pm_deg
  echo gm_db = $&gm_db
  echo ugb_khz = $&ugb_khz
  echo loop_gain_10hz_db = $&t10_db
  echo sense_pole_khz = $&sense_pole_khz
  echo a_pole_khz = $&a_pole_khz
  echo pg_load_pf = $&cpg_pf
else
  echo no figures: off the right branch or not a negative-feedback loop
end
.endc
.end
