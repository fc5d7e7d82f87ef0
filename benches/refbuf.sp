Reference buffers: loop gain of the VCMI and VCMO followers
* Each follower's feedback runs through its 0 V loop probe (V1, V2), so Tian's injection goes in there.

* bench sources
vdd vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 100
vlp lpsrc 0 {lp*vdd}
rlp lpsrc lp 1k

xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
iinjo 0 vcmo dc 0 ac 0
iinji 0 vcmi dc 0 ac 0

.control
op
let vcmo_error_mv = 1000*abs(v(vcmo) - v(vdd)/2)
let vcmi_error_mv = 1000*abs(v(vcmi) - v(vref)/2)
let idd_ua = -1e6*i(vdd)
print vcmo_error_mv vcmi_error_mv idd_ua
if v(rst) > v(vdd)/2
  echo power-up reset still asserted at the operating point, no figures
  quit 1
end

* voltage injection, then current injection
alter @v.xbias.v1[acmag] = 1
alter @v.xbias.v2[acmag] = 1
ac dec 20 1 1g
alter @v.xbias.v1[acmag] = 0
alter @v.xbias.v2[acmag] = 0
alter iinjo acmag=1
alter iinji acmag=1
ac dec 20 1 1g

let v1 = ac1.v(vcmo)
let i1 = ac1.v.xbias.v1#branch
let v2 = v(vcmo)
let i2 = v.xbias.v1#branch
let to = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = ac1.v(vcmi)
let i1 = ac1.v.xbias.v2#branch
let v2 = v(vcmi)
let i2 = v.xbias.v2#branch
let ti = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let to_db = db(to)
let ti_db = db(ti)
let to_deg = 180/pi*cph(to)
let ti_deg = 180/pi*cph(ti)
meas ac ugbo when to_db=0
meas ac ugbi when ti_db=0
meas ac pho find to_deg when to_db=0
meas ac phi find ti_deg when ti_db=0
meas ac vcmo_gain_db find to_db at=10
meas ac vcmi_gain_db find ti_db at=10
let vcmo_pm_deg = 180 + pho
let vcmi_pm_deg = 180 + phi
let vcmo_ugb_mhz = ugbo/1e6
let vcmi_ugb_mhz = ugbi/1e6
print vcmo_pm_deg vcmi_pm_deg vcmo_ugb_mhz vcmi_ugb_mhz
.endc
.end
