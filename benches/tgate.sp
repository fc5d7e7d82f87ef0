tgate on-resistance
xdut a b en enb vdd 0 tgate
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.6
ib 0 b 10u
.control
op
let ron = (v(b)-v(a))/10u
print ron
.endc
.end
