v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=outn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=cmc}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vcmo}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=p1}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=p1b}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=p2b}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cmc}
T {sense, about 100 fF} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=topp}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=botp}
T {refresh, same as sense} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l5 lab=topp}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 740 30 0 1 {name=l7 lab=vcmo}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vss}
T {refresh switches} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=vcmo}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=p1b}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=topp}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=botp}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=p1b}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=botp}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=topp}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 340 260 0 0 {name=l26 lab=p2b}
C {lab_pin.sym} 380 290 0 1 {name=l27 lab=topp}
C {lab_pin.sym} 380 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=botp}
C {lab_pin.sym} 700 260 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=cmc}
C {lab_pin.sym} 740 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l33 lab=cmc}
C {lab_pin.sym} 1060 260 0 0 {name=l34 lab=p2b}
C {lab_pin.sym} 1100 290 0 1 {name=l35 lab=botp}
C {lab_pin.sym} 1100 260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 260 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 230 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1440 290 0 1 {name=l38 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 1 {name=l39 lab=topn}
C {lab_pin.sym} 1800 290 0 1 {name=l40 lab=botn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=topn}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=vcmo}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l45 lab=vcmo}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=p1b}
C {lab_pin.sym} 380 550 0 1 {name=l47 lab=topn}
C {lab_pin.sym} 380 520 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l49 lab=botn}
C {lab_pin.sym} 700 520 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 740 550 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 740 520 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1060 520 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 1100 550 0 1 {name=l55 lab=botn}
C {lab_pin.sym} 1100 520 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l57 lab=topn}
C {lab_pin.sym} 1420 520 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 1460 550 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1460 520 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1780 520 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 1820 550 0 1 {name=l63 lab=topn}
C {lab_pin.sym} 1820 520 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=botn}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 20 810 0 1 {name=l67 lab=cmc}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l69 lab=cmc}
C {lab_pin.sym} 340 780 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 380 810 0 1 {name=l71 lab=botn}
C {lab_pin.sym} 380 780 0 1 {name=l72 lab=vdd}
