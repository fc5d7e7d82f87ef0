* integ1 extracted by hand: sn has 2 fF more to p1b than sp
.subckt integ1 vinp vinn outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb vbp vbpc vbnc vbn vdd vss
X0 a_20_40# p2 a_50_40# vss sg13_hv_nmos w=3u l=0.45u
X1 a_50_40# p2b a_20_40# vdd sg13_hv_pmos w=8u l=0.4u ng=2
X2 a_30_40# p2 a_60_40# vss sg13_hv_nmos w=3u l=0.45u
X3 a_60_40# p2b a_30_40# vdd sg13_hv_pmos w=8u l=0.4u ng=2
X4 a_50_40# a_10_40# cap_cmim l=10u w=10u m=4
X5 a_60_40# a_70_40# cap_cmim l=10u w=10u m=4
X6 a_20_40# outp cap_cmim l=10u w=10u m=16
X7 a_30_40# outn cap_cmim l=10u w=10u m=16
X8 outp a_90_40# cap_cmim l=8u w=8u
X9 outn a_90_40# cap_cmim l=8u w=8u
X10 vss vss cap_cmim l=10u w=10u
C0 a_50_40# vss 20f
C1 a_60_40# vss 20f
C2 a_50_40# a_60_40# 1.5f
C3 a_50_40# a_30_40# 0.4f
C4 a_60_40# a_20_40# 0.4f
C5 a_50_40# a_70_40# 0.3f
C6 a_60_40# a_10_40# 0.3f
C7 a_50_40# outp 0.2f
C8 a_60_40# outn 0.2f
C9 a_50_40# outn 0.25f
C10 a_60_40# outp 0.25f
C11 a_50_40# vbn 0.1f
C12 a_60_40# vbn 0.1f
C13 a_50_40# p1b 1.2f
C14 a_60_40# p1b 3.2f
C15 a_50_40# dn 1.5f
C16 a_60_40# dp 1.5f
C17 a_20_40# vss 36f
C18 a_30_40# vss 36f
C19 a_20_40# a_30_40# 16f
C20 a_20_40# outp 29f
C21 a_30_40# outn 29f
C22 a_20_40# outn 0.6f
C23 a_30_40# outp 0.6f
C24 a_20_40# vbn 0.1f
C25 a_30_40# vbn 0.1f
C26 a_20_40# rstb 1.4f
C27 a_30_40# rstb 1.4f
C28 a_20_40# p2b 0.7f
C29 a_30_40# p2b 0.7f
.ends integ1
