* AC-coupled, resistively self-biased inverter squarer
.subckt squarer xin clk_raw vdd_sw vss

* coupling and self-bias
* About 1 pF. At the trip point Rf is divided by the first stage's gain, so the high-pass sits at
* 1.4 to 5.2 MHz over the corners and 0.87 to 0.98 of xin reaches the gate at 16 MHz, where
* 200 fF passed only 0.6 to 0.67.
* bottom plate (c1) on xin, so that its substrate parasitic lands on the pin and not on the gate node
xcouple in xin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 MOhm: the gate bias settles to 1% within 1 us of power-up, and the loss on xin is 200 to 240 kOhm at 300 mV
xfeedback out1 in vss sky130_fd_pr__res_high_po w=0.35 l=1000

* Every inverter is one unit, three stacked 0.42/0.15 nfets against two stacked 0.7/0.15 pfets.
* The stacks bound the self-biased stage's crowbar current and keep every trip within 21 mV of
* vdd/2 over the corners, where one l = 0.3 gate put it 120 mV low.

* first stage, six units: its gm sets the sampled noise, and more units than six exceed 45 uA at ff_hot
xn1a_upper out1 in stack1a_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1a_middle stack1a_upper in stack1a_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1a_lower stack1a_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1a_upper out1 in stack1a_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1a_lower stack1a_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn1b_upper out1 in stack1b_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1b_middle stack1b_upper in stack1b_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1b_lower stack1b_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1b_upper out1 in stack1b_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1b_lower stack1b_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn1c_upper out1 in stack1c_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1c_middle stack1c_upper in stack1c_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1c_lower stack1c_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1c_upper out1 in stack1c_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1c_lower stack1c_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn1d_upper out1 in stack1d_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1d_middle stack1d_upper in stack1d_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1d_lower stack1d_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1d_upper out1 in stack1d_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1d_lower stack1d_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn1e_upper out1 in stack1e_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1e_middle stack1e_upper in stack1e_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1e_lower stack1e_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1e_upper out1 in stack1e_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1e_lower stack1e_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn1f_upper out1 in stack1f_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn1f_middle stack1f_upper in stack1f_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn1f_lower stack1f_lower in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp1f_upper out1 in stack1f_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp1f_lower stack1f_p in vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98

* second stage, one unit: its offset is divided by the first stage's gain
xn2_upper out2 out1 stack2_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn2_middle stack2_upper out1 stack2_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn2_lower stack2_lower out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp2_upper out2 out1 stack2_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp2_lower stack2_p out1 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98

* output stage, two units: drives the qualifier's clock pins and the wire
xn3a_upper clk_raw out2 stack3a_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn3a_middle stack3a_upper out2 stack3a_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn3a_lower stack3a_lower out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp3a_upper clk_raw out2 stack3a_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp3a_lower stack3a_p out2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98
xn3b_upper clk_raw out2 stack3b_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xn3b_middle stack3b_upper out2 stack3b_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
xn3b_lower stack3b_lower out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xp3b_upper clk_raw out2 stack3b_p vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.0735 pd=1.98 ps=0.91
xp3b_lower stack3b_p out2 vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.0735 as=0.203 pd=0.91 ps=1.98

.ends
