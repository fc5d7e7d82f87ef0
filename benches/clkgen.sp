clkgen phases at both clock rates
xdut clk v vb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 clkgen
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 5.12 MHz for four cycles, then 1.28 MHz for three
.param tf=195.3125n ts=781.25n t0=10n
vfast cf 0 pulse(0 {vdd} {t0} 1n 1n {tf/2-1n} {tf} 4)
vslow cs cf pulse(0 {vdd} {t0+4*tf} 1n 1n {ts/2-1n} {ts} 3)
rclk cs clk 50

* v moves 15 ns into each p1, as the comparator output does
vvf vf 0 pulse(0 {vdd} {t0+15n} 1n 1n {tf-1n} {2*tf} 2)
vvs vs vf pulse(0 {vdd} {t0+4*tf+15n} 1n 1n {ts-1n} {2*ts} 2)
rv vs v 1k
bvb vb 0 v=v(vdd)-v(v)

* 16 switches and 0.25 pF of routing on every phase pair
xl1 mid mid p1 p1b vdd 0 tgate m=16
xl2 mid mid p1d p1db vdd 0 tgate m=16
xl3 mid mid p2 p2b vdd 0 tgate m=16
xl4 mid mid p2d p2db vdd 0 tgate m=16
xl5 mid mid dp dpb vdd 0 tgate m=16
xl6 mid mid dn dnb vdd 0 tgate m=16
xw1 p1 0 cparasitic C=250f
xw2 p1b 0 cparasitic C=250f
xw3 p1d 0 cparasitic C=250f
xw4 p1db 0 cparasitic C=250f
xw5 p2 0 cparasitic C=250f
xw6 p2b 0 cparasitic C=250f
xw7 p2d 0 cparasitic C=250f
xw8 p2db 0 cparasitic C=250f
xw9 dp 0 cparasitic C=250f
xw10 dpb 0 cparasitic C=250f
xw11 dn 0 cparasitic C=250f
xw12 dnb 0 cparasitic C=250f

* The operating point of the phase loop does not converge at ff_cold on its own,
* so we start it in the p2 state that clk = 0 gives.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(dp)=0 v(dpb)={vdd} v(dn)={vdd} v(dnb)=0

.tran 0.05n 3.2u
.control
save clk v p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd
run
let half = v(vdd)[0]/2
let top = v(vdd)[0]

* envelopes of the two families, active high
let on1a = (v(p1) + top - v(p1b) + abs(v(p1) - top + v(p1b)))/2
let on1b = (v(p1d) + top - v(p1db) + abs(v(p1d) - top + v(p1db)))/2
let on1 = (on1a + on1b + abs(on1a - on1b))/2
let on2a = (v(p2) + top - v(p2b) + abs(v(p2) - top + v(p2b)))/2
let on2b = (v(p2d) + top - v(p2db) + abs(v(p2d) - top + v(p2db)))/2
let on2c = (v(dp) + top - v(dpb) + abs(v(dp) - top + v(dpb)))/2
let on2d = (v(dn) + top - v(dnb) + abs(v(dn) - top + v(dnb)))/2
let on2e = (on2a + on2b + abs(on2a - on2b))/2
let on2f = (on2c + on2d + abs(on2c - on2d))/2
let on2 = (on2e + on2f + abs(on2e - on2f))/2

* scan for the gaps between the families and the p1d lag
let t = time
let n = length(t)
let gap_min_ns = 1e3
let gap_max_ns = 0
let p1d_lag_ns = 1e3
let gaps = 0
let lags = 0
let off1 = -1
let off2 = -1
let p1_fall = -1
let i = 1
while i lt n
  let step = t[i] - t[i-1]
  let edge = 0
  if on1[i-1] gt half and on1[i] le half
    let off1 = t[i-1] + step*(on1[i-1] - half)/(on1[i-1] - on1[i])
  end
  if on2[i-1] gt half and on2[i] le half
    let off2 = t[i-1] + step*(on2[i-1] - half)/(on2[i-1] - on2[i])
  end
  if on2[i-1] lt half and on2[i] ge half and off1 gt 0
    let edge = (t[i-1] + step*(half - on2[i-1])/(on2[i] - on2[i-1]) - off1)*1e9
    let off1 = -1
  end
  if on1[i-1] lt half and on1[i] ge half and off2 gt 0
    let edge = (t[i-1] + step*(half - on1[i-1])/(on1[i] - on1[i-1]) - off2)*1e9
    let off2 = -1
  end
  if edge gt 0
    let gaps = gaps + 1
    if edge lt gap_min_ns
      let gap_min_ns = edge
    end
    if edge gt gap_max_ns
      let gap_max_ns = edge
    end
  end
  if p1[i-1] gt half and p1[i] le half
    let p1_fall = t[i-1] + step*(p1[i-1] - half)/(p1[i-1] - p1[i])
  end
  if p1d[i-1] gt half and p1d[i] le half and p1_fall gt 0
    let lag = (t[i-1] + step*(p1d[i-1] - half)/(p1d[i-1] - p1d[i]) - p1_fall)*1e9
    if lag lt p1d_lag_ns
      let p1d_lag_ns = lag
    end
    let lags = lags + 1
    let p1_fall = -1
  end
  let i = i + 1
end

* seven cycles give fourteen gaps and seven lags
if gaps eq 14 and lags eq 7
  print gap_min_ns gap_max_ns p1d_lag_ns
else
  echo "clkgen: $&gaps gaps and $&lags lags found, expected 14 and 7"
end
.endc
.end
