* lemxtalclock sustaining amplifier with its bias servo

.subckt amplifier xin xout vb vbp vdd vdd_sw vss

* sustaining pair
* 300 um at L 0.5 gives gm near 6 mS at the 300 uA start current, twice the 3 mS that 200 ohm needs
xm1 xout xin vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=47.85 pd=330 ps=363
* 60 fingers of the regulator's 4/1 diode, so it mirrors 300 uA at start; wide for 0.2 V of saturation margin
xm2 xout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=60 ad=34.8 as=35.38 pd=300 ps=305

* gate bias
* 150 kOhm adds 2 ohm of loss and keeps Rb*Cb near 1 MHz, above the servo's crossover
xrb vb xin vss sky130_fd_pr__res_high_po w=0.35 l=161
* Cb is the servo's second pole with Rb and sinks the 16 MHz ripple that Rb lets through
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* xout sense, halved and low-passed
* Halving brings the sensed mean near 0.4 V, because the PMOS pair below cannot take 0.8 V at 1.62 V.
xrs1 xout sense1 vss sky130_fd_pr__res_high_po w=0.35 l=430
xrs2 sense1 vss vss sky130_fd_pr__res_high_po w=0.35 l=430
xcs1 sense1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrs3 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=215
xcs2 sense2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference, 0.2215 vdd
* Twice this ratio holds the xout mean at 0.718 to 0.877 V from 1.62 to 1.98 V, near the middle of the
* trough and crest margins, and centres the mismatch spread (about 5 mV sigma) in the 0.7 to 0.9 V window.
xrr1 vdd_sw ref vss sky130_fd_pr__res_high_po w=0.35 l=669.5
xrr2 ref vss vss sky130_fd_pr__res_high_po w=0.35 l=190.5

* servo transconductor
* tail at 1/600 of the amplifier current, 0.5 uA at start and about 0.25 uA running: with the halving
* and C3 the loop crosses near 40 kHz
xp3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Any offset of the pair appears twice at xout, because of the halving.
* 8/4: W/L of 2 keeps the 4 uS per side, and 32 um2 of gate has half the offset of a 4/2
xp4 mirror sense2 tail vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5 vb ref tail vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/4 like the pair, to keep the mirror's share of the offset small
xm6 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 vb mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
