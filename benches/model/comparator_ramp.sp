@TITLE@
.include @HEADER@
.include @NETLIST@

* The latch clock is an ideal p1 with 1 ns edges; the clock generator's many edges made each
* cycle cost about 700 steps.
.param period=@PERIOD@ t0=10n
xdut inp inn clk q qb vdd 0 comparator
vdd vdd 0 {vdd}
vclk ck 0 pulse(0 {vdd} {t0} 1n 1n {period/2-6n} {period})
rclk ck clk 50

* differential staircase at VCMO, up and back down, stepped in the middle of p2
vramp ramp 0 pwl(@STAIRCASE@)
binp sp 0 v = {vdd/2} + v(ramp)/2
binn sn 0 v = {vdd/2} - v(ramp)/2
rinp sp inp 1k
rinn sn inn 1k

* bs line
xwq q 0 cparasitic c=50f
xwqb qb 0 cparasitic c=50f

.save v(clk) v(q) v(ramp)
.tran {period/200} @STOP@ 0 {period/50}

.control
run
set wr_singlescale
set wr_vecnames
let p1 = v(clk)
let q = v(q)
let vin = v(ramp)
wrdata ramp.txt p1 q vin
echo block done
.endc
.end
