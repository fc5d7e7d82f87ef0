v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=v}
C {opin.sym} -400 -160 0 0 {name=p3 lab=p1}
C {opin.sym} -400 -140 0 0 {name=p4 lab=p1b}
C {opin.sym} -400 -120 0 0 {name=p5 lab=p1d}
C {opin.sym} -400 -100 0 0 {name=p6 lab=p1db}
C {opin.sym} -400 -80 0 0 {name=p7 lab=p2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=p2b}
C {opin.sym} -400 -40 0 0 {name=p9 lab=p2d}
C {opin.sym} -400 -20 0 0 {name=p10 lab=p2db}
C {opin.sym} -400 0 0 0 {name=p11 lab=dp}
C {opin.sym} -400 20 0 0 {name=p12 lab=dpb}
C {opin.sym} -400 40 0 0 {name=p13 lab=dn}
C {opin.sym} -400 60 0 0 {name=p14 lab=dnb}
C {iopin.sym} -400 80 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mck1p l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clock input buffer} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=Mck1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=Mck2p l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=clkt}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {clock input buffer} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=Mck2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clkt}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mnor1pa l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=gate1_x}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {non-overlap gate} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Mnor1pb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=gate1_x}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=gate1}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=p2d}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=Mnor1na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=gate1}
C {lab_pin.sym} 2540 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=Mnor1nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=gate1}
C {lab_pin.sym} 2960 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l31 lab=p2d}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mdly1ap l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=delay1a}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=gate1}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {long L sets the gap, 2 ns at ff_cold} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=Mdly1an l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l37 lab=delay1a}
C {lab_pin.sym} 440 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l39 lab=gate1}
C {lab_pin.sym} 440 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=Mdly1bp l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l42 lab=delay1b}
C {lab_pin.sym} 820 300 0 0 {name=l43 lab=delay1a}
C {lab_pin.sym} 860 300 0 1 {name=l44 lab=vdd}
T {gap delay} 800 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=Mdly1bn l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l45 lab=delay1b}
C {lab_pin.sym} 1280 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1240 300 0 0 {name=l47 lab=delay1a}
C {lab_pin.sym} 1280 300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=Mdly1cp l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l50 lab=delay1c}
C {lab_pin.sym} 1660 300 0 0 {name=l51 lab=delay1b}
C {lab_pin.sym} 1700 300 0 1 {name=l52 lab=vdd}
T {gap delay} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=Mdly1cn l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l53 lab=delay1c}
C {lab_pin.sym} 2120 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l55 lab=delay1b}
C {lab_pin.sym} 2120 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 300 0 0 {name=Mtap1ap l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2540 330 0 1 {name=l58 lab=tap1a}
C {lab_pin.sym} 2500 300 0 0 {name=l59 lab=delay1c}
C {lab_pin.sym} 2540 300 0 1 {name=l60 lab=vdd}
T {tap chain} 2480 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 300 0 0 {name=Mtap1an l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 1 {name=l61 lab=tap1a}
C {lab_pin.sym} 2960 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2920 300 0 0 {name=l63 lab=delay1c}
C {lab_pin.sym} 2960 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mtap1bp l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=tap1b}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=tap1a}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {tap chain} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=Mtap1bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l69 lab=tap1b}
C {lab_pin.sym} 440 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l71 lab=tap1a}
C {lab_pin.sym} 440 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=Mtap1cp l=1.2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 630 0 1 {name=l74 lab=tap1c}
C {lab_pin.sym} 820 600 0 0 {name=l75 lab=tap1b}
C {lab_pin.sym} 860 600 0 1 {name=l76 lab=vdd}
T {long L sets the delayed-phase lag} 800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=Mtap1cn l=1.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l77 lab=tap1c}
C {lab_pin.sym} 1280 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1240 600 0 0 {name=l79 lab=tap1b}
C {lab_pin.sym} 1280 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=Mtap1dp l=1.2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1700 630 0 1 {name=l82 lab=tap1d}
C {lab_pin.sym} 1660 600 0 0 {name=l83 lab=tap1c}
C {lab_pin.sym} 1700 600 0 1 {name=l84 lab=vdd}
T {delayed-phase lag} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=Mtap1dn l=1.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l85 lab=tap1d}
C {lab_pin.sym} 2120 630 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l87 lab=tap1c}
C {lab_pin.sym} 2120 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 600 0 0 {name=Mout1bp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2540 630 0 1 {name=l90 lab=p1b}
C {lab_pin.sym} 2500 600 0 0 {name=l91 lab=tap1a}
C {lab_pin.sym} 2540 600 0 1 {name=l92 lab=vdd}
T {0.4 pF in about 1 ns} 2480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 600 0 0 {name=Mout1bn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=l93 lab=p1b}
C {lab_pin.sym} 2960 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2920 600 0 0 {name=l95 lab=tap1a}
C {lab_pin.sym} 2960 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Mout1p l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=p1}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=tap1b}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {0.4 pF in about 1 ns} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=Mout1n l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l101 lab=p1}
C {lab_pin.sym} 440 930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l103 lab=tap1b}
C {lab_pin.sym} 440 900 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=Mout1dbp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 860 930 0 1 {name=l106 lab=p1db}
C {lab_pin.sym} 820 900 0 0 {name=l107 lab=tap1c}
C {lab_pin.sym} 860 900 0 1 {name=l108 lab=vdd}
T {0.4 pF in about 1 ns} 800 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=Mout1dbn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l109 lab=p1db}
C {lab_pin.sym} 1280 930 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1240 900 0 0 {name=l111 lab=tap1c}
C {lab_pin.sym} 1280 900 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 900 0 0 {name=Mout1dp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1700 930 0 1 {name=l114 lab=p1d}
C {lab_pin.sym} 1660 900 0 0 {name=l115 lab=tap1d}
C {lab_pin.sym} 1700 900 0 1 {name=l116 lab=vdd}
T {0.4 pF in about 1 ns} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=Mout1dn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l117 lab=p1d}
C {lab_pin.sym} 2120 930 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l119 lab=tap1d}
C {lab_pin.sym} 2120 900 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 900 0 0 {name=Mnor2pa l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2540 930 0 1 {name=l122 lab=gate2_x}
C {lab_pin.sym} 2500 900 0 0 {name=l123 lab=clkt}
C {lab_pin.sym} 2540 900 0 1 {name=l124 lab=vdd}
T {non-overlap gate} 2480 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 900 0 0 {name=Mnor2pb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 870 0 1 {name=l125 lab=gate2_x}
C {lab_pin.sym} 2960 930 0 1 {name=l126 lab=gate2}
C {lab_pin.sym} 2920 900 0 0 {name=l127 lab=p1d}
C {lab_pin.sym} 2960 900 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mnor2na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=gate2}
C {lab_pin.sym} 20 1230 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=clkt}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=Mnor2nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l133 lab=gate2}
C {lab_pin.sym} 440 1230 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 400 1200 0 0 {name=l135 lab=p1d}
C {lab_pin.sym} 440 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=Mdly2ap l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 860 1230 0 1 {name=l138 lab=delay2a}
C {lab_pin.sym} 820 1200 0 0 {name=l139 lab=gate2}
C {lab_pin.sym} 860 1200 0 1 {name=l140 lab=vdd}
T {long L sets the gap, 2 ns at ff_cold} 800 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=Mdly2an l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l141 lab=delay2a}
C {lab_pin.sym} 1280 1230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1240 1200 0 0 {name=l143 lab=gate2}
C {lab_pin.sym} 1280 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=Mdly2bp l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1700 1230 0 1 {name=l146 lab=delay2b}
C {lab_pin.sym} 1660 1200 0 0 {name=l147 lab=delay2a}
C {lab_pin.sym} 1700 1200 0 1 {name=l148 lab=vdd}
T {gap delay} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=Mdly2bn l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l149 lab=delay2b}
C {lab_pin.sym} 2120 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l151 lab=delay2a}
C {lab_pin.sym} 2120 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1200 0 0 {name=Mdly2cp l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2540 1230 0 1 {name=l154 lab=delay2c}
C {lab_pin.sym} 2500 1200 0 0 {name=l155 lab=delay2b}
C {lab_pin.sym} 2540 1200 0 1 {name=l156 lab=vdd}
T {gap delay} 2480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1200 0 0 {name=Mdly2cn l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 1 {name=l157 lab=delay2c}
C {lab_pin.sym} 2960 1230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2920 1200 0 0 {name=l159 lab=delay2b}
C {lab_pin.sym} 2960 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mtap2ap l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l162 lab=tap2a}
C {lab_pin.sym} -20 1500 0 0 {name=l163 lab=delay2c}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=vdd}
T {tap chain} -40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=Mtap2an l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l165 lab=tap2a}
C {lab_pin.sym} 440 1530 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 400 1500 0 0 {name=l167 lab=delay2c}
C {lab_pin.sym} 440 1500 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1500 0 0 {name=Mtap2bp l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 860 1530 0 1 {name=l170 lab=tap2b}
C {lab_pin.sym} 820 1500 0 0 {name=l171 lab=tap2a}
C {lab_pin.sym} 860 1500 0 1 {name=l172 lab=vdd}
T {tap chain} 800 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1500 0 0 {name=Mtap2bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l173 lab=tap2b}
C {lab_pin.sym} 1280 1530 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1240 1500 0 0 {name=l175 lab=tap2a}
C {lab_pin.sym} 1280 1500 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1500 0 0 {name=Mtap2cp l=1.2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1700 1530 0 1 {name=l178 lab=tap2c}
C {lab_pin.sym} 1660 1500 0 0 {name=l179 lab=tap2b}
C {lab_pin.sym} 1700 1500 0 1 {name=l180 lab=vdd}
T {long L sets the delayed-phase lag} 1640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=Mtap2cn l=1.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l181 lab=tap2c}
C {lab_pin.sym} 2120 1530 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2080 1500 0 0 {name=l183 lab=tap2b}
C {lab_pin.sym} 2120 1500 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1500 0 0 {name=Mtap2dp l=1.2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2540 1530 0 1 {name=l186 lab=tap2d}
C {lab_pin.sym} 2500 1500 0 0 {name=l187 lab=tap2c}
C {lab_pin.sym} 2540 1500 0 1 {name=l188 lab=vdd}
T {delayed-phase lag} 2480 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1500 0 0 {name=Mtap2dn l=1.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1470 0 1 {name=l189 lab=tap2d}
C {lab_pin.sym} 2960 1530 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2920 1500 0 0 {name=l191 lab=tap2c}
C {lab_pin.sym} 2960 1500 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mout2bp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l194 lab=p2b}
C {lab_pin.sym} -20 1800 0 0 {name=l195 lab=tap2a}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=vdd}
T {0.4 pF in about 1 ns} -40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=Mout2bn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l197 lab=p2b}
C {lab_pin.sym} 440 1830 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 400 1800 0 0 {name=l199 lab=tap2a}
C {lab_pin.sym} 440 1800 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=Mout2p l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 860 1830 0 1 {name=l202 lab=p2}
C {lab_pin.sym} 820 1800 0 0 {name=l203 lab=tap2b}
C {lab_pin.sym} 860 1800 0 1 {name=l204 lab=vdd}
T {0.4 pF in about 1 ns} 800 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=Mout2n l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l205 lab=p2}
C {lab_pin.sym} 1280 1830 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1240 1800 0 0 {name=l207 lab=tap2b}
C {lab_pin.sym} 1280 1800 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=Mout2dbp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1700 1830 0 1 {name=l210 lab=p2db}
C {lab_pin.sym} 1660 1800 0 0 {name=l211 lab=tap2c}
C {lab_pin.sym} 1700 1800 0 1 {name=l212 lab=vdd}
T {0.4 pF in about 1 ns} 1640 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=Mout2dbn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l213 lab=p2db}
C {lab_pin.sym} 2120 1830 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2080 1800 0 0 {name=l215 lab=tap2c}
C {lab_pin.sym} 2120 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1800 0 0 {name=Mout2dp l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2540 1830 0 1 {name=l218 lab=p2d}
C {lab_pin.sym} 2500 1800 0 0 {name=l219 lab=tap2d}
C {lab_pin.sym} 2540 1800 0 1 {name=l220 lab=vdd}
T {0.4 pF in about 1 ns} 2480 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1800 0 0 {name=Mout2dn l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1770 0 1 {name=l221 lab=p2d}
C {lab_pin.sym} 2960 1830 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2920 1800 0 0 {name=l223 lab=tap2d}
C {lab_pin.sym} 2960 1800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=Mv1p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l226 lab=vbar}
C {lab_pin.sym} -20 2100 0 0 {name=l227 lab=v}
C {lab_pin.sym} 20 2100 0 1 {name=l228 lab=vdd}
T {light load on the comparator} -40 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2100 0 0 {name=Mv1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=l229 lab=vbar}
C {lab_pin.sym} 440 2130 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 400 2100 0 0 {name=l231 lab=v}
C {lab_pin.sym} 440 2100 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2100 0 0 {name=Mv2p l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 860 2130 0 1 {name=l234 lab=vtrue}
C {lab_pin.sym} 820 2100 0 0 {name=l235 lab=vbar}
C {lab_pin.sym} 860 2100 0 1 {name=l236 lab=vdd}
T {drives two DAC gates} 800 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2100 0 0 {name=Mv2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=l237 lab=vtrue}
C {lab_pin.sym} 1280 2130 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1240 2100 0 0 {name=l239 lab=vbar}
C {lab_pin.sym} 1280 2100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2100 0 0 {name=Mv3p l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1700 2130 0 1 {name=l242 lab=vcomp}
C {lab_pin.sym} 1660 2100 0 0 {name=l243 lab=vtrue}
C {lab_pin.sym} 1700 2100 0 1 {name=l244 lab=vdd}
T {drives two DAC gates} 1640 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=Mv3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l245 lab=vcomp}
C {lab_pin.sym} 2120 2130 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2080 2100 0 0 {name=l247 lab=vtrue}
C {lab_pin.sym} 2120 2100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2100 0 0 {name=Mdppa l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2070 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2540 2130 0 1 {name=l250 lab=dp_x}
C {lab_pin.sym} 2500 2100 0 0 {name=l251 lab=vcomp}
C {lab_pin.sym} 2540 2100 0 1 {name=l252 lab=vdd}
T {series pull-up, twice the driver width} 2480 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2100 0 0 {name=Mdppb l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2070 0 1 {name=l253 lab=dp_x}
C {lab_pin.sym} 2960 2130 0 1 {name=l254 lab=dp}
C {lab_pin.sym} 2920 2100 0 0 {name=l255 lab=tap2d}
C {lab_pin.sym} 2960 2100 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=Mdpna l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l257 lab=dp}
C {lab_pin.sym} 20 2430 0 1 {name=l258 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l259 lab=vcomp}
C {lab_pin.sym} 20 2400 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=Mdpnb l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l261 lab=dp}
C {lab_pin.sym} 440 2430 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 400 2400 0 0 {name=l263 lab=tap2d}
C {lab_pin.sym} 440 2400 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=Mdnpa l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 860 2430 0 1 {name=l266 lab=dn_x}
C {lab_pin.sym} 820 2400 0 0 {name=l267 lab=vtrue}
C {lab_pin.sym} 860 2400 0 1 {name=l268 lab=vdd}
T {series pull-up, twice the driver width} 800 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=Mdnpb l=0.4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l269 lab=dn_x}
C {lab_pin.sym} 1280 2430 0 1 {name=l270 lab=dn}
C {lab_pin.sym} 1240 2400 0 0 {name=l271 lab=tap2d}
C {lab_pin.sym} 1280 2400 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2400 0 0 {name=Mdnna l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l273 lab=dn}
C {lab_pin.sym} 1700 2430 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1660 2400 0 0 {name=l275 lab=vtrue}
C {lab_pin.sym} 1700 2400 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=Mdnnb l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l277 lab=dn}
C {lab_pin.sym} 2120 2430 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 2080 2400 0 0 {name=l279 lab=tap2d}
C {lab_pin.sym} 2120 2400 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2400 0 0 {name=Mdpbpa l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2370 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2540 2430 0 1 {name=l282 lab=dpb}
C {lab_pin.sym} 2500 2400 0 0 {name=l283 lab=tap2c}
C {lab_pin.sym} 2540 2400 0 1 {name=l284 lab=vdd}
T {series pull-down, twice the driver width} 2480 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2400 0 0 {name=Mdpbpb l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2370 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2960 2430 0 1 {name=l286 lab=dpb}
C {lab_pin.sym} 2920 2400 0 0 {name=l287 lab=vtrue}
C {lab_pin.sym} 2960 2400 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=Mdpbna l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l289 lab=dpb}
C {lab_pin.sym} 20 2730 0 1 {name=l290 lab=dpb_x}
C {lab_pin.sym} -20 2700 0 0 {name=l291 lab=tap2c}
C {lab_pin.sym} 20 2700 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=Mdpbnb l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l293 lab=dpb_x}
C {lab_pin.sym} 440 2730 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 400 2700 0 0 {name=l295 lab=vtrue}
C {lab_pin.sym} 440 2700 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2700 0 0 {name=Mdnbpa l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2670 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 860 2730 0 1 {name=l298 lab=dnb}
C {lab_pin.sym} 820 2700 0 0 {name=l299 lab=tap2c}
C {lab_pin.sym} 860 2700 0 1 {name=l300 lab=vdd}
T {series pull-down, twice the driver width} 800 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2700 0 0 {name=Mdnbpb l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1280 2730 0 1 {name=l302 lab=dnb}
C {lab_pin.sym} 1240 2700 0 0 {name=l303 lab=vcomp}
C {lab_pin.sym} 1280 2700 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2700 0 0 {name=Mdnbna l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 1 {name=l305 lab=dnb}
C {lab_pin.sym} 1700 2730 0 1 {name=l306 lab=dnb_x}
C {lab_pin.sym} 1660 2700 0 0 {name=l307 lab=tap2c}
C {lab_pin.sym} 1700 2700 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2700 0 0 {name=Mdnbnb l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=l309 lab=dnb_x}
C {lab_pin.sym} 2120 2730 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2080 2700 0 0 {name=l311 lab=vcomp}
C {lab_pin.sym} 2120 2700 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 2700 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l313 lab=p1}
C {lab_pin.sym} 2520 2730 0 1 {name=l314 lab=vss}
T {wire to the switches} 2480 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 2700 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2940 2670 0 1 {name=l315 lab=p1b}
C {lab_pin.sym} 2940 2730 0 1 {name=l316 lab=vss}
T {wire to the switches} 2900 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l317 lab=p1d}
C {lab_pin.sym} 0 3030 0 1 {name=l318 lab=vss}
T {wire to the switches} -40 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3000 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l319 lab=p1db}
C {lab_pin.sym} 420 3030 0 1 {name=l320 lab=vss}
T {wire to the switches} 380 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3000 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 2970 0 1 {name=l321 lab=p2}
C {lab_pin.sym} 840 3030 0 1 {name=l322 lab=vss}
T {wire to the switches} 800 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 2970 0 1 {name=l323 lab=p2b}
C {lab_pin.sym} 1260 3030 0 1 {name=l324 lab=vss}
T {wire to the switches} 1220 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 2970 0 1 {name=l325 lab=p2d}
C {lab_pin.sym} 1680 3030 0 1 {name=l326 lab=vss}
T {wire to the switches} 1640 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3000 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=l327 lab=p2db}
C {lab_pin.sym} 2100 3030 0 1 {name=l328 lab=vss}
T {wire to the switches} 2060 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 3000 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 2970 0 1 {name=l329 lab=dp}
C {lab_pin.sym} 2520 3030 0 1 {name=l330 lab=vss}
T {wire to the switches} 2480 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 3000 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2940 2970 0 1 {name=l331 lab=dpb}
C {lab_pin.sym} 2940 3030 0 1 {name=l332 lab=vss}
T {wire to the switches} 2900 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l333 lab=dn}
C {lab_pin.sym} 0 3330 0 1 {name=l334 lab=vss}
T {wire to the switches} -40 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3300 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l335 lab=dnb}
C {lab_pin.sym} 420 3330 0 1 {name=l336 lab=vss}
T {wire to the switches} 380 3345 0 0 0.2 0.2 {}
