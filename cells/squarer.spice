* AC-coupled, resistively self-biased inverter squarer
.subckt squarer xin clk_raw vdd_sw vss

* coupling and self-bias
* 200 fF: about 40 fF of load on xin, and the high-pass with Rf stays near 1 MHz at the low corners
* bottom plate (c1) on xin, so that its substrate parasitic lands on the pin and not on the gate node
xcouple in xin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1 MOhm: the bias settles within 1 us of power-up, and the loss on xin is about 270 kOhm at 300 mV
xfeedback out1 in vss sky130_fd_pr__res_high_po w=0.35 l=1000

* Every inverter is the same unit, two stacked 1/0.15 nfets against one 1/0.15 pfet. Only the
* 0.15 um pfet has a threshold low enough to meet the narrow stacked nfets near vdd/2, and the trip
* point then stays within 45 mV of vdd/2 from ss_cold to ff_hot. One unit everywhere keeps the
* trip points of the three stages together at every corner.

* first stage, four units: trip mismatch about 4 mV rms
xn1a_upper out1 in stack1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn1a_lower stack1a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp1a out1 in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b_upper out1 in stack1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn1b_lower stack1b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp1b out1 in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1c_upper out1 in stack1c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn1c_lower stack1c in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp1c out1 in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1d_upper out1 in stack1d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn1d_lower stack1d in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp1d out1 in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, one unit: its offset is divided by the first stage's gain
xn2_upper out2 out1 stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn2_lower stack2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp2 out2 out1 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, two units: drives the qualifier's clock pins and the wire
xn3a_upper clk_raw out2 stack3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn3a_lower stack3a out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp3a clk_raw out2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b_upper clk_raw out2 stack3b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
xn3b_lower stack3b out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
xp3b clk_raw out2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_in in vss 3f
cw_out1 out1 vss 3f
cw_out2 out2 vss 1f
.ends
