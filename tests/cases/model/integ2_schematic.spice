* integ2 in schematic form, Ca2 declared before Cs2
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
.subckt integ2 x1p x1n outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb vbp vbpc vbnc vbn vdd vss
xsxp  ip  x1p  p1d p1db vdd vss tgate
xsop  ip  vcmo p2d p2db vdd vss tgate
xsxn  in  x1n  p1d p1db vdd vss tgate
xson  in  vcmo p2d p2db vdd vss tgate
xsap  ap  vcmi p1d p1db vdd vss tgate
xsdpp ap  vref dp dpb vdd vss tgate
xsdnp ap  vss  dn dnb vdd vss tgate
xsan  an  vcmi p1d p1db vdd vss tgate
xsdpn an  vss  dp dpb vdd vss tgate
xsdnn an  vref dn dnb vdd vss tgate
xsmp1 sp vcmi p1 p1b vdd vss tgate
xsmp2 sp sump p2 p2b vdd vss tgate
xsmn1 sn vcmi p1 p1b vdd vss tgate
xsmn2 sn sumn p2 p2b vdd vss tgate
xca2p0 sp ap cap_cmim w=10u l=10u
xca2n0 an sn cap_cmim w=10u l=10u
xcs2p0 sp ip cap_cmim w=10u l=10u m=2
xcs2n0 sn in cap_cmim w=10u l=10u
xcs2n1 in sn cap_cmim w=10u l=10u
xci2p0 sump outp cap_cmim w=10u l=10u
xci2p1 sump outp cap_cmim w=10u l=10u
xci2p2 sump outp cap_cmim w=10u l=10u
xci2p3 sump outp cap_cmim w=10u l=10u
xci2n0 sumn outn cap_cmim w=10u l=10u
xci2n1 sumn outn cap_cmim w=10u l=10u
xci2n2 sumn outn cap_cmim w=10u l=10u
xci2n3 sumn outn cap_cmim w=10u l=10u
xota sumn sump outp outn cmc vbp vbpc vbnc vbn vdd vss ota2
xcmfb outp outn cmc vcmo vbn p1 p1b p2 p2b vdd vss cmfb
xwsp  sp   vss cparasitic c=10f
xwsmn sumn vss cparasitic c=15f
xwip  ip   vss cparasitic c=5f
.ends integ2
