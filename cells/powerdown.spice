* lemxtalclock power-down switches, clean stop, enable precharge, ready arming and the logic's header

.subckt powerdown en xin xout vb vbp vdd_sw vdd_logic clk_raw ready arm clk_out clk_ok vdd vss

* stop floor
* When en falls, hold stays high for 0.65 to 1.03 us over the corners, so that the qualifier can
* close its gate on a low phase and drop clk_ok (at most 160 ns) before the core stops. A dead
* crystal never drops clk_ok, and the floor then ends the run. en high empties the capacitor at
* once, so a short high pulse re-arms it.
* L 0.25 on every gate that stays powered in sleep, as in the enable buffers
xp30 floor_drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30 floor_drive en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.73 MOhm and 1.57 pF, tripping near vdd/2
xr3 floor_drive floor vss sky130_fd_pr__res_high_po w=0.35 l=800
xc3 floor vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xm31 floor en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long devices, since the slow ramp on floor holds both on for about 100 ns
xp31 hold floor vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32 hold floor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* run, as enb = not (en or (clk_ok and hold))
* Every clamp, header and switch below follows run, so the core stops only once the qualifier
* has closed its gate (clk_ok low) or the floor has run out. enb high clamps clk_ok low, which
* holds run low until en rises again.
* en's nfet sized as a plain inverter's, so that start-up sees the same edge, and the pfets doubled
* for the stack
xm1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm33 enb clk_ok run_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm34 run_down hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 enb en run_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp32 run_up clk_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp33 run_up hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable buffer
xp2 enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched supplies
* 60 um drops about 10 mV at the 60 uA of squarer, comparator and servo reference
xp3 vdd_sw enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=10.44 pd=68 ps=81.6
* empties vdd_sw within about 50 ns of a stop, so that the regulator sees its supply off
xm22 vdd_sw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The qualifier's cells leak about 0.5 uA by the kit's fast Liberty corner (18.5 nA in SPICE at
* ff_hot), so they sit behind their own header. 200/0.35 drops under 0.1 V at a 2 mA clock-edge
* peak at ss_cold, and leaks tens of pA when off at ff_hot.
xp15 vdd_logic enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=225.8 ps=248.4

* off-state clamps
xp4 vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimal, since xin swings below vss at ff_hot
xm3 xin enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 xout enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 clk_raw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 ready enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qualifier outputs, low while its supply is off
xm20 clk_out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 clk_ok enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge delay
* 0.8 MOhm and 3 pF, ending 1.9 us after en at every corner
xr1 enbuf delay vss sky130_fd_pr__res_high_po w=0.35 l=880
xc1 delay vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* empties the capacitor at once, so a short low pulse on en still gives a whole precharge
xm8 delay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Strong pfet and weak nfet put the trip about a pfet threshold below vdd. The delay then grows
* with vdd and temperature, which cancels the RC's spread over the corners (37% at a vdd/2 trip).
xp5 delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm9 delayb delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge pulse, enbuf and not delay
* minimum size, since a few ns of edge is enough on preb
xp6 preb enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size to keep delayb light, which sets the arm delay
xp7 preb delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair, minimum size for the same reasons, and stacked they leak little with en low
xm10 preb enbuf stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 stack delayb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5 on the pfet, whose drain sits low with en low: at 0.15 it leaked 57 to 97 nA at ff_hot
xp8 pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* on with en low, so its size costs no leakage
xm12 pre preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* xin to xout switch
* Closed through the precharge and all through sleep. When en falls on a running crystal, the
* motional current (about 1.5 mA peak) then circulates in this short instead of swinging both pins
* about vss through the clamps. short is high until the precharge delay has run out.
xp16 short delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5, since it holds vdd off all through sleep
xm19 short delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 40 ohm. Its gate sits at vss while running, and at an xin trough of -155 mV at ff_hot
* it passes at most 8 nA into xin.
xm13 xin short xout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
* carries the precharge while the start-up kick lifts xout toward vdd at ss_cold
xp13 xin preb xout vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8

* vb to xin precharge switches
* Rb shorted, so the gate lands on its bias at once instead of through the slow Rb*C3 pole
* small and long, because xin dips below vss while running
xm14 vb pre xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp14 vb preb xin vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ready arming delay
* A second RC stage after the precharge, so that ready and the qualifier's clear wait for the
* bias and the detectors to settle from the precharge step.
xp9 delayed delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 delayed delayb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 delayed armdelay vss sky130_fd_pr__res_high_po w=0.35 l=250
xc2 armdelay vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xm16 armdelay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trip about a pfet threshold below vdd, as in the precharge delay
xp10 armb armdelay vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm17 armb armdelay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp11 arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
