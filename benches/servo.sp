* lemxtalclock servo bench: xout mean servo, response to a current step into xout

.include $ROOT/benches/crystal.spice

* supply and enable
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k
* the ready comparator's 1 pF on vref
cref vref 0 1p

* regulator, amplifier and powerdown as in the core
xamplifier xin xout vb vbp vdd vdd_sw 0 amplifier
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

* disturbance
* 2 uA into xout at 30 us, once the bias has settled: the servo must raise the gate by about
* 2 uA/gm and bring the xout mean back without ringing.
istep 0 xout pwl(0 0 30u 0 30.01u 2u)

.control
set num_threads=1
save v(xout)
tran 5n 60u
meas tran xout_before avg v(xout) from=28u to=30u
meas tran xout_after avg v(xout) from=56u to=60u
let deviation = v(xout) - xout_after
meas tran peak max deviation from=30u to=60u
meas tran dip min deviation from=30u to=60u
let xout_before_mv = xout_before*1e3
let xout_shift_mv = (xout_after - xout_before)*1e3
let servo_peak_mv = peak*1e3
let servo_ringing_pct = -dip/peak*100
print xout_before_mv
print xout_shift_mv
print servo_peak_mv
print servo_ringing_pct
.endc
.end
