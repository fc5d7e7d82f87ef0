RC toy with the modulator bench's vectors; b1 takes a square root of a negative number after {halt}
* Written for the continuation tests of the modulator bench: a halt on a time step too small that
* comes at the same time on every path, so that a reloaded run halts there again. It runs at
* -40 C, and r2 (1k, tc1 = 0.01) draws 1 / 330 A from vvdd there against 1 mA at 27 C.
.temp -40
vvdd vdd 0 1
vvref vref 0 1
vclk clk 0 pulse(0 1 1n 1n 1n 4n 10n)
r1 clk bs bench_r r=1k
c1 bs 0 1p
r2 vdd 0 1k tc1=0.01
r3 vref 0 1k
b1 c 0 v = time > {halt} ? sqrt(v(bs) - 2) : 0
r4 c 0 1k
.model bench_r r
.save v(clk) v(bs) i(vvdd) i(vvref)
.tran 0.1n 200n 0 1n uic
.end
