v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tailc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail 100 uA, twice a top source} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M14 l=0.5u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=tailc}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {cascode, so tail matches the bias replica} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=foldp}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=tail}
T {100 um2: flicker noise against settling} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=foldn}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M4 l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=topn}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {50 uA, same density as the tail} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=M5 l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=topp}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=M6 l=0.5u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=topn}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=vdd}
T {short for a small drain} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=M7 l=0.5u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=topp}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 1100 290 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M8 l=1u w=32u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=foldp}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {long for output resistance} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=M9 l=1u w=32u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 340 520 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 380 550 0 1 {name=l39 lab=foldn}
C {lab_pin.sym} 380 520 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=M10 l=2u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 700 520 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 740 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l44 lab=vss}
T {fixed half of the sink} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 520 0 0 {name=M11 l=2u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l45 lab=foldn}
C {lab_pin.sym} 1060 520 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1100 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M12 l=2u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=foldp}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {CMFB half, cmc equals vbn at balance} -60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 780 0 0 {name=M13 l=2u w=50u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l53 lab=foldn}
C {lab_pin.sym} 340 780 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 380 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l56 lab=vss}
