comparator decisions on +-1 mV through the real clock generator
xdut inp inn p1 q qb vdd 0 comparator
xclk clk q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 clkgen
vdd vdd 0 {vdd}

* 5.12 MHz bench clock
.param period=195.3125n t0=10n
vclk ck 0 pulse(0 {vdd} {t0} 1n 1n {period/2-1n} {period})
rclk ck clk 50

* -1 mV, +1 mV, -1 mV at VCMO, stepped in the middle of p2
vinp sp 0 pwl(0 {vdd/2-0.5m} {t0+0.75*period} {vdd/2-0.5m} {t0+0.75*period+1n} {vdd/2+0.5m}
+ {t0+1.75*period} {vdd/2+0.5m} {t0+1.75*period+1n} {vdd/2-0.5m})
vinn sn 0 pwl(0 {vdd/2+0.5m} {t0+0.75*period} {vdd/2+0.5m} {t0+0.75*period+1n} {vdd/2-0.5m}
+ {t0+1.75*period} {vdd/2-0.5m} {t0+1.75*period+1n} {vdd/2+0.5m})
rinp sp inp 1k
rinn sn inn 1k

* bs line on q, switch lines on the phases
xwq q 0 cparasitic C=50f
xwqb qb 0 cparasitic C=50f
xw1 p1 0 cparasitic C=300f
xw2 p1b 0 cparasitic C=300f
xw3 p1d 0 cparasitic C=300f
xw4 p1db 0 cparasitic C=300f
xw5 p2 0 cparasitic C=300f
xw6 p2b 0 cparasitic C=300f
xw7 p2d 0 cparasitic C=300f
xw8 p2db 0 cparasitic C=300f
xw9 dp 0 cparasitic C=300f
xw10 dpb 0 cparasitic C=300f
xw11 dn 0 cparasitic C=300f
xw12 dnb 0 cparasitic C=300f

* DAC gate logic in the clock generator, on both outputs
cgq q 0 60f
cgqb qb 0 60f

* same operating-point hint as the clkgen bench
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0

.tran 0.05n {t0+3*period}
.control
save p1 q qb inp inn sp sn vdd
run
let half = v(vdd)[0]/2
let t = time
let n = length(t)

* p1 rises, the last q or qb crossing after each, and q and qb held at the next rise
let rises = vector(3)
let settled = vector(3)*0
let held = vector(3)
let heldb = vector(3)
let found = 0
let i = 1
while i lt n
  let step = t[i] - t[i-1]
  if p1[i-1] lt half and p1[i] ge half and found lt 3
    if found gt 0
      let held[found-1] = q[i]
      let heldb[found-1] = qb[i]
    end
    let rises[found] = t[i-1] + step*(half - p1[i-1])/(p1[i] - p1[i-1])
    let found = found + 1
  end
  if found gt 0 and (q[i-1] - half)*(q[i] - half) le 0 and q[i-1] ne q[i]
    let settled[found-1] = t[i-1] + step*(half - q[i-1])/(q[i] - q[i-1])
  end
  if found gt 0 and (qb[i-1] - half)*(qb[i] - half) le 0 and qb[i-1] ne qb[i]
    let cross = t[i-1] + step*(half - qb[i-1])/(qb[i] - qb[i-1])
    if cross gt settled[found-1]
      let settled[found-1] = cross
    end
  end
  let i = i + 1
end
let held[2] = q[n-1]
let heldb[2] = qb[n-1]

* the first decision only sets the latch, since q starts unknown
let first = (settled[1] - rises[1])*1e9
let second = (settled[2] - rises[2])*1e9
let decision_ns = first
if second gt first
  let decision_ns = second
end
let kick = abs(inp - inn - sp + sn)
let kickback_mv = vecmax(kick)*1e3
print decision_ns kickback_mv

let q_right = held[0] lt half and held[1] gt half and held[2] lt half
let qb_right = heldb[0] gt half and heldb[1] lt half and heldb[2] gt half
if found eq 3 and first gt 0 and second gt 0 and q_right and qb_right
  let q_ok = 1
  print q_ok
else
  echo "comparator: wrong or missing decision, q held at $&held, qb at $&heldb"
end
.endc
.end
