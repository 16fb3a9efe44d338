* lemxtalclock powerdown bench: supply current with en low

.include $ROOT/cells/xtal_core.spice

* supply, enable and reference
vsupply vdd 0 {vdd}
ven en_source 0 0
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core with its loads
.include $ROOT/benches/crystal.spice
xcore xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd 0 0 xtal_core
cclk clk_raw 0 10f
cready ready 0 10f
xcrystal xin xout crystal q=50000
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

.control
set num_threads=1
save i(vsupply) v(clk_raw) v(ready) v(xin) v(xout)
tran 10n 20u
let isupply = -i(vsupply)
meas tran ipd avg isupply from=15u to=20u
meas tran clk_max max v(clk_raw) from=15u to=20u
meas tran ready_max max v(ready) from=15u to=20u
meas tran xin_max max v(xin) from=15u to=20u
let ipd_ua = ipd*1e6
let clk_raw_mv = clk_max*1e3
let ready_mv = ready_max*1e3
let xin_mv = xin_max*1e3
print ipd_ua
print clk_raw_mv
print ready_mv
print xin_mv
.endc
.end
