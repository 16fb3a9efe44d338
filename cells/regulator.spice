* lemxtalclock amplitude regulator: peak detector against a vref replica, gain stage, weak-inversion law

.subckt regulator xin vref vbp vdd vdd_sw vss

* PTAT reference, nUT ln 8 over 73 kOhm is 1 uA
* 20/1 units keep both sides in weak inversion at 1 uA, and L 4 pfets keep the mirror ratio
xpr1 pref pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 nref pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2a pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2b pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2c pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2d pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2e pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2f pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2g pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnr2h pref nref degen vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdeg degen vss vss sky130_fd_pr__res_high_po w=0.35 l=73

* reference start-up
* The weak pull-up holds kick high until nref conducts, and kick then pulls pref down once.
* two in series because the model's bins end at L 20
xps1 pullup vss vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 kick vss pullup vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 20/1 like the diode, so once the reference runs it holds kick near 10 mV against the pull-up
xns1 kick nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xns2 pref kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider of xin, biased at vref
* 20 by 20 over 18 by 18 with the detector's gate puts half of the XIN swing on that gate (0.50
* extracted at tt), so the set point is near 2 vref. 68 kOhm settles a step of xin's mean in
* about 0.1 us.
xctop divided xin sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbot divided vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrdiv divided vref vss sky130_fd_pr__res_high_po w=0.35 l=68

* detector and replica, each body tied to its source in its own well
* The replica runs at six times the detector's density with its gate at vss. That cancels
* the detector's shortfall nUT ln I0(a/nUT) - a near a = 200 mV, so the set point stays
* flat over temperature.
xpdet vss divided peak peak sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpdsrc peak pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.7 pF against 0.25 uA holds for about 0.1 us, and vpk starts high when vdd_sw rises
xchold peak vdd_sw sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xprep vss vss replica replica sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xprsrc1 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsrc2 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsrc3 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsrc4 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsrc5 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprsrc6 replica pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrep replica vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gain stage, about 8
* Pfet sources feed each side and the resistors return the excess to a diode, so the outputs
* sit near an nfet's Vgs. Stacking a pfet load here would leave no headroom at ss_cold.
xna outa peak taila vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnb outb replica taila vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* twice the diode: 1 uA a side at balance, below the 1.25 uA of each pfet source
xnta taila nref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpla outa pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplb outb pref vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 280 kOhm at 1 uA a side is 8 nUT
xrla outa common vss sky130_fd_pr__res_high_po w=0.35 l=280
xrlb outb common vss sky130_fd_pr__res_high_po w=0.35 l=280
* Small, so that the 0.5 uA left over lifts common to 0.63 V (0.67 V at ss_cold). The outputs
* then leave the law's tail about 0.12 V at the set point.
xncm common common vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loop filter, 0.4 us
* Across the outputs, so that it slows only the difference. With caps to vss the common mode
* crept up through the weak diode and starved the law's tail for microseconds at ss_cold.
xcf outa outb sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* weak-inversion law into the output mirror
* The tail sets the largest current, 5 uA or 300 uA in the amplifier at zero amplitude. The
* pair is 40/1 so that it stays in weak inversion up to the whole tail and the law stays
* exponential.
xnla vdd_sw outa tailb vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnlb vbp outb tailb vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xntb tailb nref vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=5 ad=14.5 as=17.4 pd=105.8 ps=127 

* vbp kick
* Pulls vbp down hard while it sits within a pfet threshold of vdd, since the law's 5 uA
* alone takes 1.5 us to move the 4.5 pF of vbp at ss_cold and the precharge would be over.
* The sense pfet copies the mirror diode into a 50 nA sink, a hundredth of the law's largest
* current, so the kick ends once the amplifier has about 3 uA.
xpks ksense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnks ksense nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpki kgate ksense vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnki kgate ksense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the stack takes vbp into the law's range in about 0.17 us at ss_cold
xnkick vbp kgate kfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnkon kfoot spentb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* once per enable
* At large amplitude the law cuts the mirror below the kick's sense level, and without this
* latch the kick fired again every few us. The latch opens xnkon for good once the mirror
* carries a few percent of the law's largest current, after the first kick has ended.
* It is cleared while vdd_sw is off (below), and the MIM on spentb lifts spentb with vdd_sw.
* The reference is not yet running when vdd_sw rises, so xnkv holds kdone low through vbp,
* which sits at vdd until the kick. Once the latch is set, xpkf takes the pull-up away.
xpkd kmid2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpkf kdone spent kmid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xnkd sinks 125 nA. xnkv is long so that it adds at most 0.5 uA where the latch trips (at
* ff_hot), and the latch still trips within a tenth of the law's largest current.
xnkd kdone nref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnkv kdone vbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnset spentb kdone vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpspb spentb spent vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnspb spentb spent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsp spent spentb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsp spent spentb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 200 fF against about 15 fF on spentb
xcclear spentb vdd_sw sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up state while vdd_sw is off
* An inverter on vdd watches vdd_sw. While vdd_sw is off it holds the kick's sense, the
* reference, the gain stage's common node and the kick latch low, so that every enable starts
* from the state of the first one after power-up. ksense has no other pull-down in sleep, and
* charge left on the gain stage's outputs would hold the law pair on between vbp and the emptied
* vdd_sw.
xpoff asleep vdd_sw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnoff asleep vdd_sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnck ksense asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncn nref asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncs spent asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncc common asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output mirror
* 4/1 at 5 uA sits at the amplifier PMOS's current density, so vbp mirrors 60 times into it
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp is held against the Cgd of the 240 um amplifier PMOS, whose drain swings with xout
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends
