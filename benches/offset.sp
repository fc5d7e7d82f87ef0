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

.include $ROOT/benches/integ1_chain.inc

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
