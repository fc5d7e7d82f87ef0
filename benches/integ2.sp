Second integrator charge gain c1, x1 held at +-0.1 V differential, DAC alternating
.include $ROOT/spice/integ2.spice
* leaf cells for a configuration that lists only integ1
.include $ROOT/build/netlist/ota2.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/tgate.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/clkgen.spice

* Two copies of integ2 share the bias and the clocks and take x1 of opposite signs, so the
* difference of their output ramps holds c1 alone: the DAC steps and the offset cancel. The
* clock starts at the end of the supply ramp, tready bounds the release of the power-up reset
* and the post script counts the warm-up from the release itself.
.param tclk = {lp > 0.5 ? 781.25n : 195.3125n}
.param tclock = 1u
.param tready = 2.5u
.param nready = {ceil((tready - tclock)/tclk)}
.param tstop = {tclock + (nready + 13.25)*tclk}
.param dx = 0.1

* supplies and mode
* The switched summing nodes have no DC solution, so the bench powers up from zero (uic).
vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vrefs 0 {vref}
rvref vrefs vref 100
vlp lps 0 {lp*vdd}
rlp lps lp 1k

vck cks 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
rclk cks clk 50

* DAC decision alternates, changing in the middle of p1 as the comparator's does
vv vs 0 pulse(0 {vdd} {tclock+tclk/4} 1n 1n {tclk-1n} {2*tclk})
rv vs v 1k
bvb vb 0 v=v(vdd)-v(v)

* x1 about VDD/2, as OTA1's output would hold it, through 100 ohm; it follows the supply ramp
vxp xps 0 pwl(0 0 1u {vdd/2 + dx/2})
vxn xns 0 pwl(0 0 1u {vdd/2 - dx/2})
rxap xps xap 100
rxan xns xan 100
rxbp xns xbp 100
rxbn xps xbn 100

xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
xclk clk v vb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 clkgen
xa xap xan x2ap x2an vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp2 vbpc vbnc vbn vdd 0 integ2
xb xbp xbn x2bp x2bn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp2 vbpc vbnc vbn vdd 0 integ2

.save v(x2ap) v(x2an) v(x2bp) v(x2bn) v(p2) v(rst)
* With a 0.5 ns print step the run stopped on a time step too small at ff_cold in low-power mode,
* 0.75 us after the clock started; a 0.1 ns one, which only sets ngspice's first steps after each
* breakpoint, clears it and moves c1 at tt by 1e-5.
.tran 0.1n {tstop} 0 {tclk/100} uic

.control
set wr_singlescale
set wr_vecnames
run
let va = v(x2ap) - v(x2an)
let vb = v(x2bp) - v(x2bn)
let p2 = v(p2)
let rst = v(rst)
wrdata integ2.txt va vb p2 rst
.endc
.end
