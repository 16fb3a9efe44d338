* lemxtalclock start-up harness: the core's blocks as xtal_core wires them, loads and a full-Q crystal

.include $ROOT/benches/crystal.spice

* the core's blocks as in xtal_core, with an ammeter in the amplifier's vss lead
xamplifier xin xout vb vbp vdd vdd_sw amp_vss amplifier
vamp amp_vss 0 0
xregulator xin vref vbp vdd vdd_sw 0 regulator
xsquarer xin clk_raw vdd_sw 0 squarer
xcomparator xin vref arm ready vdd_sw 0 ready_comparator
xpowerdown en xin xout vb vbp vdd_sw vdd_logic clk_raw ready arm clk_out clk_ok vdd 0 powerdown
cw_xin xin 0 50f
cw_xout xout 0 50f
cw_vdd_sw vdd_sw 0 50f

* The qualifier's supply behind the header, as in the top bench, and its outputs. clk_ok stays
* low, so the core stops as soon as en falls.
rlogic vdd_logic 0 360k
clogic vdd_logic 0 1p
cclk_out clk_out 0 10f
cclk_ok clk_ok 0 10f

* the qualifier's inputs
cclk clk_raw 0 5f
cready ready 0 5f

* full-Q crystal at rest, load capacitors and pins
xcrystal xin xout crystal q=50000
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p
