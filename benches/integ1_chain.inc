* integ1 between its bias, clocks and next stages, as in the modulator
xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
xclk clk v vb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 clkgen
bvb vb 0 v=v(vdd)-v(v)
xdut vinp vinn x1p x1n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp1 vbpc vbnc vbn vdd 0 integ1
xint2 x1p x1n x2p x2n vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp2 vbpc vbnc vbn vdd 0 integ2
xcmp x2p x2n p1 q qb vdd 0 comparator
