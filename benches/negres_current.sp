* lemxtalclock negres_current bench: small-signal negative resistance at 16 MHz against the sustaining current

.param nominal_ua=300

* supply, enable and reference, as the negres bench
vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* blocks wired as in xtal_core, except vbp
* The regulator keeps its own output diode on a net of its own, so its detector still loads xin
* while the amplifier's bias comes from the diode below.
xamplifier xin xout vb vbp vdd vdd_sw amplifier_ground amplifier
vamplifier amplifier_ground 0 0
xregulator xin vref vbp_regulator vdd vdd_sw 0 regulator
xsquarer xin clk_raw vdd_sw 0 squarer
xcomparator xin vref arm ready vdd_sw 0 ready_comparator
xpowerdown en xin xout vb vbp vdd_sw vdd_logic clk_raw ready arm clk_out clk_ok vdd 0 powerdown
cw_xin xin 0 50f
cw_xout xout 0 50f
cw_vdd_sw vdd_sw 0 50f
cclk clk_raw 0 10f
cready ready 0 10f

* bias
* The regulator's own 4/1 output diode and its MIM on vbp. xm2 is 60 fingers of this 4/1, so
* the source sets a sixtieth of the sustaining current.
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 {nominal_ua*1e-6/60}
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* crystal's shunt, loads and pins
c0 xin xout 7p
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

* motional-arm test current, 1 A AC from xout into xin
iarm xout xin dc 0 ac 1

.control
set num_threads=1

* 20 uA to 2 mA, five points a decade
foreach nominal 20 32 50 79 126 200 316 501 794 1259 2000
  alterparam nominal_ua = $nominal
  reset
  op
  let amplifier_ua = i(vamplifier)*1e6
  let xout_mv = v(xout)*1e3
  echo "amplifier_ua_{$nominal}ua = $&amplifier_ua"
  echo "xout_mv_{$nominal}ua = $&xout_mv"
  ac lin 1 16e6 16e6
  let rneg_ohm = -real(v(xin) - v(xout))
  echo "rneg_ohm_{$nominal}ua = $&rneg_ohm"
end
.endc
.end
