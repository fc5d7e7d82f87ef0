v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=lp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -120 0 0 {name=p5 lab=vbp1}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vbp2}
C {opin.sym} -400 -80 0 0 {name=p7 lab=vbpc}
C {opin.sym} -400 -60 0 0 {name=p8 lab=vbnc}
C {opin.sym} -400 -40 0 0 {name=p9 lab=vbn}
C {opin.sym} -400 -20 0 0 {name=p10 lab=vcmo}
C {opin.sym} -400 0 0 0 {name=p11 lab=vcmi}
C {opin.sym} -400 20 0 0 {name=p12 lab=rst}
C {opin.sym} -400 40 0 0 {name=p13 lab=rstb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {core mirror, 2.5 uA} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {weak inversion} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=source}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {4x M3} 1020 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=source}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=vss}
T {sets gm of M3} 1380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M5 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=kick}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdd}
T {weak pull-up, under 1 uA} 1740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=kick}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=ngate}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vss}
T {releases the kick once running} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l27 lab=pgate}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=ngate}
C {lab_pin.sym} 380 260 0 1 {name=l30 lab=vss}
T {start-up device} 300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 700 260 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 740 290 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 740 260 0 1 {name=l34 lab=vdd}
T {quarter current, always on} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=M9 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=pgate}
C {lab_pin.sym} 1100 290 0 1 {name=l37 lab=nswitch}
C {lab_pin.sym} 1100 260 0 1 {name=l38 lab=vdd}
T {other three quarters} 1020 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l39 lab=nswitch}
C {lab_pin.sym} 1420 260 0 0 {name=l40 lab=lp}
C {lab_pin.sym} 1460 290 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 1460 260 0 1 {name=l42 lab=vdd}
T {opens in low power} 1380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=M11 l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 1780 260 0 0 {name=l44 lab=vbnc}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=nfoot}
C {lab_pin.sym} 1820 260 0 1 {name=l46 lab=vss}
T {replica of the OTA cascode} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M12 l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 lab=nfoot}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=vss}
T {OTA sink half / 10} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 520 0 0 {name=C1 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 360 550 0 1 {name=l52 lab=vss}
T {holds vbn against CMFB refresh} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 520 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 700 520 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 740 550 0 1 {name=l55 lab=vbnc}
C {lab_pin.sym} 740 520 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=M14 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 1100 550 0 1 {name=l59 lab=cswitch}
C {lab_pin.sym} 1100 520 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 520 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l61 lab=cswitch}
C {lab_pin.sym} 1420 520 0 0 {name=l62 lab=lp}
C {lab_pin.sym} 1460 550 0 1 {name=l63 lab=vbnc}
C {lab_pin.sym} 1460 520 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=M16 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l65 lab=vbnc}
C {lab_pin.sym} 1780 520 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 1820 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l68 lab=vss}
T {long diode, lifts vbnc one overdrive} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M17 l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=vbp1}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=afoot}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 780 0 0 {name=M18 l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l73 lab=afoot}
C {lab_pin.sym} 340 780 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 380 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l77 lab=ahead}
C {lab_pin.sym} 700 780 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 740 810 0 1 {name=l79 lab=vbp1}
C {lab_pin.sym} 740 780 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 780 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 780 0 0 {name=l82 lab=vbp1}
C {lab_pin.sym} 1100 810 0 1 {name=l83 lab=ahead}
C {lab_pin.sym} 1100 780 0 1 {name=l84 lab=vdd}
T {OTA top source / 10} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 780 0 0 {name=M21 l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l85 lab=vbp2}
C {lab_pin.sym} 1420 780 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 1460 810 0 1 {name=l87 lab=bfoot}
C {lab_pin.sym} 1460 780 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=M22 l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l89 lab=bfoot}
C {lab_pin.sym} 1780 780 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1820 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 780 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=bhead}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=vbp2}
C {lab_pin.sym} 20 1040 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1040 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 340 1040 0 0 {name=l98 lab=vbp2}
C {lab_pin.sym} 380 1070 0 1 {name=l99 lab=bhead}
C {lab_pin.sym} 380 1040 0 1 {name=l100 lab=vdd}
T {OTA top source / 10} 300 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1040 0 0 {name=M25 l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l101 lab=vbpc}
C {lab_pin.sym} 700 1040 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 740 1070 0 1 {name=l103 lab=cfoot}
C {lab_pin.sym} 740 1040 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1040 0 0 {name=M26 l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l105 lab=cfoot}
C {lab_pin.sym} 1060 1040 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1100 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1100 1040 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1040 0 0 {name=M27 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 1040 0 0 {name=l110 lab=vbpc}
C {lab_pin.sym} 1460 1070 0 1 {name=l111 lab=vbpc}
C {lab_pin.sym} 1460 1040 0 1 {name=l112 lab=vdd}
T {long diode} 1380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1040 0 0 {name=R2 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1800 1070 0 1 {name=l114 lab=vcmo_tap}
T {3.3 uA divider} 1740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R3 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l115 lab=vcmo_tap}
C {lab_pin.sym} 0 1330 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rhigh.sym} 360 1300 0 0 {name=R4 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1270 0 1 {name=l117 lab=vref}
C {lab_pin.sym} 360 1330 0 1 {name=l118 lab=vcmi_tap}
C {sg13g2_pr/rhigh.sym} 720 1300 0 0 {name=R5 w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l119 lab=vcmi_tap}
C {lab_pin.sym} 720 1330 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=C2 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 1 {name=l121 lab=vcmo}
C {lab_pin.sym} 1080 1330 0 1 {name=l122 lab=vss}
T {decoupling} 1020 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=C3 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 1 {name=l123 lab=vcmo}
C {lab_pin.sym} 1440 1330 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=C4 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l125 lab=vcmo}
C {lab_pin.sym} 1800 1330 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C5 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l127 lab=vcmo}
C {lab_pin.sym} 0 1590 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1560 0 0 {name=C6 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1530 0 1 {name=l129 lab=vcmi}
C {lab_pin.sym} 360 1590 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1560 0 0 {name=C7 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l131 lab=vcmi}
C {lab_pin.sym} 720 1590 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1560 0 0 {name=C8 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1530 0 1 {name=l133 lab=vcmi}
C {lab_pin.sym} 1080 1590 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1560 0 0 {name=C9 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1530 0 1 {name=l135 lab=vcmi}
C {lab_pin.sym} 1440 1590 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=M28 l=2u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l137 lab=cmo_tail}
C {lab_pin.sym} -20 1820 0 0 {name=l138 lab=ngate}
C {lab_pin.sym} 20 1850 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l140 lab=vss}
T {tail 3x core, 7.5 uA} -60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1820 0 0 {name=M29 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l141 lab=cmo_mirror}
C {lab_pin.sym} 340 1820 0 0 {name=l142 lab=vcmo_tap}
C {lab_pin.sym} 380 1850 0 1 {name=l143 lab=cmo_tail}
C {lab_pin.sym} 380 1820 0 1 {name=l144 lab=vss}
T {NMOS pair for VDD/2 in} 300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1820 0 0 {name=M30 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l145 lab=vcmo}
C {lab_pin.sym} 700 1820 0 0 {name=l146 lab=cmo_sense}
C {lab_pin.sym} 740 1850 0 1 {name=l147 lab=cmo_tail}
C {lab_pin.sym} 740 1820 0 1 {name=l148 lab=vss}
T {3x M29, triples slew up} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1820 0 0 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1060 1820 0 0 {name=l150 lab=cmo_mirror}
C {lab_pin.sym} 1100 1850 0 1 {name=l151 lab=cmo_mirror}
C {lab_pin.sym} 1100 1820 0 1 {name=l152 lab=vdd}
T {2 um, gain and phase} 1020 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1820 0 0 {name=M32 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1420 1820 0 0 {name=l154 lab=cmo_mirror}
C {lab_pin.sym} 1460 1850 0 1 {name=l155 lab=vcmo}
C {lab_pin.sym} 1460 1820 0 1 {name=l156 lab=vdd}
T {3x M31, matches M30} 1380 1740 0 0 0.2 0.2 {}
C {vsource.sym} 1800 1820 0 0 {name=V1 value=0}
C {lab_pin.sym} 1800 1790 0 1 {name=l157 lab=vcmo}
C {lab_pin.sym} 1800 1850 0 1 {name=l158 lab=cmo_sense}
T {loop probe, 0 V} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=M33 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l160 lab=pgate}
C {lab_pin.sym} 20 2110 0 1 {name=l161 lab=cmi_tail}
C {lab_pin.sym} 20 2080 0 1 {name=l162 lab=vdd}
T {tail 4x core, 10 uA} -60 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2080 0 0 {name=M34 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 1 {name=l163 lab=cmi_tail}
C {lab_pin.sym} 340 2080 0 0 {name=l164 lab=vcmi_tap}
C {lab_pin.sym} 380 2110 0 1 {name=l165 lab=cmi_mirror}
C {lab_pin.sym} 380 2080 0 1 {name=l166 lab=cmi_tail}
T {PMOS pair for 0.6 V in} 300 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2080 0 0 {name=M35 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l167 lab=cmi_tail}
C {lab_pin.sym} 700 2080 0 0 {name=l168 lab=cmi_sense}
C {lab_pin.sym} 740 2110 0 1 {name=l169 lab=vcmi}
C {lab_pin.sym} 740 2080 0 1 {name=l170 lab=cmi_tail}
T {3x M34, triples sinking} 660 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2080 0 0 {name=M36 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l171 lab=cmi_mirror}
C {lab_pin.sym} 1060 2080 0 0 {name=l172 lab=cmi_mirror}
C {lab_pin.sym} 1100 2110 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1100 2080 0 1 {name=l174 lab=vss}
T {wide, VGS near 0.6 V} 1020 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2080 0 0 {name=M37 l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 1 {name=l175 lab=vcmi}
C {lab_pin.sym} 1420 2080 0 0 {name=l176 lab=cmi_mirror}
C {lab_pin.sym} 1460 2110 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1460 2080 0 1 {name=l178 lab=vss}
T {3x M36, matches M35} 1380 2000 0 0 0.2 0.2 {}
C {vsource.sym} 1800 2080 0 0 {name=V2 value=0}
C {lab_pin.sym} 1800 2050 0 1 {name=l179 lab=vcmi}
C {lab_pin.sym} 1800 2110 0 1 {name=l180 lab=cmi_sense}
T {loop probe, 0 V} 1740 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l182 lab=pgate}
C {lab_pin.sym} 20 2370 0 1 {name=l183 lab=timer}
C {lab_pin.sym} 20 2340 0 1 {name=l184 lab=vdd}
T {half core, charges timer} -60 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2340 0 0 {name=C10 model=cap_cmim w=26u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 360 2310 0 1 {name=l185 lab=timer}
C {lab_pin.sym} 360 2370 0 1 {name=l186 lab=vss}
T {sets the release time} 300 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2340 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l187 lab=timer}
C {lab_pin.sym} 700 2340 0 0 {name=l188 lab=kick}
C {lab_pin.sym} 740 2370 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 740 2340 0 1 {name=l190 lab=vss}
T {clears timer until running} 660 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2340 0 0 {name=M40 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1060 2340 0 0 {name=l192 lab=timer}
C {lab_pin.sym} 1100 2370 0 1 {name=l193 lab=hold}
C {lab_pin.sym} 1100 2340 0 1 {name=l194 lab=vdd}
T {trips near mid-rail} 1020 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2340 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 1 {name=l195 lab=hold}
C {lab_pin.sym} 1420 2340 0 0 {name=l196 lab=timer}
C {lab_pin.sym} 1460 2370 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1460 2340 0 1 {name=l198 lab=vss}
T {trips near mid-rail} 1380 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2340 0 0 {name=M42 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1780 2340 0 0 {name=l200 lab=hold}
C {lab_pin.sym} 1820 2370 0 1 {name=l201 lab=timer}
C {lab_pin.sym} 1820 2340 0 1 {name=l202 lab=vdd}
T {weak snap, latches release} 1740 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M43 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l204 lab=hold}
C {lab_pin.sym} 20 2630 0 1 {name=l205 lab=rstb}
C {lab_pin.sym} 20 2600 0 1 {name=l206 lab=vdd}
T {drives 150 fF in ns} -60 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2600 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l207 lab=rstb}
C {lab_pin.sym} 340 2600 0 0 {name=l208 lab=hold}
C {lab_pin.sym} 380 2630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 380 2600 0 1 {name=l210 lab=vss}
T {drives 150 fF in ns} 300 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2600 0 0 {name=M45 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 700 2600 0 0 {name=l212 lab=rstb}
C {lab_pin.sym} 740 2630 0 1 {name=l213 lab=rst}
C {lab_pin.sym} 740 2600 0 1 {name=l214 lab=vdd}
T {drives 150 fF in ns} 660 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2600 0 0 {name=M46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l215 lab=rst}
C {lab_pin.sym} 1060 2600 0 0 {name=l216 lab=rstb}
C {lab_pin.sym} 1100 2630 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1100 2600 0 1 {name=l218 lab=vss}
T {drives 150 fF in ns} 1020 2520 0 0 0.2 0.2 {}
