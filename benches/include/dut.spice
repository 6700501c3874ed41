* benches/include/dut.spice: what every bench puts around the top cell (included by the decks, which
* place the cell itself as Xdut between vdd, 0, vref and trim0..trim5).
* The supply source is the deck's own (Vsup, from node vsrc); it reaches VDD through 1 Ohm. The trim pins
* are static sources behind 1 kOhm, at code tcode (32 unless a deck changes it). VREF carries the rated
* 10 pF load. idd_lo/idd_hi bound the supply current of the right branch: the nominal 19.8 uA of the
* idd bench at tt, +-30% (a core in its zero state or false region draws far less).
.param idd_nom=19.8u
.csparam vhigh={vdd}
.csparam idd_lo={0.7*idd_nom}
.csparam idd_hi={1.3*idd_nom}
Rsup vsrc vdd 1
Cload vref 0 10p
* trim pins: bit k of the parameter tcode (default 32), high at vdd; searches set them with alter.
* trim_ac (0 here) puts trim_ac times the bit on each pin's AC magnitude: a deck that sets it to 1 after
* this file (the psrr bench) drives the high pins with the supply's ripple, as a CMOS output on VDD does.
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
