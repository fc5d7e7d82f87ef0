First integrator settling, u = +FS against v = -1
.include $ROOT/spice/integ2.spice
* leaf cells for a configuration that lists only integ1
.include $ROOT/build/netlist/ota.spice
.include $ROOT/build/netlist/ota2.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/tgate.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/comparator.spice

* The clock starts at the end of the supply ramp. tready bounds the release of the power-up
* reset at every corner, and the step follows it by four clocks or more, which the post script
* checks against the release itself.
.param tclk = {lp > 0.5 ? 781.25n : 195.3125n}
.param tclock = 1u
.param tready = 2.5u
.param nready = {ceil((tready - tclock)/tclk)}
.param tstep0 = {tclock + (nready + 4)*tclk}
.param thold = {tstep0 + 0.75*tclk}
.param tstop = {tstep0 + 0.5*tclk + 1.5u}

* supplies and mode
* The switched summing nodes have no DC solution, so the bench powers up from zero (uic).
vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vrefs 0 {vref}
rvref vrefs vref 100
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* clock, held low from the step cycle on so p2 stays closed
vck ck 0 pulse(0 1 {tclock} 1n 1n {tclk/2-1n} {tclk})
bclk clks 0 v = {vdd} * v(ck) * (time < {thold} ? 1 : 0)
rclk clks clk 50

* DAC decision alternates while warming up, changing in the middle of p1, and v = 0 in the step
* cycle
vvalt valt 0 pulse(0 1 {tclock+tclk/4} 1n 1n {tclk-1n} {2*tclk})
bv vs 0 v = {vdd} * v(valt) * (time < {tstep0} ? 1 : 0)
rv vs v 1k

* input steps to +FS during the p2 before the step cycle
vinps vinps 0 pwl(0 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 1.2)
vinns vinns 0 pwl(0 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 0)
rinp vinps vinp 1k
rinn vinns vinn 1k

.include $ROOT/benches/integ1_chain.inc

.save v(x1p) v(x1n) v(p2) v(rst)
.tran 0.2n {tstop} 0 {tclk/400} uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(x1p) - v(x1n)
let p2 = v(p2)
let rst = v(rst)
wrdata settle.txt vout p2 rst
.endc
.end
