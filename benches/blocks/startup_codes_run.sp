* startup_codes_run: control part of startup_codes_{ss,tt}.sp (an include, not a deck)
.control
set num_threads=1
let injmax = 0
let iamax = 0
let noff = 0
let npt = 0
let xmax = 0
let va = 0
let xa = 0
let ja = 0
let aa = 0
let vb = 0
let xb = 0
let jb = 0
let ab = 0
let offa = 0
let offb = 0
let cd = 0
* X high: injection on; inj: MPJ2 into A; ia: all the cell puts into A (observer Xsu, junctions and gmin; positive into A)
echo "vdd code | -40C: vref x_V inj_nA ia_nA | 27C: vref x_V inj_nA ia_nA"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  let cd = 0
  while cd le 63
    alterparam tcode=$&cd
    reset
    save v(vref) v(xdut.xvref.xstart.x) @m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id] i(ea)
    option temp=-40
    op
    let va = v(vref)
    let xa = v(xdut.xvref.xstart.x)
    let ja = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
    let aa = i(ea)*1e9
    option temp=27
    op
    let vb = v(vref)
    let xb = v(xdut.xvref.xstart.x)
    let jb = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
    let ab = i(ea)*1e9
* 0.92..1.08: codes 0 and 63 move VREF by about -5.3% and +4.9%
    let offa = (va lt 0.92) | (va gt 1.08)
    let offb = (vb lt 0.92) | (vb gt 1.08)
    let noff = noff + offa + offb
    let npt = npt + 2
    if ja gt injmax
      let injmax = ja
    end
    if jb gt injmax
      let injmax = jb
    end
    if aa gt iamax
      let iamax = aa
    end
    if ab gt iamax
      let iamax = ab
    end
    if xa gt xmax
      let xmax = xa
    end
    if xb gt xmax
      let xmax = xb
    end
    echo "$vv $&cd | $&va $&xa $&ja $&aa | $&vb $&xb $&jb $&ab"
    let cd = cd + 1
  end
end
echo "largest injection into A (MPJ2): $&injmax nA; largest current of the cell into A: $&iamax nA; highest X: $&xmax V; points off the right branch: $&noff of $&npt"
.endc
