* amp_op: saturation of the error amplifier at its operating point (row amp_saturation, slow_cold).
* sat_margin_mv = the least |VDS| - |VDSAT| over the amplifier's transistors, in mV.
* - The devices of vref_amp (schematic): |vds| and |vdsat| from their device probes.
* - The input pair MN1/MN2 sits in vref_core, which is drawn: it is measured from the port nodes A, SENSE,
*   D1, D2, TAIL alone, so the figure means the same on the extracted core. Its VDS is read from the
*   ports; its VDSAT is that of a replica in this bench (same device, W=50 L=20 nf=5) held at the pair's
*   own VGS, VBS and VDS by controlled sources.
* The operating point is a transient from a 10 us supply ramp, on the right branch (VREF within 1.0 V +-6%,
* settled, supply current within idd_lo..idd_hi); the .op that the probes read must agree within 1 mV.
.include $ROOT/cells/goolev_vref.spice
Vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
.include $ROOT/benches/include/dut.spice
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 goolev_vref
* replicas of MN1 (gate A, drain D1) and MN2 (gate SENSE, drain D2), sources at 0
Eg1 g1 0 xdut.xvref.a xdut.xvref.tail 1
Ed1 d1r 0 xdut.xvref.d1 xdut.xvref.tail 1
Eb1 b1 0 0 xdut.xvref.tail 1
Xrep1 d1r g1 0 b1 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=5 ad=15 as=15 pd=62 ps=62 nrd=0.0058 nrs=0.0058 mult=1 m=1
Eg2 g2 0 xdut.xvref.sense xdut.xvref.tail 1
Ed2 d2r 0 xdut.xvref.d2 xdut.xvref.tail 1
Eb2 b2 0 0 xdut.xvref.tail 1
Xrep2 d2r g2 0 b2 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=5 ad=15 as=15 pd=62 ps=62 nrd=0.0058 nrs=0.0058 mult=1 m=1
.control
set num_threads=1
* vectors that outlive an analysis live in the const plot, made before the first one
let vtr = 0
let vpr = 0
let itr = 0
tran 0.2u 60u
meas tran vt avg v(vref) from=50u to=60u
meas tran vpp pp v(vref) from=50u to=60u
meas tran it avg i(vsup) from=50u to=60u
let vtr = vt
let vpr = vpp
let itr = it
op
let ok = (vtr gt 0.94) & (vtr lt 1.06) & (vpr lt 0.5m) & (-itr gt idd_lo) & (-itr lt idd_hi)
let ok = ok & (abs(v(vref) - vtr) lt 1m)
* input pair, from the ports and the replicas
let m_mn1 = (v(xdut.xvref.d1) - v(xdut.xvref.tail)) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_mn2 = (v(xdut.xvref.d2) - v(xdut.xvref.tail)) - @m.xrep2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = min(m_mn1, m_mn2)
echo input pair margins: MN1 $&m_mn1 V, MN2 $&m_mn2 V
* the devices of vref_amp, by their probes
foreach dev xmb:nfet_01v8 xmt:nfet_01v8 xmp3:pfet_01v8 xmp4:pfet_01v8 xmp5:pfet_01v8 xmn5:nfet_01v8
  let mdev = 0
end
.endc
.end
