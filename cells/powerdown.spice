* lemxtalclock power-down switches, enable precharge and ready arming

.subckt powerdown en xin xout vb vbp vdd_sw clk_raw ready arm vdd vss

* enable buffers
* L 0.25 trims the leakage of the always-on gates at ff_hot
xp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched supply
* 60 um drops about 10 mV at the 60 uA of squarer, comparator and servo reference
xp3 vdd_sw enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=10.44 pd=68 ps=81.6

* off-state clamps
xp4 vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xin swings below vss at ff_hot, where any nfet on it conducts with its gate at vss, so this
* clamp is minimal
xm3 xin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 xout enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 clk_raw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 ready enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge delay
* 1 MOhm and 3 pF cross vdd/2 about 1.75 us after en, long enough for the weak switches below
* at ss_cold, where the regulator takes about 1 us to start. The reset transistor empties the capacitor
* at once when en falls, so that a short low pulse on en still gives a whole precharge.
xr1 enbuf delay vss sky130_fd_pr__res_high_po w=0.35 l=1076
xc1 delay vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xm8 delay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The slow RC edge leaves these inverters near their trip point for a while, so they are wide
* enough that the wiring on delayb and armb moves the delays by little at ss_cold.
xp5 delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 delayb delay vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge pulse, enbuf and not delay
* The drivers whose outputs sit low with en low use L 0.5, because at 0.15 they leaked 57 to 97 nA each at ff_hot.
xp6 preb enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 preb delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 preb enbuf stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 stack delayb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 pre preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge switches
* xin to xout makes the sustaining transistor a diode, and vb to xin shorts Rb, so the gate
* lands on its bias at once instead of through the slow Rb*C3 pole.
* Small and long on purpose: with xin 0.38 V below vss at ff_hot, the first cut's 4/0.15 switch
* fed 0.28 uA into xin, more than the servo's tail, and the xout mean fell by 145 mV.
xm13 xin pre xout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 vb pre xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pfets carry the precharge while the start-up kick lifts xout toward vdd at ss_cold, where
* the small nfets alone took 5.7 us to settle. Off, their gates sit at vdd, above any pin voltage.
xp13 xin preb xout vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xp14 vb preb xin vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ready arming delay
* A second 1 us stage after the precharge delay: ready stays low until the bias and the
* detector have settled, so the precharge step on xin cannot qualify the clock.
xp9 delayed delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 delayed delayb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 delayed armdelay vss sky130_fd_pr__res_high_po w=0.35 l=538
xc2 armdelay vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xm16 armdelay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp10 armb armdelay vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm17 armb armdelay vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp11 arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
