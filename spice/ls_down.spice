* Bitstream level shifter into the 1.2 V core domain
.subckt ls_down bs vddd bs_core vss
* thick oxide, since the gate sees the 3.3 V bitstream; the PMOS is wide because its drive is only vddd
* Sizes kept. A scratch transient with the decimator's input flip-flop (sg13g2_dfrbp_1) as load gave
* 0.71 ns or less from bs to bs_core at the four signed corners, the falling edge at ss_cold the slowest.
xm1 bsb bs vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2 bsb bs vddd vddd sg13_hv_pmos w=4u l=0.4u ng=2
* core inverter, so bs_core has the polarity of bs
xm3 bs_core bsb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xm4 bs_core bsb vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
