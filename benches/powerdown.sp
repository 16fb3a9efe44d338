* lemxtalclock powerdown bench: supply and vref current once en has fallen after a run

.include $ROOT/cells/xtal_core.spice

* supply, enable and reference
* en is high from 0.1 us to 10 us, so the bias, the regulator's kick, the precharge and arm all
* run before the core is powered down.
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd} 10u {vdd} 10.001u 0)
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
save i(vsupply) i(vref_source) v(en) v(clk_raw) v(ready) v(xin) v(xout)
tran 10n 40u

* the run before power-down, and the fall of en
let isupply = -i(vsupply)
meas tran irun avg isupply from=8u to=10u
meas tran en_fall when v(en)=0.5 fall=1
let run_ua = irun*1e6
let en_fall_us = en_fall*1e6

* 25 us after en falls, over the last 5 us
let ivref = -i(vref_source)
meas tran ipd avg isupply from=35u to=40u
meas tran iref avg ivref from=35u to=40u
meas tran clk_max max v(clk_raw) from=35u to=40u
meas tran ready_max max v(ready) from=35u to=40u
meas tran xin_max max v(xin) from=35u to=40u
let ipd_ua = ipd*1e6
* The pin may source or sink a leakage, so its magnitude is judged.
let vref_sleep_na = abs(iref)*1e9
let clk_raw_mv = clk_max*1e3
let ready_mv = ready_max*1e3
let xin_mv = xin_max*1e3
print run_ua
print en_fall_us
print ipd_ua
print vref_sleep_na
print clk_raw_mv
print ready_mv
print xin_mv
.endc
.end
