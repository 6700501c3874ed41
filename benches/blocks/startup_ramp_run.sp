* startup_ramp_run: control part of startup_ramp_{tt,ss,ff}.sp (an include, not a deck)
.control
set num_threads=1
let vexp = 0
let dnom = 0
let isu = 0
let ipg = 0
let id1 = 0
let id2 = 0
let ia = 0
let iib = 0
* core current: the drop across RS1; currents from the observer Xsu (off state; positive: drawn from the node)
echo "vdd temp | vref_op isu_uA ipg_nA id1_nA id2_nA ia_nA iib_nA | t_on_us t_q_us share_q pk_q t_x_us share_x kick_end_nA | t_settle_us"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) v(xdut.xvref.xstart.qk) v(xdut.xvref.xstart.x) @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] vsu#branch eapg#branch ea#branch eib#branch ed1#branch ed2#branch
  foreach tt -40 125
    option temp=$tt
    op
    let vexp = v(vref)
    let dnom = v(vdd) - v(xdut.xvref.xcore.s1)
    let isu = -i(vsu)*1e6
    let ipg = -i(eapg)*1e9
    let ia = -i(ea)*1e9
    let iib = -i(eib)*1e9
    let id1 = -i(ed1)*1e9
    let id2 = -i(ed2)*1e9
    tran 0.05u 100u 0 0.1u
    let sh = (v(vdd) - v(xdut.xvref.xcore.s1))/dnom
    let qon = (v(xdut.xvref.xstart.qk) gt (v(vdd)/2)) & (v(vdd) gt 0.6)
    let ton = vecmin(time + 1e3*(1 - qon))
    let qoff = (time gt ton) & (v(xdut.xvref.xstart.qk) lt (v(vdd)/2)) & (v(vdd) gt 0.6)
    let tq = vecmin(time + 1e3*(1 - qoff))
    let sq = vecmax(sh*(time eq tq))
    let pq = vecmax(sh*(time le tq))
    let xoff = (time gt tq) & (v(xdut.xvref.xstart.x) lt (v(vdd)/2)) & (v(vdd) gt 0.6)
    let tx = vecmin(time + 1e3*(1 - xoff))
    let sx = vecmax(sh*(time eq tx))
    let ik = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id]
    meas tran kend avg ik from=90u to=100u
    let kendn = kend*1e9
    let err = abs(v(vref) - vexp)
    let outside = err gt (1m*vexp)
    let tlast = vecmax(time*outside)*1e6
    meas tran vend avg v(vref) from=95u to=100u
    let ok = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
    let tonu = ton*1e6
    let tqu = tq*1e6
    let txu = tx*1e6
    if ok
      echo "$vv $tt | $&vexp $&isu $&ipg $&id1 $&id2 $&ia $&iib | $&tonu $&tqu $&sq $&pq $&txu $&sx $&kendn | $&tlast"
    else
      echo "$vv $tt | $&vexp $&isu $&ipg $&id1 $&id2 $&ia $&iib | $&tonu $&tqu $&sq $&pq $&txu $&sx $&kendn | none (VREF end $&vend)"
    end
  end
end
.endc
