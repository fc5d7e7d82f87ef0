@TITLE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integ2.spice

.param tclk=@PERIOD@
.param tclock={@CLOCK_START@}
.param tstep0={tclock + @STEP_CYCLE@*tclk}
.param tstop={tstep0 + 2.25*tclk}

* supplies and mode
* The switched summing nodes have no DC solution, so the bench powers up from zero (uic), with
* the clock held in p2 until tclock: a power-up without clock edges takes few steps. The
* power-up reset is released before tclock at every corner.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vrefs 0 {vref}
rvref vrefs vref 100
vlp lps 0 @LP_VOLTS@
rlp lps lp 1k

* clock, p1 while high
vck ck 0 pulse(0 1 {tclock} 1n 1n {tclk/2-1n} {tclk})
bclk clks 0 v = {vdd} * v(ck)
rclk clks clk 50

* DAC decision alternates, then stays low (DAC at -vref) from the step cycle on, with 1 ns edges
* that ngspice takes as breakpoints
vv vs 0 pwl(@DECISIONS@)
rv vs v 1k

* The reset leaves x1 at zero, so the input sits at +FS/2 for the first clocked cycle, after
* which x1 alternates about zero (+-a1 vref / 2) as in the running loop; at its common mode
* after; +FS from the p2 before the step cycle
.param tcentre={tclock+0.75*tclk}
vinps vinps 0 pwl(0 0.9 {tcentre} 0.9 {tcentre+1n} 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 1.2)
vinns vinns 0 pwl(0 0.3 {tcentre} 0.3 {tcentre+1n} 0.6 {tstep0-tclk/4} 0.6 {tstep0-tclk/4+1n} 0)
rinp vinps vinp 1k
rinn vinns vinn 1k

.include @ROOT@/benches/integ1_chain.inc

* breakpoints every @DENSE_STEP@ s through the two measured p2 phases, which the time
* constant fit needs, while the cycles before run with larger steps
vdense dense 0 pwl(@DENSE@)
rdense dense 0 1meg

.save v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(p2) v(v) v(vinps) v(vinns) v(rst)
.tran {tclk/1000} {tstop} 0 {tclk/@STEPS_PER_CYCLE@} uic

.control
set wr_singlescale
set wr_vecnames
* power-up and the two step cycles at the deck's reltol, the cycles between
* at @RELTOL_CLOCKED@
* After a halt ngspice would go on with the script and run the whole transient again, only for
* the bench to throw it away, so each leg quits where it stopped short.
stop when time > @CLOCKED_FROM@
run
let reached = time[length(time) - 1]
if reached < @CLOCKED_FROM@
  echo integ1 step halted
  quit
end
delete all
option reltol=@RELTOL_CLOCKED@
stop when time > @CLOCKED_UNTIL@
resume
let reached = time[length(time) - 1]
if reached < @CLOCKED_UNTIL@
  echo integ1 step halted
  quit
end
delete all
option reltol=@RELTOL@
resume
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let u = v(vinps) - v(vinns)
let p1 = v(p1)
let p2 = v(p2)
let dac = v(v)
let rst = v(rst)
wrdata step.txt p1 p2 x1 x2 dac u rst
rusage accept
echo block done
.endc
.end
