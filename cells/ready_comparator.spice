* ready comparator: xin peak detector, replica, comparator with hysteresis and arm gate

.subckt ready_comparator xin vref arm ready vdd_sw vss

* bias, about 0.24 uA a unit at tt
* 1.1 Mohm into four nmos units
xrref vdd_sw nbias vss sky130_fd_pr__res_high_po w=0.35 l=1200
xnref1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpb1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpb2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppb1 pbias pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppb2 pbias pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 pF to vss holds pbias low while vdd_sw rises, so every source starts fully on
* and lifts vpk and vpr above their settled levels, which the detector then pulls down fast
xcpb pbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* wire estimate
cw_pbias pbias vss 10f

* xin coupling, biased at vref
* 1 pF against about 100 fF of detector gate, 10% loss of swing
xcc coupled xin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 100 kOhm: 0.1 us with the coupling cap, so a step of xin's mean settles in about 0.7 us
xrb coupled vref vss sky130_fd_pr__res_high_po w=0.35 l=107
* keeps the 16 MHz current through xrb off the vref pin
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* wire estimate, with the bottom plate of xcc
cw_xin xin vss 15f
* wire estimate
cw_coupled coupled vss 3f

* detector, body tied to its source in its own well
* 32 um2 against the replica for 1.5 mV of mismatch
xpdet vss coupled vpk vpk sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsdet1 vpk pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.65 pF to vdd_sw: about 0.15 us hold, and vpk starts high at power-up
xch vpk vdd_sw sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* wire estimate
cw_vpk vpk vss 5f

* threshold tap: the replica gate sits at 0.265 vref, so the comparator weighs
* the detector against 0.735 vref (0.11 uA from the vref pin)
xrtop vref floor vss sky130_fd_pr__res_high_po w=0.35 l=1470
xrbot floor tapfoot vss sky130_fd_pr__res_high_po w=0.35 l=530
* Opens with vdd_sw, so the tap draws nothing from vref in sleep. Its 1 kOhm moves the tap by 0.05%.
xntap tapfoot vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica, body tied to its source in its own well
* three units against the detector's one: 3x its current density. With the pfet's
* subthreshold slope (nUT near 50 mV) this ratio and the 0.735 vref tap together put
* the trip where it does not move with nUT, so it stays flat over temperature
xprep vss floor vpr vpr sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsrep1 vpr pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrep2 vpr pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrep3 vpr pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.45 pF to vdd_sw, so vpr also starts high
xcr vpr vdd_sw sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* wire estimate
cw_vpr vpr vss 5f

* hysteresis
* one more unit into the replica while the comparator reads high: about 30 mV of xin
xshys1 hyst pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw vpr second hyst vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, nmos pair because vpk and vpr sit near 1 V
xntail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32 um2 each: 0.8 mV of pair mismatch
xnina mirror vpr tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xninb first vpk tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wide and short for headroom at 1.62 V and -40 C, 32 um2 each for matching
xpma mirror mirror vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpmb first mirror vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* wire estimate
cw_first first vss 2f

* second stage
* small on purpose: a load-sized gate here slowed the first stage by its Miller capacitance
* and delayed the trip by 6 mV on a 5 mV/us ramp
xps second first vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1 second nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref-present check
* The trip and the regulated amplitude both scale with vref, so with vref missing or late ready
* would rise near 80 mV of XIN. A pfet pair compares vref with vdd_sw/12 (135 to 165 mV) and
* holds ready low until vref is above it.
xrvt1 vdd_sw threshold vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrvt2 threshold vss vss sky130_fd_pr__res_high_po w=0.35 l=182
xpvt vtail pbias vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5 for a lower threshold: the tail must sit below vdd_sw with its inputs near 0.15 V
xpva vmirror vref vtail vdd_sw sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpvb vsense threshold vtail vdd_sw sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnva vmirror vmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnvb vsense vmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvinvn1 vsenseb vsense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvinvp1 vsenseb vsense vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvinvn2 vref_ok vsenseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvinvp2 vref_ok vsenseb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arm gate
* long inverter limits crossbar current while second moves
xinvn trip second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp trip second vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandp1 gated trip vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandp2 gated arm vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandp3 gated vref_ok vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandn1 gated trip stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandn2 stack arm stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandn3 stack2 vref_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutn ready gated vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xoutp ready gated vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate, route to the qualifier
cw_ready ready vss 10f

.ends ready_comparator
