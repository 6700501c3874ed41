* noise_amp: input-referred noise of the error amplifier, input pair and vref_amp (model input)
* run by make noise: signoff sim noise/goolev.toml noise_amp --corner C
.include $ROOT/benches/blocks/noise_cells.spice
* M4's unit count (xschem/vref_core.sch)
.csparam m4_units=8
Vsup vsrc 0 dc {vdd}
Rsup vsrc vdd 1
* unit current VREF/(M4 R4), R4 from its cell
Vr4 r4 0 dc 1
Xout 0 r4 vref_out
* IB: M5's unit current
Iib vdd ib dc 1u
* input pair, as in xschem/vref_core.sch
XMN1 d1 a tail 0 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 d2 sense tail 0 sky130_fd_pr__nfet_01v8_lvt L=20 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xamp vdd 0 d1 d2 tail ib pg vref_amp
* bank gates on PG (about 25 pF, amp_loop.sp)
Cpg pg vdd 25p
* input level: VEB of Q1 at its current
Icm vdd cm dc 1u
XQcm 0 0 cm sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
* 1 F keeps the level source's noise off the input
Ccm cm 0 1
* (+) input SENSE, the noise input
Vin sense cm dc 0 ac 1
* PG's level: a bank unit at the unit current
Iref pgr 0 dc 1u
Xref pgr pgr vdd noise_bank_unit
* DC feedback to (-) A: PG at the bank's level
* Lfb and Ca open the loop above about 5 uHz, so the noise run sees the open-loop amplifier.
Bfb fb 0 v = v(cm) + v(pg) - v(pgr)
Lfb fb a 1g
Ca a 0 1
.control
set num_threads=1
let iu = 0
op
let iu = -i(vr4)/m4_units
alter iib dc = $&iu
alter iref dc = $&iu
alter icm dc = $&iu
op
let iu_ua = iu*1e6
echo iu_ua = $&iu_ua
echo pg_v = $&v(pg)
echo pg_ref_v = $&v(pgr)
echo a_v = $&v(a)
echo tail_v = $&v(tail)
let vos_mv = (v(a) - v(sense))*1e3
echo vos_mv = $&vos_mv
* ngspice refuses .noise under KLU
option sparse
noise v(pg) vin dec 20 0.1 100k
setplot previous
wrdata amp_in.txt inoise_spectrum
let a1k = inoise_spectrum[80]*1e9
let a01 = inoise_spectrum[0]*1e9
let g1k = onoise_spectrum[80]/inoise_spectrum[80]
echo amp_in_nv_rthz_1khz = $&a1k
echo amp_in_nv_rthz_0p1hz = $&a01
echo amp_gain_1khz = $&g1k
.endc
.end
