tgate on-resistance over the two input ranges
xdut a b en enb vdd 0 tgate
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vin in 0 0
rin in a 1k
ib 0 b 10u

.control
op
let low = v(vdd)/2 - 0.9
let high = v(vdd)/2 + 0.9
set low = "$&low"
set high = "$&high"

* input and reference range
dc vin 0 1.2 0.01
let ron = (v(b) - v(a))/10u
let worst = vecmax(ron)
set worst_reference = "$&worst"

* integrator output range around VCMO
dc vin $low $high 0.01
let ron = (v(b) - v(a))/10u
let worst = vecmax(ron)
let ron_max_ohm = $worst_reference
if worst gt ron_max_ohm
  let ron_max_ohm = worst
end
print ron_max_ohm
.endc
.end
