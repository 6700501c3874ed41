* startup_ramp_run: the control part of the start-up decks startup_ramp_{tt,ss,ff}.sp (an include, not a
* deck). At each supply (1.62, 1.98 V) and temperature (-40, 125 C):
*  - .op: the expected VREF and the nominal core current (drop across M1's degeneration RS1, node s1 of
*    vref_core), the start-up's static current isu and the currents it draws from PG (ipg) and from A (ia,
*    negative: it feeds A), from the observer Xsu;
*  - transient from the 10 us supply ramp: the kick current (MNK + MNKS into PG) and the core current as a
*    share of nominal. t_on: the kick first passes 1 uA; t_rel: it first falls under 10 nA after t_on;
*    share_rel: core current at t_rel; share_pk: the largest core current while the kick was on;
*    kick_end: mean kick current over the last 10 us; t_settle: last time VREF is outside 0.1% of the .op
*    value, printed only if the .op is on the right branch (VREF 1.0 V +-6%) and the end of the transient
*    is within 0.1% of it (else "none": the loop has not settled, or settled elsewhere).
.control
set num_threads=1
let vexp = 0
let dnom = 0
let isu = 0
let ipg = 0
let ia = 0
let kop = 0
echo "vdd temp | vref_op isu_uA ipg_nA ia_nA | t_on_us t_rel_us share_rel share_pk kick_end_nA | t_settle_us"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id] vsu#branch eapg#branch ea#branch
  foreach tt -40 125
    option temp=$tt
    op
    let vexp = v(vref)
    let dnom = v(vdd) - v(xdut.xvref.xcore.s1)
    let isu = -i(vsu)*1e6
    let ipg = -i(eapg)*1e9
    let ia = -i(ea)*1e9
    tran 0.05u 100u 0 0.1u
    let ik = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
    let sh = (v(vdd) - v(xdut.xvref.xcore.s1))/dnom
    let ton = vecmin(time + 1e3*(1 - (ik gt 1u)))
    let relv = (time gt ton) & (ik lt 10n)
    let trel = vecmin(time + 1e3*(1 - relv))
    let srel = vecmax(sh*(time eq trel)) + vecmin(sh*(time eq trel))
    let spk = vecmax(sh*(time le trel))
    meas tran kend avg ik from=90u to=100u
    let kendn = kend*1e9
    let err = abs(v(vref) - vexp)
    let outside = err gt (1m*vexp)
    let tlast = vecmax(time*outside)*1e6
    meas tran vend avg v(vref) from=95u to=100u
    let ok = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
    let tonu = ton*1e6
    let trelu = trel*1e6
    if ok
      echo "$vv $tt | $&vexp $&isu $&ipg $&ia | $&tonu $&trelu $&srel $&spk $&kendn | $&tlast"
    else
      echo "$vv $tt | $&vexp $&isu $&ipg $&ia | $&tonu $&trelu $&srel $&spk $&kendn | none (VREF end $&vend)"
    end
  end
end
.endc
