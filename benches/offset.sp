First integrator offset, input shorted, DAC alternating
.include $ROOT/spice/integ2.spice

* The clock starts at the end of the supply ramp. tready bounds the release of the power-up
* reset at every corner; the post script counts the warm-up from the release itself.
.param tclk = 195.3125n
.param tclock = 1u
.param tready = 2.5u
.param nready = {ceil((tready - tclock)/tclk)}
.param tstop = {tclock + (nready + 20.25)*tclk}

* supplies
* The switched summing nodes have no DC solution, so the bench powers up from zero (uic).
vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vrefs 0 {vref}
rvref vrefs vref 100
vlp lp 0 0

vck cks 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
rclk cks clk 50

* v changes in the middle of p1, as the comparator's does after it latches at p1's rise; at ss_hot
* p2 and p2d end some 7 ns after the clock's edge
vv vs 0 pulse(0 {vdd} {tclock+tclk/4} 1n 1n {tclk-1n} {2*tclk})
rv vs v 1k

* both inputs at the common mode
vcm vcms 0 0.6
rinp vcms vinp 1k
rinn vcms vinn 1k

.include $ROOT/benches/integ1_chain.inc

.save v(x1p) v(x1n) v(p2) v(rst)
.tran 0.5n {tstop} 0 {tclk/100} uic

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(x1p) - v(x1n)
let p2 = v(p2)
let rst = v(rst)
wrdata offset.txt vout p2 rst
.endc
.end
