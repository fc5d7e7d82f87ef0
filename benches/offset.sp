First integrator offset, input shorted, DAC alternating
.include $ROOT/spice/integ2.spice

.param tclk = 195.3125n
.param nwarm = 12
.param tmeas = {tclk/2 + nwarm*tclk}
.param tstop = {tmeas + 17.25*tclk}

* supplies
* The switched summing nodes have no DC solution, so the bench powers up from zero (uic).
vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vrefs 0 {vref}
rvref vrefs vref 100
vlp lp 0 0

vck cks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk cks clk 50

* v toggles a few ns after each p1 rise, as the comparator's would
vv vs 0 pulse(0 {vdd} {tclk/2+5n} 1n 1n {tclk-1n} {2*tclk})
rv vs v 1k

* both inputs at the common mode
vcm vcms 0 0.6
rinp vcms vinp 1k
rinn vcms vinn 1k

xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi bias
xclk clk v p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 clkgen
xdut vinp vinn x1p x1n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb vbp1 vbpc vbnc vbn vdd 0 integ1

* next stages as in the modulator
xint2 x1p x1n x2p x2n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb vbp2 vbpc vbnc vbn vdd 0 integ2
xcmp x2p x2n p1 q qb vdd 0 comparator

.save v(x1p) v(x1n) v(p2)
.tran 0.5n {tstop} {tmeas} {tclk/100} uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(x1p) - v(x1n)
let p2 = v(p2)
wrdata offset.txt vout p2
.endc
.end
