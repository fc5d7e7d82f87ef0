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

.param tclk = {lp > 0.5 ? 781.25n : 195.3125n}
.param nwarm = 16
.param tstep0 = {tclk/2 + nwarm*tclk}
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
vck ck 0 pulse(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
bclk clks 0 v = {vdd} * v(ck) * (time < {thold} ? 1 : 0)
rclk clks clk 50

* DAC decision alternates while warming up, v = 0 in the step cycle
vvalt valt 0 pulse(0 1 {tclk/2+5n} 1n 1n {tclk-1n} {2*tclk})
bv vs 0 v = {vdd} * v(valt) * (time < {tstep0} ? 1 : 0)
rv vs v 1k

* input steps to +FS during the p2 before the step cycle
vinps vinps 0 pwl(0 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 1.2)
vinns vinns 0 pwl(0 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 0)
rinp vinps vinp 1k
rinn vinns vinn 1k

.include $ROOT/benches/integ1_chain.inc

.save v(x1p) v(x1n) v(p2)
.tran 0.2n {tstop} {tstep0} {tclk/400} uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(x1p) - v(x1n)
let p2 = v(p2)
wrdata settle.txt vout p2
.endc
.end
