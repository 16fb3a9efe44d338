Squarer ringing after a 2 mV step on xin

* The qualifier's input cells load clk_raw. signoff drops this include and supplies the
* standard cells itself, and the line is kept for runs outside signoff.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, as the squarer bench
vdd vdd 0 {vdd}
vswitch switch_in 0 pwl(0 0 100n {vdd})
rswitch switch_in vdd_sw 20

* xin held at the squarer bench's mean, then a 2 mV step once the bias has settled
vxin source 0 pwl(0 0.45 5u 0.45 5.001u 0.452)
rxin source xin 50
cxin xin 0 23p
xsquarer xin clk_raw vdd_sw 0 squarer

* wire estimate and the qualifier's input cells
cw_clk_raw clk_raw 0 10f
xflop1 clk_raw vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_raw vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xgate clk_raw vdd 0 0 vdd vdd y1 sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(xin) v(clk_raw)
tran 0.1n 6.5u 4u 0.1n
let xin = v(xin)
let clk_raw = v(clk_raw)
set wr_singlescale
set wr_vecnames
wrdata step_waves.txt xin clk_raw
.endc
.end
