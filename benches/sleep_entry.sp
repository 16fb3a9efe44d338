* lemxtalclock sleep entry bench: en falls on a running full-Q crystal

.include $ROOT/cells/xtal_core.spice
.include $ROOT/benches/crystal.spice

* supply, enable and reference
* en rises at 100 ns and falls at 8 us, once the bias has settled
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd} 8u {vdd} 8.001u 0)
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core, with the qualifier's pins and supply
xcore xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd 0 0 xtal_core
cclk clk_raw 0 6f
cready ready 0 2f
carm arm 0 2f
cclk_out clk_out 0 10f
cclk_ok clk_ok 0 10f
rlogic vdd_logic 0 360k
clogic vdd_logic 0 1p

* loads and pins
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

* crystal
* The transient starts with 1.5 mA in the motional inductor, the current of the full-Q crystal
* running near 400 mV on xin, so the core takes over a running crystal once it has settled.
xcrystal xin xout crystal q=50000 lm_current=1.5m

.control
set num_threads=1
save v(vdd) v(en) v(xin) v(xout)
tran 0.5n 10u 0 0.5n uic
let half = v(vdd)[0]/2

* running before en falls, and en seen to fall
meas tran en_before min v(en) from=7u to=7.99u
meas tran en_after max v(en) from=8.1u to=10u
meas tran xin_top max v(xin) from=7u to=7.99u
meas tran xin_bottom min v(xin) from=7u to=7.99u
let en_fell = 0
if en_before > half
  if en_after < half
    let en_fell = 1
  end
end
let running_xin_mv = (xin_top - xin_bottom)/2*1e3

* lowest pin voltages after en falls
meas tran xin_low min v(xin) from=8u to=10u
meas tran xout_low min v(xout) from=8u to=10u
let xin_min_mv = xin_low*1e3
let xout_min_mv = xout_low*1e3
let sleep_entry_pin_min_mv = xin_min_mv
if xout_min_mv < xin_min_mv
  let sleep_entry_pin_min_mv = xout_min_mv
end

print en_fell
print running_xin_mv
print xin_min_mv
print xout_min_mv
print sleep_entry_pin_min_mv
.endc
.end
