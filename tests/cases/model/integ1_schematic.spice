* integ1 in schematic form, two switch levels, wire loads on the summing nets
.subckt cmfb outp outn cmc vcmo vbn p1 p1b p2 p2b vdd vss
XC1 outp cmc cap_cmim w=8u l=8u m=1
XC2 topp botp cap_cmim w=8u l=8u m=1
XM1 topp p1 vcmo vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM5 topp p2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM7 botp p2 cmc vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC3 outn cmc cap_cmim w=8u l=8u m=1
XC4 topn botn cap_cmim w=8u l=8u m=1
XM13 topn p2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM15 botn p2 cmc vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt tgate a b en enb vdd vss
XM1 a en b vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM2 a enb b vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
.ends

.subckt integ1 vinp vinn outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb vbp vbpc vbnc vbn vdd vss
xsip  inp  vinp  p1d p1db vdd vss tgate
xsdpp inp  vref  dp dpb vdd vss tgate
xsin  inn  vinn  p1d p1db vdd vss tgate
xsdpn inn  vss   dp dpb vdd vss tgate
xsmp1 sp vcmi p1 p1b vdd vss tgate
xsmp2 sp sump p2 p2b vdd vss tgate
xsmn1 sn vcmi p1 p1b vdd vss tgate
xsmn2 sn sumn p2 p2b vdd vss tgate
xcs1p0 sp inp cap_cmim w=10u l=10u
xcs1p1 sp inp cap_cmim w=10u l=10u
xcs1p2 sp inp cap_cmim w=10u l=10u
xcs1p3 sp inp cap_cmim w=10u l=10u
xcs1n0 sn inn cap_cmim w=10u l=10u
xcs1n1 sn inn cap_cmim w=10u l=10u
xcs1n2 sn inn cap_cmim w=10u l=10u
xcs1n3 sn inn cap_cmim w=10u l=10u
xci1pa sump outp cap_cmim w=10u l=10u m=8
xci1p0 sump outp cap_cmim w=10u l=10u
xci1p1 sump outp cap_cmim w=10u l=10u
xci1p2 sump outp cap_cmim w=10u l=10u
xci1p3 sump outp cap_cmim w=10u l=10u
xci1p4 sump outp cap_cmim w=10u l=10u
xci1p5 sump outp cap_cmim w=10u l=10u
xci1p6 sump outp cap_cmim w=10u l=10u
xci1p7 sump outp cap_cmim w=10u l=10u
xci1na sumn outn cap_cmim w=10u l=10u m=8
xci1n0 sumn outn cap_cmim w=10u l=10u
xci1n1 sumn outn cap_cmim w=10u l=10u
xci1n2 sumn outn cap_cmim w=10u l=10u
xci1n3 sumn outn cap_cmim w=10u l=10u
xci1n4 sumn outn cap_cmim w=10u l=10u
xci1n5 sumn outn cap_cmim w=10u l=10u
xci1n6 sumn outn cap_cmim w=10u l=10u
xci1n7 sumn outn cap_cmim w=10u l=10u
xota sumn sump outp outn cmc vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmc vcmo vbn p1 p1b p2 p2b vdd vss cmfb
xwsmp sump vss cparasitic c=20f
xwsmn sumn vss cparasitic c=30f
xwsp  sp   vss cparasitic c=5f
xwin  inn  vss cparasitic c=7f
.ends integ1
