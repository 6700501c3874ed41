* noise_bank: drain current noise of one degenerated bank unit (model input)
* run by make noise: signoff sim noise/goolev.toml noise_bank --corner C
.include $ROOT/benches/blocks/noise_cells.spice
* M4's unit count (xschem/vref_core.sch)
.csparam m4_units=8
* unit current VREF/(M4 R4), R4 from its cell
Vr4 r4 0 dc 1
Xout 0 r4 vref_out
Vdd vdd 0 dc {vdd}
* gate line: diode-connected unit
Ib pg 0 dc 1u ac 1
Xref pg pg vdd noise_bank_unit
* 1 F holds PG at AC, so the reference unit's own noise stays out
Cg pg vdd 1
* unit under test, drain at VREF
Xdut d pg vdd noise_bank_unit
Vd d 0 dc 1
* drain current as a voltage, 1 V per A
Hout out 0 Vd 1
.control
set num_threads=1
let iu = 0
op
let iu = -i(vr4)/m4_units
alter ib dc = $&iu
op
let id = i(vd)
let iu_ua = iu*1e6
let id_ua = id*1e6
let vsg = v(vdd) - v(pg)
echo iu_ua = $&iu_ua
echo id_ua = $&id_ua
echo pg_v = $&v(pg)
* ngspice refuses .noise under KLU
option sparse
noise v(out) ib dec 20 0.1 100k
setplot previous
wrdata bank_unit.txt onoise_spectrum
let s1k = onoise_spectrum[80]*1e12
let s01 = onoise_spectrum[0]*1e12
echo unit_pa_rthz_1khz = $&s1k
echo unit_pa_rthz_0p1hz = $&s01
.endc
.end
