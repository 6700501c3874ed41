* amp_sat: vref_amp's operating point in the closed reference: margins, currents, offset
* run: AMP_KIT=build/kit/slow_cold.spice amp_vdd=1.62 amp_temp=-40 ngspice -b benches/blocks/amp_sat.sp
.include $AMP_KIT
.include build/netlist/vref_core.spice
.include build/netlist/vref_amp.spice
.include build/netlist/vref_startup.spice
.include build/netlist/vref_comp.spice
.include build/netlist/vref_trim.spice
.include build/netlist/vref_out.spice
.include cells/goolev_vref.spice
Vsup vs 0 dc 1.8
Rsup vs vdd 1
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 goolev_vref
Cl vref 0 10p
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdd 1k
* input pair (drawn core): VDS from the ports, VDSAT from replicas at its VGS, VDS, VBS,
* so the figure holds with the core extracted (review R11)
* replicas of MN1 (gate A, drain D1) and MN2 (gate SENSE, drain D2), sources at 0
Eg1 g1 0 xdut.xvref.a xdut.xvref.tail 1
Ed1 d1r 0 xdut.xvref.d1 xdut.xvref.tail 1
Eb1 b1 0 0 xdut.xvref.tail 1
Xrep1 d1r g1 0 b1 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0.0058 nrs=0.0058 mult=1 m=1
Eg2 g2 0 xdut.xvref.sense xdut.xvref.tail 1
Ed2 d2r 0 xdut.xvref.d2 xdut.xvref.tail 1
Eb2 b2 0 0 xdut.xvref.tail 1
Xrep2 d2r g2 0 b2 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0.0058 nrs=0.0058 mult=1 m=1
.nodeset v(vref)=1.0 v(xdut.xvref.a)=0.7 v(xdut.xvref.b)=0.7 v(xdut.xvref.e2)=0.62 v(xdut.xvref.e3)=0.66
+ v(xdut.xvref.sense)=0.7 v(xdut.pg)=0.4 v(xdut.xvref.d1)=0.8 v(xdut.xvref.d2)=0.8 v(xdut.xvref.tail)=0.22
+ v(xdut.xvref.ib)=0.55
.control
set num_threads=1
alter vsup dc=$amp_vdd
option temp=$amp_temp
op
let vop = v(vref)
let iop = -i(vsup)
* right branch: supply current 14..27 uA, the nominal 19.8 uA at tt +-30%
let ok = (vop gt 0.94) & (vop lt 1.06) & (iop gt 14u) & (iop lt 27u)
echo operating point: VREF $&vop V, supply current $&iop A
let m_mn1 = 1e3*((v(xdut.xvref.d1) - v(xdut.xvref.tail)) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mn2 = 1e3*((v(xdut.xvref.d2) - v(xdut.xvref.tail)) - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mb  = 1e3*(abs(@m.xdut.xvref.xamp.xmb.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xvref.xamp.xmb.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mt  = 1e3*(abs(@m.xdut.xvref.xamp.xmt.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xvref.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mn5 = 1e3*(abs(@m.xdut.xvref.xamp.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmn5.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mnl = 1e3*(abs(@m.xdut.xvref.xamp.xmnl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmnl.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mp3 = 1e3*(abs(@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mp4 = 1e3*(abs(@m.xdut.xvref.xamp.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp4.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mp5 = 1e3*(abs(@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mpd = 1e3*(abs(@m.xdut.xvref.xamp.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmpd.msky130_fd_pr__pfet_01v8[vdsat]))
* not judged: MPL, the current limit, runs in triode by design; MNC, the D1-D2 clamp, is off in balance
let vds_mpl_mv = 1e3*abs(@m.xdut.xvref.xamp.xmpl.msky130_fd_pr__pfet_01v8[vds])
let vds_mnc_mv = 1e3*@m.xdut.xvref.xamp.xmnc.msky130_fd_pr__nfet_01v8_lvt[vds]
compose margins values m_mn1 m_mn2 m_mb m_mt m_mn5 m_mnl m_mp3 m_mp4 m_mp5 m_mpd
let sat_margin_mv = vecmin(margins)
let i_ib = @m.xdut.xvref.xamp.xmb.msky130_fd_pr__nfet_01v8[id]
let i_tail = @m.xdut.xvref.xamp.xmt.msky130_fd_pr__nfet_01v8[id]
let i_mn5 = @m.xdut.xvref.xamp.xmn5.msky130_fd_pr__nfet_01v8[id]
let i_mnl = @m.xdut.xvref.xamp.xmnl.msky130_fd_pr__nfet_01v8[id]
let amp_current_ua = 1e6*(i_ib + i_tail + i_mn5 + i_mnl)
let sys_offset_mv = 1e3*(v(xdut.xvref.sense) - v(xdut.xvref.a))
let gm5_us = 1e6*@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[gm]
let gm_pair_us = 1e6*@m.xrep2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_load_us = 1e6*@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[gm]
let cgg_mp5_pf = 1e12*@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[cgg]
let cgg_load_pf = 1e12*@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[cgg]
let pg_v = v(xdut.pg)
if ok
  echo sat_margin_mv = $&sat_margin_mv
  echo margins_mv: MN1 $&m_mn1 MN2 $&m_mn2 MB $&m_mb MT $&m_mt MN5 $&m_mn5 MNL $&m_mnl MP3 $&m_mp3 MP4 $&m_mp4 MP5 $&m_mp5 MPD $&m_mpd
  echo not judged: VDS of MPL $&vds_mpl_mv mV, VDS of MNC $&vds_mnc_mv mV
  echo pg_v = $&pg_v
  echo amp_current_ua = $&amp_current_ua
  echo sys_offset_mv = $&sys_offset_mv
  echo gm5_us = $&gm5_us
  echo gm_pair_us = $&gm_pair_us
  echo gm_load_us = $&gm_load_us
  echo cgg_mp5_pf = $&cgg_mp5_pf
  echo cgg_load_pf = $&cgg_load_pf
else
  echo no figures: off the right branch
end
.endc
.end
