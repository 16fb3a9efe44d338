* lemxtalclock negres bench: small-signal negative resistance at 16 MHz at the start-up bias

.include $ROOT/cells/xtal_core.spice

* supply, enable and reference
vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core with its loads
xcore xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd 0 amplifier_ground xtal_core
vamplifier amplifier_ground 0 0
cclk clk_raw 0 10f
cready ready 0 10f
c0 xin xout 7p
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

* motional-arm test current, 1 A AC from xout into xin
iarm xout xin dc 0 ac 1

.control
set num_threads=1
op
let start_ua = i(vamplifier)*1e6
let xout_dc = v(xout)
print start_ua
print xout_dc
ac lin 1 16e6 16e6
let rneg_ohm = -real(v(xin) - v(xout))
let xneg_ohm = imag(v(xin) - v(xout))
print rneg_ohm
print xneg_ohm
.endc
.end
