* integ1 extracted: flat, with generated net names
.subckt integ1 vinp vinn outp outn vref vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb vbp vbpc vbnc vbn vdd vss
X0 a_2162_417906# p2 a_5214_403300# vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=0.45u
X1 a_5214_403300# p2b a_2162_417906# vdd sg13_hv_pmos ad=2p pd=17u as=1p ps=8u w=8u l=0.4u ng=2
X2 a_1362_417906# p2 a_6814_403300# vss sg13_hv_nmos w=3u l=0.45u
X3 a_6814_403300# p2b a_1362_417906# vdd sg13_hv_pmos w=8u l=0.4u ng=2
X4 vcmi p1 a_5214_403300# vss sg13_hv_nmos w=3u l=0.45u
X5 vcmi p1 a_6814_403300# vss sg13_hv_nmos w=3u l=0.45u
X6 vinp p1d a_414_403300# vss sg13_hv_nmos w=3u l=0.45u
X7 vinn p1d a_2814_403300# vss sg13_hv_nmos w=3u l=0.45u
X8 a_2094_417980# a_2162_417906# w_800_417720# w_800_417720# sg13_hv_pmos w=100u l=1u ng=10
X9 a_458_413860# a_1362_417906# w_800_417720# w_800_417720# sg13_hv_pmos w=100u l=1u ng=10
X10 outp a_6258_415256# cap_cmim l=8u w=8u
X11 outn a_6258_415256# cap_cmim l=8u w=8u
X12 a_11687_402300# a_12487_402300# cap_cmim l=8u w=8u
X13 a_5214_403300# a_414_403300# cap_cmim l=10u w=10u
X14 a_5214_403300# a_414_403300# cap_cmim l=10u w=10u
X15 a_5214_403300# a_414_403300# cap_cmim l=10u w=10u
X16 a_5214_403300# a_414_403300# cap_cmim l=10u w=10u
X17 a_6814_403300# a_2814_403300# cap_cmim l=10u w=10u
X18 a_6814_403300# a_2814_403300# cap_cmim l=10u w=10u
X19 a_6814_403300# a_2814_403300# cap_cmim l=10u w=10u
X20 a_6814_403300# a_2814_403300# cap_cmim l=10u w=10u
X21 a_2162_417906# outp cap_cmim l=10u w=10u
X22 a_2162_417906# outp cap_cmim l=10u w=10u
X23 a_2162_417906# outp cap_cmim l=10u w=10u
X24 a_2162_417906# outp cap_cmim l=10u w=10u
X25 a_2162_417906# outp cap_cmim l=10u w=10u
X26 a_2162_417906# outp cap_cmim l=10u w=10u
X27 a_2162_417906# outp cap_cmim l=10u w=10u
X28 a_2162_417906# outp cap_cmim l=10u w=10u
X29 a_2162_417906# outp cap_cmim l=10u w=10u
X30 a_2162_417906# outp cap_cmim l=10u w=10u
X31 a_2162_417906# outp cap_cmim l=10u w=10u
X32 a_2162_417906# outp cap_cmim l=10u w=10u
X33 a_2162_417906# outp cap_cmim l=10u w=10u
X34 a_2162_417906# outp cap_cmim l=10u w=10u
X35 a_2162_417906# outp cap_cmim l=10u w=10u
X36 a_2162_417906# outp cap_cmim l=10u w=10u
X37 a_1362_417906# outn cap_cmim l=10u w=10u
X38 a_1362_417906# outn cap_cmim l=10u w=10u
X39 a_1362_417906# outn cap_cmim l=10u w=10u
X40 a_1362_417906# outn cap_cmim l=10u w=10u
X41 a_1362_417906# outn cap_cmim l=10u w=10u
X42 a_1362_417906# outn cap_cmim l=10u w=10u
X43 a_1362_417906# outn cap_cmim l=10u w=10u
X44 a_1362_417906# outn cap_cmim l=10u w=10u
X45 a_1362_417906# outn cap_cmim l=10u w=10u
X46 a_1362_417906# outn cap_cmim l=10u w=10u
X47 a_1362_417906# outn cap_cmim l=10u w=10u
X48 a_1362_417906# outn cap_cmim l=10u w=10u
X49 a_1362_417906# outn cap_cmim l=10u w=10u
X50 a_1362_417906# outn cap_cmim l=10u w=10u
X51 a_1362_417906# outn cap_cmim l=10u w=10u
X52 a_1362_417906# outn cap_cmim l=10u w=10u
X53 vss vss cap_cmim l=10u w=10u
X54 vss vss cap_cmim l=10u w=10u
X55 vss vss cap_cmim l=10u w=10u
X56 vss vss cap_cmim l=10u w=10u
X57 vss vss cap_cmim l=10u w=10u
X58 vss vss cap_cmim l=10u w=10u
C0 a_2162_417906# vss 40f $ **FLOATING
C1 a_2162_417906# outp 18f
C2 a_2162_417906# outn 4f
C3 a_2162_417906# a_1362_417906# 10f
C4 a_5214_403300# a_414_403300# 6f
C5 a_5214_403300# a_2814_403300# 2f
C6 a_5214_403300# vcmi 3f
C7 a_2162_417906# a_5214_403300# 2.5f
C8 a_1362_417906# vss 30f
C9 a_6814_403300# vss
+ 0.5f
C10 outp vss 100f
.ends
