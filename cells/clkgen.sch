v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=v}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=vb}
C {opin.sym} -400 -140 0 0 {name=p4 lab=p1}
C {opin.sym} -400 -120 0 0 {name=p5 lab=p1b}
C {opin.sym} -400 -100 0 0 {name=p6 lab=p1d}
C {opin.sym} -400 -80 0 0 {name=p7 lab=p1db}
C {opin.sym} -400 -60 0 0 {name=p8 lab=p2}
C {opin.sym} -400 -40 0 0 {name=p9 lab=p2b}
C {opin.sym} -400 -20 0 0 {name=p10 lab=p2d}
C {opin.sym} -400 0 0 0 {name=p11 lab=p2db}
C {opin.sym} -400 20 0 0 {name=p12 lab=dp}
C {opin.sym} -400 40 0 0 {name=p13 lab=dpb}
C {opin.sym} -400 60 0 0 {name=p14 lab=dn}
C {opin.sym} -400 80 0 0 {name=p15 lab=dnb}
C {iopin.sym} -400 100 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mckbp l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clkb and clkt switch together} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=Mckbn l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=Mckpn l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=clk}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=clkt}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {pass gate, one inverter delay} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=Mckpp l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clkt}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mdly1p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=delay1}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=p2db}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {fast reset limits the kick} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mdly1n l=6.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=delay1}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=p2db}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {long L sets the gap, 2.25 ns at ff_cold} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=Mdly1bp l=4.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2540 30 0 1 {name=l26 lab=delay1b}
C {lab_pin.sym} 2500 0 0 0 {name=l27 lab=p2d}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vdd}
T {matched to Mdly1n} 2480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=Mdly1bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=delay1b}
C {lab_pin.sym} 2960 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l31 lab=p2d}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vss}
T {fast reset limits the kick} 2900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mdly2p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=delay2}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=p1db}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {fast reset limits the kick} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=Mdly2n l=6.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l37 lab=delay2}
C {lab_pin.sym} 440 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l39 lab=p1db}
C {lab_pin.sym} 440 300 0 1 {name=l40 lab=vss}
T {long L sets the gap, 2.25 ns at ff_cold} 380 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=Mdly2bp l=4.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l42 lab=delay2b}
C {lab_pin.sym} 820 300 0 0 {name=l43 lab=p1d}
C {lab_pin.sym} 860 300 0 1 {name=l44 lab=vdd}
T {matched to Mdly2n} 800 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=Mdly2bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l45 lab=delay2b}
C {lab_pin.sym} 1280 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1240 300 0 0 {name=l47 lab=p1d}
C {lab_pin.sym} 1280 300 0 1 {name=l48 lab=vss}
T {fast reset limits the kick} 1220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=Mp1pa l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l50 lab=p1_x}
C {lab_pin.sym} 1660 300 0 0 {name=l51 lab=delay1}
C {lab_pin.sym} 1700 300 0 1 {name=l52 lab=vdd}
T {delay input on the quiet side} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=Mp1pb l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l53 lab=p1_x}
C {lab_pin.sym} 2120 330 0 1 {name=l54 lab=p1}
C {lab_pin.sym} 2080 300 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 2120 300 0 1 {name=l56 lab=vdd}
T {series pull-up, 32u for the line} 2060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 300 0 0 {name=Mp1na l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 1 {name=l57 lab=p1}
C {lab_pin.sym} 2540 330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2500 300 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 2540 300 0 1 {name=l60 lab=vss}
T {turn-off edge 0.5 ns} 2480 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 300 0 0 {name=Mp1nh l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 1 {name=l61 lab=p1}
C {lab_pin.sym} 2960 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2920 300 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 2960 300 0 1 {name=l64 lab=vss}
T {holds p1 low} 2900 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mp1bpa l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=p1b}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=clkt}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {turn-off edge 0.6 ns} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=Mp1bph l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 440 630 0 1 {name=l70 lab=p1b}
C {lab_pin.sym} 400 600 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 440 600 0 1 {name=l72 lab=vdd}
T {holds p1b high} 380 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=Mp1bna l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l73 lab=p1b_x}
C {lab_pin.sym} 860 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l75 lab=delay1b}
C {lab_pin.sym} 860 600 0 1 {name=l76 lab=vss}
T {delay input on the quiet side} 800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=Mp1bnb l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l77 lab=p1b}
C {lab_pin.sym} 1280 630 0 1 {name=l78 lab=p1b_x}
C {lab_pin.sym} 1240 600 0 0 {name=l79 lab=clkt}
C {lab_pin.sym} 1280 600 0 1 {name=l80 lab=vss}
T {series pull-down} 1220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=Mp2pa l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1700 630 0 1 {name=l82 lab=p2_x}
C {lab_pin.sym} 1660 600 0 0 {name=l83 lab=delay2}
C {lab_pin.sym} 1700 600 0 1 {name=l84 lab=vdd}
T {delay input on the quiet side} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=Mp2pb l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l85 lab=p2_x}
C {lab_pin.sym} 2120 630 0 1 {name=l86 lab=p2}
C {lab_pin.sym} 2080 600 0 0 {name=l87 lab=clkt}
C {lab_pin.sym} 2120 600 0 1 {name=l88 lab=vdd}
T {series pull-up, 32u for the line} 2060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 600 0 0 {name=Mp2na l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l89 lab=p2}
C {lab_pin.sym} 2540 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2500 600 0 0 {name=l91 lab=clkt}
C {lab_pin.sym} 2540 600 0 1 {name=l92 lab=vss}
T {turn-off edge 0.5 ns} 2480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 600 0 0 {name=Mp2nh l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=l93 lab=p2}
C {lab_pin.sym} 2960 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2920 600 0 0 {name=l95 lab=p2b}
C {lab_pin.sym} 2960 600 0 1 {name=l96 lab=vss}
T {holds p2 low} 2900 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Mp2bpa l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=p2b}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {turn-off edge 0.6 ns} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=Mp2bph l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 440 930 0 1 {name=l102 lab=p2b}
C {lab_pin.sym} 400 900 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 440 900 0 1 {name=l104 lab=vdd}
T {holds p2b high} 380 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=Mp2bna l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l105 lab=p2b_x}
C {lab_pin.sym} 860 930 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l107 lab=delay2b}
C {lab_pin.sym} 860 900 0 1 {name=l108 lab=vss}
T {delay input on the quiet side} 800 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=Mp2bnb l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l109 lab=p2b}
C {lab_pin.sym} 1280 930 0 1 {name=l110 lab=p2b_x}
C {lab_pin.sym} 1240 900 0 0 {name=l111 lab=clkb}
C {lab_pin.sym} 1280 900 0 1 {name=l112 lab=vss}
T {series pull-down} 1220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 900 0 0 {name=Mp1dp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1700 930 0 1 {name=l114 lab=p1d}
C {lab_pin.sym} 1660 900 0 0 {name=l115 lab=p1b}
C {lab_pin.sym} 1700 900 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=Mp1dn l=0.45u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l117 lab=p1d}
C {lab_pin.sym} 2120 930 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l119 lab=p1b}
C {lab_pin.sym} 2120 900 0 1 {name=l120 lab=vss}
T {weak pull-down sets the p1d lag} 2060 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 900 0 0 {name=Mp1dbp l=0.4u w=4.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2540 930 0 1 {name=l122 lab=p1db}
C {lab_pin.sym} 2500 900 0 0 {name=l123 lab=p1}
C {lab_pin.sym} 2540 900 0 1 {name=l124 lab=vdd}
T {weak pull-up, matched to Mp1dn} 2480 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 900 0 0 {name=Mp1dbn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 870 0 1 {name=l125 lab=p1db}
C {lab_pin.sym} 2960 930 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2920 900 0 0 {name=l127 lab=p1}
C {lab_pin.sym} 2960 900 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mp2dp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l130 lab=p2d}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=p2b}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=Mp2dn l=0.45u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l133 lab=p2d}
C {lab_pin.sym} 440 1230 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 400 1200 0 0 {name=l135 lab=p2b}
C {lab_pin.sym} 440 1200 0 1 {name=l136 lab=vss}
T {weak pull-down sets the p2d lag} 380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=Mp2dbp l=0.4u w=4.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 860 1230 0 1 {name=l138 lab=p2db}
C {lab_pin.sym} 820 1200 0 0 {name=l139 lab=p2}
C {lab_pin.sym} 860 1200 0 1 {name=l140 lab=vdd}
T {weak pull-up, matched to Mp2dn} 800 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=Mp2dbn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l141 lab=p2db}
C {lab_pin.sym} 1280 1230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1240 1200 0 0 {name=l143 lab=p2}
C {lab_pin.sym} 1280 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=Mdacp l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1700 1230 0 1 {name=l146 lab=dac_up}
C {lab_pin.sym} 1660 1200 0 0 {name=l147 lab=p2b}
C {lab_pin.sym} 1700 1200 0 1 {name=l148 lab=vdd}
T {shared, dp or dn is on} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=Mdpp l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l149 lab=dac_up}
C {lab_pin.sym} 2120 1230 0 1 {name=l150 lab=dp}
C {lab_pin.sym} 2080 1200 0 0 {name=l151 lab=vb}
C {lab_pin.sym} 2120 1200 0 1 {name=l152 lab=vdd}
T {series pull-up} 2060 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1200 0 0 {name=Mdnp l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=l153 lab=dac_up}
C {lab_pin.sym} 2540 1230 0 1 {name=l154 lab=dn}
C {lab_pin.sym} 2500 1200 0 0 {name=l155 lab=v}
C {lab_pin.sym} 2540 1200 0 1 {name=l156 lab=vdd}
T {series pull-up} 2480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1200 0 0 {name=Mdpna l=0.45u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 1 {name=l157 lab=dp}
C {lab_pin.sym} 2960 1230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2920 1200 0 0 {name=l159 lab=p2b}
C {lab_pin.sym} 2960 1200 0 1 {name=l160 lab=vss}
T {as Mp2dn} 2900 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=Mdpnb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=dp}
C {lab_pin.sym} 20 1530 0 1 {name=l162 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l163 lab=vb}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=vss}
T {holds dp low} -40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=Mdnna l=0.45u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 440 1530 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 400 1500 0 0 {name=l167 lab=p2b}
C {lab_pin.sym} 440 1500 0 1 {name=l168 lab=vss}
T {as Mp2dn} 380 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1500 0 0 {name=Mdnnb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l169 lab=dn}
C {lab_pin.sym} 860 1530 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l171 lab=v}
C {lab_pin.sym} 860 1500 0 1 {name=l172 lab=vss}
T {holds dn low} 800 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1500 0 0 {name=Mdacn l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l173 lab=dac_down}
C {lab_pin.sym} 1280 1530 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1240 1500 0 0 {name=l175 lab=p2}
C {lab_pin.sym} 1280 1500 0 1 {name=l176 lab=vss}
T {shared, dpb or dnb is on} 1220 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1500 0 0 {name=Mdpbn l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l177 lab=dpb}
C {lab_pin.sym} 1700 1530 0 1 {name=l178 lab=dac_down}
C {lab_pin.sym} 1660 1500 0 0 {name=l179 lab=v}
C {lab_pin.sym} 1700 1500 0 1 {name=l180 lab=vss}
T {series pull-down} 1640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=Mdnbn l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l181 lab=dnb}
C {lab_pin.sym} 2120 1530 0 1 {name=l182 lab=dac_down}
C {lab_pin.sym} 2080 1500 0 0 {name=l183 lab=vb}
C {lab_pin.sym} 2120 1500 0 1 {name=l184 lab=vss}
T {series pull-down} 2060 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1500 0 0 {name=Mdpbpa l=0.4u w=4.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2540 1530 0 1 {name=l186 lab=dpb}
C {lab_pin.sym} 2500 1500 0 0 {name=l187 lab=p2}
C {lab_pin.sym} 2540 1500 0 1 {name=l188 lab=vdd}
T {as Mp2dbp} 2480 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1500 0 0 {name=Mdpbpb l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1470 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2960 1530 0 1 {name=l190 lab=dpb}
C {lab_pin.sym} 2920 1500 0 0 {name=l191 lab=v}
C {lab_pin.sym} 2960 1500 0 1 {name=l192 lab=vdd}
T {holds dpb high} 2900 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mdnbpa l=0.4u w=4.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l194 lab=dnb}
C {lab_pin.sym} -20 1800 0 0 {name=l195 lab=p2}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=vdd}
T {as Mp2dbp} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=Mdnbpb l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 440 1830 0 1 {name=l198 lab=dnb}
C {lab_pin.sym} 400 1800 0 0 {name=l199 lab=vb}
C {lab_pin.sym} 440 1800 0 1 {name=l200 lab=vdd}
T {holds dnb high} 380 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1800 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l201 lab=p1}
C {lab_pin.sym} 840 1830 0 1 {name=l202 lab=vss}
T {wire to the switches} 800 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1800 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l203 lab=p1b}
C {lab_pin.sym} 1260 1830 0 1 {name=l204 lab=vss}
T {wire to the switches} 1220 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 1 {name=l205 lab=p1d}
C {lab_pin.sym} 1680 1830 0 1 {name=l206 lab=vss}
T {wire to the switches} 1640 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l207 lab=p1db}
C {lab_pin.sym} 2100 1830 0 1 {name=l208 lab=vss}
T {wire to the switches} 2060 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1800 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l209 lab=p2}
C {lab_pin.sym} 2520 1830 0 1 {name=l210 lab=vss}
T {wire to the switches} 2480 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 1800 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2940 1770 0 1 {name=l211 lab=p2b}
C {lab_pin.sym} 2940 1830 0 1 {name=l212 lab=vss}
T {wire to the switches} 2900 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l213 lab=p2d}
C {lab_pin.sym} 0 2130 0 1 {name=l214 lab=vss}
T {wire to the switches} -40 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2100 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l215 lab=p2db}
C {lab_pin.sym} 420 2130 0 1 {name=l216 lab=vss}
T {wire to the switches} 380 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2100 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 2070 0 1 {name=l217 lab=dp}
C {lab_pin.sym} 840 2130 0 1 {name=l218 lab=vss}
T {wire to the switches} 800 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2100 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 1 {name=l219 lab=dpb}
C {lab_pin.sym} 1260 2130 0 1 {name=l220 lab=vss}
T {wire to the switches} 1220 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2100 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 1 {name=l221 lab=dn}
C {lab_pin.sym} 1680 2130 0 1 {name=l222 lab=vss}
T {wire to the switches} 1640 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l223 lab=dnb}
C {lab_pin.sym} 2100 2130 0 1 {name=l224 lab=vss}
T {wire to the switches} 2060 2145 0 0 0.2 0.2 {}
