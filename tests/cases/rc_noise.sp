* rc_noise: a known answer for the noise scripts, 10 kOhm with 1 nF across
Iin 0 out dc 0 ac 1
R1 out 0 10k
C1 out 0 1n
.control
option sparse
noise v(out) iin dec 20 0.1 100k 1
let total_uvrms = onoise_total*1e6
echo total_0p1hz_100khz_uvrms = $&total_uvrms
setplot previous
write rc_noise.raw
.endc
.end
