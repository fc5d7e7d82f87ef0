v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {with M2 under 2 kOhm at mid-rail, ss_hot} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {wider for the weaker hole mobility} 380 45 0 0 0.2 0.2 {}
