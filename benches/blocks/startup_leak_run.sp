* startup_leak_run: control part of startup_leak_{ss,ff}.sp (an include, not a deck)
.control
set num_threads=1
setcs ns = $nseed
alterparam vdd=1.98
let vw = 0
let vn = 0
let ipg = 0
let id1 = 0
let id2 = 0
let ia = 0
let isu = 0
let mpg = 0
let md1 = 0
let md2 = 0
let ma = 0
let v1 = 0
* mismatch on: currents the released start-up (observer Xsu, its own draw) takes from PG, D1, D2, A (positive: drawn)
echo "seed | vref | ipg_nA id1_nA id2_nA ia_nA isu_uA"
let sd = 1
while sd le $ns
  setseed $&sd
  reset
  option temp=125
  op
  let v1 = v(vref)
  let ipg = -i(eapg)*1e9
  let id1 = -i(ed1)*1e9
  let id2 = -i(ed2)*1e9
  let ia = -i(ea)*1e9
  let isu = -i(vsu)*1e6
  if abs(ipg) gt abs(mpg)
    let mpg = ipg
  end
  if abs(id1) gt abs(md1)
    let md1 = id1
  end
  if abs(id2) gt abs(md2)
    let md2 = id2
  end
  if abs(ia) gt abs(ma)
    let ma = ia
  end
  echo "$&sd | $&v1 | $&ipg $&id1 $&id2 $&ia $&isu"
  let sd = sd + 1
end
echo "largest off-state currents over $ns seeds (nA, signed): PG $&mpg, D1 $&md1, D2 $&md2, A $&ma"
* mismatch off, reltol 1e-6: VREF with and without the start-up
alterparam MC_MM_SWITCH=0
reset
option temp=125 reltol=1e-6 vntol=1e-10
op
let vw = v(vref)
let ipg = -i(eapg)*1e9
let id1 = -i(ed1)*1e9
let id2 = -i(ed2)*1e9
let ia = -i(ea)*1e9
echo "no mismatch, with the start-up: VREF $&vw V; PG $&ipg nA, D1 $&id1 nA, D2 $&id2 nA, A $&ia nA"
source $nsfile
option temp=125 reltol=1e-6 vntol=1e-10
op
let vn = v(vref)
let dv = (vw - vn)*1e6
let dp = 100*(vw - vn)/vn
let ok = (vw gt 0.94) & (vw lt 1.06) & (vn gt 0.94) & (vn lt 1.06)
if ok
  echo "no mismatch, without the start-up: VREF $&vn V; shift with it $&dv uV ($&dp %)"
else
  echo "no figure: VREF $&vw V with the start-up, $&vn V without; a point left the right branch"
end
.endc
