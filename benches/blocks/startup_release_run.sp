* startup_release_run: the control part of startup_release_{tt,ss,ff}.sp (an include, not a deck). The deck
* forces PG with Vpg, so the loop is open and the core current is set by PG alone. At each supply and
* temperature, PG is swept down from vdd to 0 (core current rising) and back up (falling):
*  - nominal: the core current where SENSE - A crosses zero on the running side (the loop's own point);
*  - share_rel: core current, as a share of nominal, where the kick current (MNK + MNKS, into Vpg) first
*    falls under 10 nA on the way up: the DC release point;
*  - share_rekick: where it rises over 10 nA again on the way down (the difference is the hysteresis);
*  - kick_nom_nA: the kick current at the nominal point.
.control
set num_threads=1
let c_dn = 0
let c_srel = 0
let c_knn = 0
let c_vrr = 0
let c_var = 0
let c_srk = 0
echo "vdd temp | share_rel share_rekick kick_nom_nA | vref_at_rel va_at_rel"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  reset
  save v(vref) v(vdd) v(xdut.xvref.xcore.s1) v(xdut.xvref.a) v(xdut.xvref.sense) @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
  foreach tt -40 125
    option temp=$tt
    dc vpg $vv 0 -2m
    let d = v(vdd) - v(xdut.xvref.xcore.s1)
    let ds = v(xdut.xvref.sense) - v(xdut.xvref.a)
    let ik = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
    meas dc pnom when ds=0 cross=LAST
    meas dc dn find d at=$&pnom
    meas dc kn find ik at=$&pnom
    meas dc prel when ik=10n fall=1
    meas dc dr find d at=$&prel
    meas dc vrr find v(vref) at=$&prel
    meas dc var find v(xdut.xvref.a) at=$&prel
    let c_dn = dn
    let c_srel = dr/dn
    let c_knn = kn*1e9
    let c_vrr = vrr
    let c_var = var
    dc vpg 0 $vv 2m
    let d2 = v(vdd) - v(xdut.xvref.xcore.s1)
    let ik2 = @m.xdut.xvref.xstart.xmnk.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xvref.xstart.xmnks.msky130_fd_pr__nfet_01v8[id]
    meas dc prk when ik2=10n rise=1
    meas dc drk find d2 at=$&prk
    let c_srk = drk/c_dn
    echo "$vv $tt | $&c_srel $&c_srk $&c_knn | $&c_vrr $&c_var"
  end
end
.endc
