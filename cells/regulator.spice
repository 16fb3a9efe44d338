* lemxtalclock Vittoz amplitude regulator

.subckt regulator xin vbp vdd vdd_sw vss

* output mirror
* 4/1 at 5 uA sits at the amplifier PMOS's current density, so vbp mirrors 60 times into it
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp is held against the Cgd of the 240 um amplifier PMOS, whose drain swings with xout
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* diode and sense transistor
* The diode keeps vgate low-impedance, so the sense transistor's gate loop has a gain below one and cannot ring.
* W/L 100 keeps both in weak inversion at 2.5 uA, so the sense current rises as I0(A/nUT).
xm1 vgate vgate vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm2 vgate vsense vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* capacitive divider from xin
* 0.2 pF over 0.4 pF plus the gate puts about 0.28 of the XIN swing on vsense
xcc xin vsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcd vsense vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrsense vfilter vsense vss sky130_fd_pr__res_high_po w=0.35 l=430

* filter
* The sixteen gates below are the capacitor, about 3 pF, so 50 kOhm gives near 0.15 us and
* 0.2 us with both passives high, within the 0.4 us that start-up allows.
xrf vgate vfilter vss sky130_fd_pr__res_high_po w=0.35 l=54

* ratioed transistor, K = 16 units
* Sixteen separate units, so that mismatch is drawn for each. With two units on the diode side
* the zero-amplitude current is nUT ln 8 / R.
xm3a vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3b vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3c vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3d vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3e vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3f vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3g vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3h vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3i vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3j vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3k vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3l vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3m vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3n vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3o vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm3p vbp vfilter vsource vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
* nUT ln 8 over 14 kOhm is 5 uA at zero amplitude
xrdeg vsource vss vss sky130_fd_pr__res_high_po w=1 l=43

* start-up
* A weak pull-up holds kick high while vfilter is near vss, and the kick pulls vbp down until the
* loop conducts. It must pull hard, because vbp carries 4 pF and the loop's own few uA would take
* tens of us to bring it down. The amplifier therefore sees up to twice its current for the
* first microsecond. xm4 matches the diode's density and ends the kick at about 40% of the
* working current.
* two in series because the model's bins end at L 20
xp3a pullup vss vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3b kick vss pullup vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 kick vfilter vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=4 ad=5.8 as=8.7 pd=52.32 ps=78.48
xm5 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_vsense vsense vss 5f
cw_vgate vgate vss 5f
cw_vbp vbp vss 20f

.ends
