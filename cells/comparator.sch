v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -140 0 0 {name=p4 lab=q}
C {opin.sym} -400 -120 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mtail l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, decisions within 2 ns at ss corners} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=Minp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=dinp}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input pair, small for low kickback} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=Minn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=dinn}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {same as Minp} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=Mlatp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=latp}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=dinp}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=latn}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {regeneration, light load} 1220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=Mlatn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=latn}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=dinn}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=latp}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {same as Mlatp} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Mlatpp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=latp}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=latn}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {regeneration, light load} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mlatnp l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=latn}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=latp}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {same as Mlatpp} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=Mrst1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 330 0 1 {name=l30 lab=latp}
C {lab_pin.sym} 400 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 440 300 0 1 {name=l32 lab=vdd}
T {reset, p2 is long} 380 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=Mrst2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=latn}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 860 300 0 1 {name=l36 lab=vdd}
T {reset} 800 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=Mispp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 330 0 1 {name=l38 lab=latpb}
C {lab_pin.sym} 1240 300 0 0 {name=l39 lab=latp}
C {lab_pin.sym} 1280 300 0 1 {name=l40 lab=vdd}
T {same load on latp whatever is stored} 1220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=Mispn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l41 lab=latpb}
C {lab_pin.sym} 1700 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1660 300 0 0 {name=l43 lab=latp}
C {lab_pin.sym} 1700 300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=Misnp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l46 lab=latnb}
C {lab_pin.sym} 2080 300 0 0 {name=l47 lab=latn}
C {lab_pin.sym} 2120 300 0 1 {name=l48 lab=vdd}
T {same as Mispp} 2060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Misnn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=latnb}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=latn}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=Mset l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l53 lab=srqb}
C {lab_pin.sym} 440 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l55 lab=latpb}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=vss}
T {twice the keeper, wins at sf} 380 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=Mreset l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l57 lab=srq}
C {lab_pin.sym} 860 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l59 lab=latnb}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vss}
T {same as Mset} 800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=Mkeepp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 630 0 1 {name=l62 lab=srq}
C {lab_pin.sym} 1240 600 0 0 {name=l63 lab=srqb}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=vdd}
T {keeper} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=Mkeepn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l65 lab=srq}
C {lab_pin.sym} 1700 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1660 600 0 0 {name=l67 lab=srqb}
C {lab_pin.sym} 1700 600 0 1 {name=l68 lab=vss}
T {minimum} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=Mkeepbp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l70 lab=srqb}
C {lab_pin.sym} 2080 600 0 0 {name=l71 lab=srq}
C {lab_pin.sym} 2120 600 0 1 {name=l72 lab=vdd}
T {keeper} 2060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mkeepbn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=srqb}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=srq}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {minimum} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=Mqp l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 440 930 0 1 {name=l78 lab=q}
C {lab_pin.sym} 400 900 0 0 {name=l79 lab=srqb}
C {lab_pin.sym} 440 900 0 1 {name=l80 lab=vdd}
T {drives 110 fF in about 0.5 ns} 380 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=Mqn l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l81 lab=q}
C {lab_pin.sym} 860 930 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l83 lab=srqb}
C {lab_pin.sym} 860 900 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 900 0 0 {name=Mqbp l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1280 930 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 1240 900 0 0 {name=l87 lab=srq}
C {lab_pin.sym} 1280 900 0 1 {name=l88 lab=vdd}
T {same load as q} 1220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=Mqbn l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1700 930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=l91 lab=srq}
C {lab_pin.sym} 1700 900 0 1 {name=l92 lab=vss}
T {dinp and dinn have no reset of their own. They precharge through Mlatp and Mlatn,} -40 1050 0 0 0.2 0.2 {}
T {which leaves a little positive hysteresis (0.3 mV at most) and less kickback.} -40 1075 0 0 0.2 0.2 {}
