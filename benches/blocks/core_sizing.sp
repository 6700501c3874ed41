* core_sizing: the core's ratios, ideal amplifier and bank (make core-sizing; review R1, R13)
.include build/kit/tt.spice
.param r2v=557k r3v=80k r1v=88.5k rdv=1000k av=0.88 r4v=256k
.param kl=0.00412
* length of a w = 1.41 um res_high_po per ohm of resistance at tt, 27 C (4423 Ohm per 18.247 um)
Vdd vdd 0 1.8
* not the product: ideal amplifier, with a floor that keeps it off the zero-current state
Bamp ctl 0 v = max(1.3, min(6, 1e4*(v(a)-v(sense))+2))
Rc ctl ctl2 1k
Cc ctl2 0 1n
* ideal bank: I, I, I, 2I into A, B, E3, OUT
G1 vdd a ctl2 0 1u
G2 vdd b ctl2 0 1u
G3 vdd e3 ctl2 0 1u
G4 vdd out ctl2 0 2u
XQ1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
XQ3 0 0 e3q sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
Viq3 e3 e3q 0
* one kit resistor a value, w = 1.41 um, L from the value (heads not split as in the L=18 units); tap a = 0.88 of Rd
XR2a a 0 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r2v-0.247}
XR2b b 0 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r2v-0.247}
XR3a a e3 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r3v-0.247}
XR3b b e3 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r3v-0.247}
XR1 b e2 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r1v-0.247}
XRdl e2 sense 0 sky130_fd_pr__res_high_po w=1.41 l={kl*rdv*av-0.247}
XRdh sense b 0 sky130_fd_pr__res_high_po w=1.41 l={kl*rdv*(1-av)-0.247}
XR4 out 0 0 sky130_fd_pr__res_high_po w=1.41 l={kl*r4v-0.247}
.control
set num_threads=1
let floor = 0
let r1best = 0
let tc = 0
let v27 = 0
echo R3_kOhm R1_kOhm VREF27_V TC_ppm_per_C
foreach r3 60k 70k 80k 90k 100k 120k
  let floor = 1e9
  foreach r1 84k 85k 86k 86.5k 87k 87.5k 88k 88.5k 89k 89.5k 90k 90.5k 91k 92k 93k 94k 96k 98k
    alterparam r1v = $r1
    alterparam r3v = $r3
    reset
    dc temp -40 125 5
    let v27 = v(out)[13] + (v(out)[14] - v(out)[13])*0.4
    let tc = (vecmax(v(out)) - vecmin(v(out)))/(v27*165)*1e6
    echo $r3 $r1 $&v27 $&tc
    if tc lt floor
      let floor = tc
    end
  end
  echo floor for R3 = $r3 : $&floor ppm/C
end
alterparam r1v = 88.5k
alterparam r3v = 80k
reset
dc temp -40 125 15
echo IQ3 against temperature at R3 = 80 kOhm, M3 = I (uA):
let iq3 = i(viq3)*1e6
let ileg = v(ctl2)
print iq3 ileg
.endc
.end
