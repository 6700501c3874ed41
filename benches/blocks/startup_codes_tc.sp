* startup_codes_tc: injection into A over -40..125 C at every trim code, slow_cold kit
* run: ngspice -b benches/blocks/startup_codes_tc.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
.control
set num_threads=1
let injmax = 0
let noff = 0
let jm = 0
let tj = 0
let xm = 0
let vlo = 0
let vhi = 0
let off = 0
let cd = 0
echo "vdd code | inj_max_nA at_C x_max_V | vref_min vref_max off"
foreach vv 1.62 1.98
  alterparam vdd=$vv
  let cd = 0
  while cd le 63
    alterparam tcode=$&cd
    reset
    save v(vref) v(xdut.xvref.xstart.x) @m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id]
    dc temp -40 125 5
    let j = abs(@m.xdut.xvref.xstart.xmpj2.msky130_fd_pr__pfet_01v8[id])*1e9
    let jm = vecmax(j)
* the sweep's temperatures, by index (34 points, -40 to 125 C)
    let tv = vector(length(j))*5 - 40
    let tj = vecmax((j ge jm)*(tv + 100)) - 100
    let xm = vecmax(v(xdut.xvref.xstart.x))
    let vlo = vecmin(v(vref))
    let vhi = vecmax(v(vref))
    let off = mean((v(vref) lt 0.88) | (v(vref) gt 1.12))*length(j)
    let noff = noff + off
    if jm gt injmax
      let injmax = jm
    end
    echo "$vv $&cd | $&jm $&tj $&xm | $&vlo $&vhi $&off"
    let cd = cd + 1
  end
end
echo "largest injection into A over codes 0..63, -40..125 C, both supplies: $&injmax nA; points off the right branch: $&noff"
.endc
.end
