* First integrator, b1 = a1 = 0.25
.subckt integ1 vinp vinn outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp vbpc vbnc vbn vdd vss

* input plates: vin in p1d, DAC level in p2d
xsip  inp  vinp  p1d p1db vdd vss tgate
xsdpp inp  vref  dp dpb vdd vss tgate
xsdnp inp  vss   dn dnb vdd vss tgate
xsin  inn  vinn  p1d p1db vdd vss tgate
xsdpn inn  vss   dp dpb vdd vss tgate
xsdnn inn  vref  dn dnb vdd vss tgate

* summing plates: vcmi in p1, OTA input in p2
xsmp1 sp vcmi p1 p1b vdd vss tgate
xsmp2 sp sump p2 p2b vdd vss tgate
xsmn1 sn vcmi p1 p1b vdd vss tgate
xsmn2 sn sumn p2 p2b vdd vss tgate

* Cs1, 4 units a side, bottom plate on the input side
xcs1p0 sp inp cap_cmim w=10u l=10u
xcs1p1 sp inp cap_cmim w=10u l=10u
xcs1p2 sp inp cap_cmim w=10u l=10u
xcs1p3 sp inp cap_cmim w=10u l=10u
xcs1n0 sn inn cap_cmim w=10u l=10u
xcs1n1 sn inn cap_cmim w=10u l=10u
xcs1n2 sn inn cap_cmim w=10u l=10u
xcs1n3 sn inn cap_cmim w=10u l=10u

* Ci1, 16 units a side, top plate on the summing node
xci1p00 sump outp cap_cmim w=10u l=10u
xci1p01 sump outp cap_cmim w=10u l=10u
xci1p02 sump outp cap_cmim w=10u l=10u
xci1p03 sump outp cap_cmim w=10u l=10u
xci1p04 sump outp cap_cmim w=10u l=10u
xci1p05 sump outp cap_cmim w=10u l=10u
xci1p06 sump outp cap_cmim w=10u l=10u
xci1p07 sump outp cap_cmim w=10u l=10u
xci1p08 sump outp cap_cmim w=10u l=10u
xci1p09 sump outp cap_cmim w=10u l=10u
xci1p10 sump outp cap_cmim w=10u l=10u
xci1p11 sump outp cap_cmim w=10u l=10u
xci1p12 sump outp cap_cmim w=10u l=10u
xci1p13 sump outp cap_cmim w=10u l=10u
xci1p14 sump outp cap_cmim w=10u l=10u
xci1p15 sump outp cap_cmim w=10u l=10u
xci1n00 sumn outn cap_cmim w=10u l=10u
xci1n01 sumn outn cap_cmim w=10u l=10u
xci1n02 sumn outn cap_cmim w=10u l=10u
xci1n03 sumn outn cap_cmim w=10u l=10u
xci1n04 sumn outn cap_cmim w=10u l=10u
xci1n05 sumn outn cap_cmim w=10u l=10u
xci1n06 sumn outn cap_cmim w=10u l=10u
xci1n07 sumn outn cap_cmim w=10u l=10u
xci1n08 sumn outn cap_cmim w=10u l=10u
xci1n09 sumn outn cap_cmim w=10u l=10u
xci1n10 sumn outn cap_cmim w=10u l=10u
xci1n11 sumn outn cap_cmim w=10u l=10u
xci1n12 sumn outn cap_cmim w=10u l=10u
xci1n13 sumn outn cap_cmim w=10u l=10u
xci1n14 sumn outn cap_cmim w=10u l=10u
xci1n15 sumn outn cap_cmim w=10u l=10u

* P-side charge enters the inverting input, so x1 = outp - outn gains +0.25 (vin - vdac)
* power-up reset: summing nodes to vcmi, outputs to vcmo while rst is high
xrsp sump vcmi rst rstb vdd vss tgate
xrsn sumn vcmi rst rstb vdd vss tgate
xrop outp vcmo rst rstb vdd vss tgate
xron outn vcmo rst rstb vdd vss tgate

xota sumn sump outp outn cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmc vcmo vbn p1 p1b p2 p2b vdd vss cmfb

.ends integ1
