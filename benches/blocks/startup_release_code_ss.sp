* startup_release_code_ss: DC release points at one trim code, slow_cold kit
* code 0 puts the fixed threshold nearest the running point (-40 C), code 63 farthest (125 C)
* run: tcode=0 ngspice -b benches/blocks/startup_release_code_ss.sp
.include build/kit/slow_cold.spice
.include benches/blocks/startup_dut.sp
Vpg xdut.pg 0 dc 0
.control
setcs tc = $tcode
alterparam tcode=$tc
echo "trim code $tc"
.endc
.include benches/blocks/startup_release_run.sp
.end
