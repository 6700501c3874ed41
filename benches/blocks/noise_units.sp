* noise_units: unit resistor, R4 with its output pole, the trim divider Rd (model inputs)
* run by make noise: signoff sim noise/goolev.toml noise_units --corner C
* unit resistor: its density against 4kTR
Iu 0 nu dc 1u ac 1
XRU nu 0 0 sky130_fd_pr__res_high_po_1p41 L=18 mult=1 m=1
* R4 and C1 with the rated load
Io 0 out dc 1u ac 1
Xout 0 out vref_out
Cload out 0 10p
* Rd across B-E2 at code 32
Vdd vdd 0 dc {vdd}
Id 0 b dc 1u
* PG on VSS: the deep n-well's bias on, the well reverse-biased; the divider's noise alone is read
Xtrim vdd 0 b 0 sense 0 0 0 0 0 vdd 0 vref_trim
.control
set num_threads=1
op
let runit = v(nu)/1u
let rd = v(b)/1u
let r4 = v(out)/1u
let rd_units = rd/runit
let r4_units = r4/runit
echo runit_ohm = $&runit
echo r4_ohm = $&r4
echo rd_ohm = $&rd
echo r4_units = $&r4_units
echo rd_units = $&rd_units
ac dec 20 0.1 100meg
let zout = mag(v(out))
let z0 = zout[0]
meas ac fpole when zout=z0/sqrt(2) fall=1
let pole_hz = fpole
let c_total_pf = 1e12/(2*pi*fpole*z0)
echo out_pole_hz = $&pole_hz
echo out_c_total_pf = $&c_total_pf
* ngspice refuses .noise under KLU
option sparse
noise v(nu) iu dec 1 1k 1k
let unit_nv = onoise_spectrum*1e9
echo unit_density_nv_rthz = $&unit_nv
.endc
.end
