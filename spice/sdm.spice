* Second-order single-bit modulator, CIFB, two rates
.subckt sdm vinp vinn vref clk lp bs vdd vss
xbias lp vref vdd vss vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
xclk clk bs bsb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss clkgen

xint1 vinp vinn x1p x1n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp1 vbpc vbnc vbn vdd vss integ1
xint2 x1p x1n x2p x2n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp2 vbpc vbnc vbn vdd vss integ2

* decides x2 at the rise of p1 and holds v (= bs) until the next one
xcmp x2p x2n p1 bs bsb vdd vss comparator
.ends sdm
