* dut: source impedances and load around Xdut
* right-branch supply current: idd nominal at tt +-30% (zero state and false region draw far less)
.param idd_nom=19.8u
.csparam vhigh={vdd}
.csparam idd_lo={0.7*idd_nom}
.csparam idd_hi={1.3*idd_nom}
* supply from the deck's Vsup (node vsrc)
Rsup vsrc vdd 1
* rated load
Cload vref 0 10p
* trim pins behind 1 kOhm: bit k of tcode, high at vdd; searches set them with alter.
* trim_ac = 1 after this file (psrr) puts the supply's ripple on the high pins, as a CMOS output on VDD.
.param tcode=32
.param trim_ac=0
Vt0 tp0 0 dc {vdd*(floor(tcode/1) - 2*floor(tcode/2))} ac {trim_ac*(floor(tcode/1) - 2*floor(tcode/2))}
Rt0 tp0 trim0 1k
Vt1 tp1 0 dc {vdd*(floor(tcode/2) - 2*floor(tcode/4))} ac {trim_ac*(floor(tcode/2) - 2*floor(tcode/4))}
Rt1 tp1 trim1 1k
Vt2 tp2 0 dc {vdd*(floor(tcode/4) - 2*floor(tcode/8))} ac {trim_ac*(floor(tcode/4) - 2*floor(tcode/8))}
Rt2 tp2 trim2 1k
Vt3 tp3 0 dc {vdd*(floor(tcode/8) - 2*floor(tcode/16))} ac {trim_ac*(floor(tcode/8) - 2*floor(tcode/16))}
Rt3 tp3 trim3 1k
Vt4 tp4 0 dc {vdd*(floor(tcode/16) - 2*floor(tcode/32))} ac {trim_ac*(floor(tcode/16) - 2*floor(tcode/32))}
Rt4 tp4 trim4 1k
Vt5 tp5 0 dc {vdd*(floor(tcode/32) - 2*floor(tcode/64))} ac {trim_ac*(floor(tcode/32) - 2*floor(tcode/64))}
Rt5 tp5 trim5 1k
