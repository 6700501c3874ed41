* noise_pnp: VEB noise of Q1, Q2 (8 in parallel) and Q3 at the core's currents (model input)
* run by make noise: signoff sim noise/goolev.toml noise_pnp --corner C
* unit counts (xschem/vref_core.sch, vref_comp.sch)
.csparam m4_units=8 m1_units=2 r1_units=20 r2_units=126 r3_units=18
* unit current VREF/(M4 R4), R4 from its cell
Vr4 r4 0 dc 1
Xout 0 r4 vref_out
Vru ru 0 dc 1
XRU ru 0 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
* Q1 alone and Q3 alone, on ideal currents from the supply
Vdd vdd 0 dc {vdd}
Iq1 vdd e1 dc 1u ac 1
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
Iq3 vdd e3 dc 1u ac 1
XQ3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
* trim divider Rd and its tap at code 32
Id 0 b dc 1u
* PG on VSS: the deep n-well's bias on, the well reverse-biased; the divider's noise alone is read
Xtrim vdd 0 b 0 sense 0 0 0 0 0 vdd 0 vref_trim
* Q2: eight devices, each its own instance
Iq2 vdd e2 dc 1u ac 1
XQ2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.control
set num_threads=1
let iu = 0
let runit = 0
let iq1 = 0
let iq3 = 0
let n = 0
let r1p = 0
let tap = 0
let iq2 = 0
let r2 = 0
let r3 = 0
op
let iu = -i(vr4)/m4_units
let runit = -1/i(vru)
let r2 = r2_units*runit
let r3 = r3_units*runit
let iq1 = m1_units*iu - 0.7/r2
let iq3 = m1_units*iu
let rd = v(b)/1u
let tap = v(sense)/v(b)
let r1p = 1/(1/(r1_units*runit) + 1/rd)
let iq2 = iq1
* equation (1): IQ1 = I - VA/R2 + (VE3 - VA)/R3, IQ2 = (VA - VE2)/(a R1'), IQ3 = I - 2 (VE3 - VA)/R3
* damped fixed-point steps
while n lt 20
  alter iq1 dc = $&iq1
  alter iq2 dc = $&iq2
  alter iq3 dc = $&iq3
  op
  let iq1 = 0.5*iq1 + 0.5*(m1_units*iu - v(e1)/r2 + (v(e3) - v(e1))/r3)
  let iq2 = 0.5*iq2 + 0.5*(v(e1) - v(e2))/(tap*r1p)
  let iq3 = 0.5*iq3 + 0.5*(m1_units*iu - 2*(v(e3) - v(e1))/r3)
  let n = n + 1
end
alter iq1 dc = $&iq1
alter iq2 dc = $&iq2
alter iq3 dc = $&iq3
op
let iq1_ua = iq1*1e6
let iq2_ua = iq2*1e6
let iq3_ua = iq3*1e6
echo iq1_ua = $&iq1_ua
echo iq2_ua = $&iq2_ua
echo iq3_ua = $&iq3_ua
echo tap_a = $&tap
echo r1p_ohm = $&r1p
let law_err = abs(iq1 - (m1_units*iu - v(e1)/r2 + (v(e3) - v(e1))/r3))/iq1 + abs(iq2 - (v(e1) - v(e2))/(tap*r1p))/iq2
echo law_err = $&law_err
echo va_v = $&v(e1)
echo ve3_v = $&v(e3)
echo ve2_v = $&v(e2)
* ngspice refuses .noise under KLU
option sparse
noise v(e1) iq1 dec 20 0.1 100k
setplot previous
wrdata pnp_q1.txt onoise_spectrum
let q1_1k = onoise_spectrum[80]*1e9
echo q1_nv_rthz_1khz = $&q1_1k
noise v(e2) iq2 dec 20 0.1 100k
setplot previous
wrdata pnp_q2.txt onoise_spectrum
let q2_1k = onoise_spectrum[80]*1e9
echo q2_nv_rthz_1khz = $&q2_1k
noise v(e3) iq3 dec 20 0.1 100k
setplot previous
wrdata pnp_q3.txt onoise_spectrum
let q3_1k = onoise_spectrum[80]*1e9
echo q3_nv_rthz_1khz = $&q3_1k
.endc
.end
