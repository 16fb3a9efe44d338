* lemxtalclock analog core

* The amplifier returns to its own ground pin, joined to vss outside the core, so that a
* testbench can read its current through an ammeter.
.subckt xtal_core xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd vss vss_amplifier
xamplifier xin xout vb vbp vdd vdd_sw vss_amplifier amplifier
xregulator xin vref vbp vdd vdd_sw vss regulator
xsquarer xin clk_raw vdd_sw vss squarer
xcomparator xin vref arm ready vdd_sw vss ready_comparator
xpowerdown en xin xout vb vbp vdd_sw vdd_logic clk_raw ready arm clk_out clk_ok vdd vss powerdown

* wire estimates
cw_xin xin vss 50f
cw_xout xout vss 50f
cw_vdd_sw vdd_sw vss 50f
.ends
