v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {both halves sized for 2 kOhm over the swing at ss_cold} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vss}
