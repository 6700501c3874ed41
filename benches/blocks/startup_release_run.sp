* startup_release_run: control part of startup_release_{tt,ss,ff}.sp (an include, not a deck)
.control
set num_threads=1
let c_dn = 0
let c_q = 0
let c_x = 0
let c_kn = 0
let c_jn = 0
let c_qk = 0
let c_xk = 0
* PG forced (loop open), swept down and back; shares of nominal, the core current where SENSE - A crosses zero
echo "vdd temp | q_rel q_rekick x_rel x_rekick | kick_nom_nA inj_nom_nA"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) v(xdut.xvref.a) v(xdut.xvref.sense) v(xdut.xvref.xstart.qk) v(xdut.xvref.xstart.x) @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id]
  foreach tt -40 125
    option temp=$tt
    dc vpg $vv 0 -2m
    let d = v(vdd) - v(xdut.xvref.xcore.s1)
    let ds = v(xdut.xvref.sense) - v(xdut.xvref.a)
    let qk = v(xdut.xvref.xstart.qk) - $vv/2
    let xx = v(xdut.xvref.xstart.x) - $vv/2
    let ik = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id]
    let ij = @m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id]
    meas dc pnom when ds=0 cross=LAST
    meas dc dn find d at=$&pnom
    meas dc kn find ik at=$&pnom
    meas dc jn find ij at=$&pnom
    meas dc pq when qk=0 fall=LAST
    meas dc dq find d at=$&pq
    meas dc px when xx=0 fall=LAST
    meas dc dx find d at=$&px
    let c_dn = dn
    let c_q = dq/dn
    let c_x = dx/dn
    let c_kn = kn*1e9
    let c_jn = abs(jn)*1e9
    dc vpg 0 $vv 2m
    let d2 = v(vdd) - v(xdut.xvref.xcore.s1)
    let qk2 = v(xdut.xvref.xstart.qk) - $vv/2
    let xx2 = v(xdut.xvref.xstart.x) - $vv/2
    meas dc pq2 when qk2=0 rise=1
    meas dc dq2 find d2 at=$&pq2
    meas dc px2 when xx2=0 rise=1
    meas dc dx2 find d2 at=$&px2
    let c_qk = dq2/c_dn
    let c_xk = dx2/c_dn
    echo "$vv $tt | $&c_q $&c_qk $&c_x $&c_xk | $&c_kn $&c_jn"
  end
end
.endc
