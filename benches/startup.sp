* lemxtalclock startup bench: amplifier drain current settling after en

.include $ROOT/benches/crystal.spice

* supply and enable
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k
* the ready comparator's 1 pF on vref
cref vref 0 1p

* regulator, amplifier and powerdown as in the core, with an ammeter in the amplifier's vss lead
xamplifier xin xout vb vbp vdd vdd_sw amp_vss amplifier
vamp amp_vss 0 0
xregulator xin vref vbp vdd vdd_sw 0 regulator
xpowerdown en xin xout vb vbp vdd_sw vdd_logic clk_raw ready arm clk_out clk_ok vdd 0 powerdown
cclk clk_raw 0 5f
cready ready 0 5f

* full-Q crystal at rest, load capacitors and pins
xcrystal xin xout crystal q=50000
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

.control
set num_threads=1
save i(vamp) i(vsupply) v(xin) v(xout) v(vbp)
tran 2n 20u
let iamp = i(vamp)
meas tran ifinal avg iamp from=18u to=20u
let relerr = abs(iamp/ifinal - 1)
meas tran tlast when relerr=0.05 fall=last
let settle_us = (tlast - 1u)*1e6
meas tran xout_final avg v(xout) from=18u to=20u
meas tran imax max iamp from=18u to=20u
meas tran imin min iamp from=18u to=20u
meas tran ipeak max iamp from=1u to=20u
let overshoot_pct = (ipeak/ifinal - 1)*100
let isupply = -i(vsupply)
meas tran supply_peak max isupply from=1u to=20u
let inrush_ua = supply_peak*1e6
let drift_pct = (imax - imin)/ifinal*100
let amp_ua = ifinal*1e6
print amp_ua
print settle_us
print drift_pct
print overshoot_pct
print inrush_ua
print xout_final
.endc
.end
