* squarer draft
.subckt squarer xin clk_raw vdd_sw vss
xcc xin in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrf out1 in vss sky130_fd_pr__res_high_po w=0.35 l=1000
xn1 out1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 out1 in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out2 out1 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 clk_raw out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 clk_raw out2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
