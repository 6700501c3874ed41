* amp_op: saturation margin of the error amplifier (row amp_saturation)
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* input pair (drawn core): VDS from the ports, VDSAT from replicas at its VGS, VDS, VBS
* replicas of MN1 (gate A, drain D1) and MN2 (gate SENSE, drain D2), sources at 0
Eg1 g1 0 xdut.xvref.a xdut.xvref.tail 1
Ed1 d1r 0 xdut.xvref.d1 xdut.xvref.tail 1
Eb1 b1 0 0 xdut.xvref.tail 1
Xrep1 d1r g1 0 b1 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0.0058 nrs=0.0058 mult=1 m=1
Eg2 g2 0 xdut.xvref.sense xdut.xvref.tail 1
Ed2 d2r 0 xdut.xvref.d2 xdut.xvref.tail 1
Eb2 b2 0 0 xdut.xvref.tail 1
Xrep2 d2r g2 0 b2 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0.0058 nrs=0.0058 mult=1 m=1
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vtr = 0
let vpr = 0
let itr = 0
tran 0.2u 100u
meas tran vt avg v(vref) from=90u to=100u
meas tran vpp pp v(vref) from=90u to=100u
meas tran it avg i(vsup) from=90u to=100u
let vtr = vt
let vpr = vpp
let itr = it
op
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
* the probes' .op must be the transient's branch
let ok = ok & (abs(v(vref) - vtr) lt 1m)
* input pair, from the ports and the replicas (mV)
let m_mn1 = 1e3*((v(xdut.xvref.d1) - v(xdut.xvref.tail)) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mn2 = 1e3*((v(xdut.xvref.d2) - v(xdut.xvref.tail)) - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* vref_amp devices, from their probes (mV)
let m_mb  = 1e3*(abs(@m.xdut.xvref.xamp.xmb.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xvref.xamp.xmb.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mt  = 1e3*(abs(@m.xdut.xvref.xamp.xmt.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xvref.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mn5 = 1e3*(abs(@m.xdut.xvref.xamp.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmn5.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mnl = 1e3*(abs(@m.xdut.xvref.xamp.xmnl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmnl.msky130_fd_pr__nfet_01v8[vdsat]))
let m_mp3 = 1e3*(abs(@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp3.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mp4 = 1e3*(abs(@m.xdut.xvref.xamp.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp4.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mp5 = 1e3*(abs(@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmp5.msky130_fd_pr__pfet_01v8[vdsat]))
let m_mpd = 1e3*(abs(@m.xdut.xvref.xamp.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xvref.xamp.xmpd.msky130_fd_pr__pfet_01v8[vdsat]))
* not judged: MPL, the current limit, runs in triode by design; MNC, the zero-bias clamp, is off
let vds_mpl_mv = 1e3*abs(@m.xdut.xvref.xamp.xmpl.msky130_fd_pr__pfet_01v8[vds])
let vds_mnc_mv = 1e3*@m.xdut.xvref.xamp.xmnc.msky130_fd_pr__nfet_01v8_lvt[vds]
compose margins values $&m_mn1 $&m_mn2 $&m_mb $&m_mt $&m_mn5 $&m_mnl $&m_mp3 $&m_mp4 $&m_mp5 $&m_mpd
let margin = vecmin(margins)
echo margins (mV): MN1 $&m_mn1 MN2 $&m_mn2 MB $&m_mb MT $&m_mt MN5 $&m_mn5 MNL $&m_mnl
echo margins (mV): MP3 $&m_mp3 MP4 $&m_mp4 MP5 $&m_mp5 MPD $&m_mpd
echo not judged: MPL (triode current limit) VDS $&vds_mpl_mv mV, MNC (off clamp) VDS $&vds_mnc_mv mV
* bank headroom (review R10): PG, VDD - VREF
let pg = v(xdut.pg)
let m4room = v(vdd) - v(vref)
echo bank: PG $&pg V, VDD - VREF $&m4room V
if ok
  echo sat_margin_mv = $&margin
else
  echo no figure: off the right branch: tran vref $&vtr pp $&vpr idd $&itr
end
.endc
.end
