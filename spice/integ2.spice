* Second integrator, c1 = 0.5 and a2 = 0.25
.subckt integ2 x1p x1n outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp vbpc vbnc vbn vdd vss

* Cs2 input plates: x1 in p1d, VCMO in p2d
xsxp  ip  x1p  p1d p1db vdd vss tgate
xsop  ip  vcmo p2d p2db vdd vss tgate
xsxn  in  x1n  p1d p1db vdd vss tgate
xson  in  vcmo p2d p2db vdd vss tgate

* Ca2 input plates: VCMI in p1d, DAC level in p2d
xsap  ap  vcmi p1d p1db vdd vss tgate
xsdpp ap  vref dp dpb vdd vss tgate
xsdnp ap  vss  dn dnb vdd vss tgate
xsan  an  vcmi p1d p1db vdd vss tgate
xsdpn an  vss  dp dpb vdd vss tgate
xsdnn an  vref dn dnb vdd vss tgate

* shared summing plates: vcmi in p1, OTA input in p2
xsmp1 sp vcmi p1 p1b vdd vss tgate
xsmp2 sp sump p2 p2b vdd vss tgate
xsmn1 sn vcmi p1 p1b vdd vss tgate
xsmn2 sn sumn p2 p2b vdd vss tgate

* Cs2, 2 units a side
xcs2p0 sp ip cap_cmim w=10u l=10u
xcs2p1 sp ip cap_cmim w=10u l=10u
xcs2n0 sn in cap_cmim w=10u l=10u
xcs2n1 sn in cap_cmim w=10u l=10u

* Ca2, 1 unit a side
xca2p0 sp ap cap_cmim w=10u l=10u
xca2n0 sn an cap_cmim w=10u l=10u

* Ci2, 4 units a side
xci2p0 sump outp cap_cmim w=10u l=10u
xci2p1 sump outp cap_cmim w=10u l=10u
xci2p2 sump outp cap_cmim w=10u l=10u
xci2p3 sump outp cap_cmim w=10u l=10u
xci2n0 sumn outn cap_cmim w=10u l=10u
xci2n1 sumn outn cap_cmim w=10u l=10u
xci2n2 sumn outn cap_cmim w=10u l=10u
xci2n3 sumn outn cap_cmim w=10u l=10u

* power-up reset: summing nodes to vcmi, outputs to vcmo while rst is high
xrsp sump vcmi rst rstb vdd vss tgate
xrsn sumn vcmi rst rstb vdd vss tgate
xrop outp vcmo rst rstb vdd vss tgate
xron outn vcmo rst rstb vdd vss tgate

xota sumn sump outp outn cmc vbp vbpc vbnc vbn vdd vss ota2
xcmfb outp outn cmc vcmo vbn p1 p1b p2 p2b vdd vss cmfb

* estimated wire loads
xwsp  sp   vss cparasitic c=10f
xwsn  sn   vss cparasitic c=10f
xwsmp sump vss cparasitic c=10f
xwsmn sumn vss cparasitic c=10f
xwip  ip   vss cparasitic c=5f
xwin  in   vss cparasitic c=5f
xwap  ap   vss cparasitic c=5f
xwan  an   vss cparasitic c=5f
.ends integ2
