Bias start-up on a vdd ramp

vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
vrefsrc refsrc 0 {vref}
rref refsrc vref 100
vlp lpsrc 0 dc {lp*vdd} pwl(0 0 {ramp_us*1u} {lp*vdd})
rlp lpsrc lp 1k
xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
crst rst 0 150f
crstb rstb 0 150f

* next stage: the bias inputs of both OTAs
xota1 vcmi vcmi outp1 outn1 vbn vbp1 vbpc vbnc vbn vdd 0 ota
xota2 vcmi vcmi outp2 outn2 vbn vbp2 vbpc vbnc vbn vdd 0 ota2

* Forced-on hint for the reference op, the start-up device may be missing.
.nodeset v(xbias.ngate)=0.7 v(xbias.pgate)={vdd-1}

.param tstop={ramp_us*1u + 50u}
.tran {tstop/4000} {tstop} 0 {tstop/20000}

.control
save @n.xbias.xm3.nsg13_hv_nmos[ids] v(vdd) v(rst)
op
let iref = @n.xbias.xm3.nsg13_hv_nmos[ids]
print iref

run
let icore = @n.xbias.xm3.nsg13_hv_nmos[ids]
let dev = abs(icore/op1.iref - 1)
let vfinal = v(vdd)[length(v(vdd)) - 1]
meas tran t90 when v(vdd)=$&vfinal*0.9 rise=1

* power-up reset release, negative when rst falls before vdd reaches 90%
* A reset that never falls gets the time from 90% to the end, a lower bound, so the start-up row still reads.
let released = v(rst) - v(vdd)/2
let last = length(released) - 1
if released[last] > 0
  echo power-up reset never released
  let release_us = 1e6*(time[last] - t90)
else
  meas tran trelease when released=0 fall=last
  let release_us = 1e6*(trelease - t90)
end
print release_us

* never back in band: the time from 90% to the end is a lower bound, over the limit
let k = length(dev) - 1
if dev[k] > 0.05
  echo reference current outside 5% at the end of the run
  let startup_us = 1e6*(time[k] - t90)
  print startup_us
  quit 0
end

* last entry into the 5% band, searched back from the end
while dev[k] <= 0.05
  let k = k - 1
end
let tin = time[k] + (time[k+1] - time[k])*(dev[k] - 0.05)/(dev[k] - dev[k+1])
* Already in band at 90% of vdd counts as zero.
let startup_us = 1e6*(tin - t90)
if startup_us < 0
  let startup_us = 0
end
print startup_us
.endc
.end
