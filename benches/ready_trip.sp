ready trip of the ready comparator on a slow xin envelope ramp

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* envelope 0 to 300 mV and back, 5 mV/us
.param t_start=5u t_peak=65u t_end=125u a_peak=0.3
.param t_arm=3u f_xin=16e6
* xin amplitude through 50 ohm onto 23 pF, relative to the source's
.param xin_gain={1/sqrt(1+(6.283185307*f_xin*50*23p)**2)}

* supply
vsupply supply 0 pwl(0 0 100n 0 150n {vdd})
rsupply supply vdd_sw 2
vlogic vdd_logic 0 {vdd}

* xin
venvelope envelope 0 pwl(0 0 {t_start} 0 {t_peak} {a_peak} {t_end} 0 {t_end+10u} 0)
bxin drive 0 v=0.5-0.6*v(envelope)+v(envelope)*sin(6.283185307*f_xin*time)
rxin drive xin 50
cxin xin 0 23p

* reference and arm
vreference reference 0 0.2
rreference reference vref 10k
varm armdrive 0 pwl(0 0 {t_arm} 0 {t_arm+1n} {vdd})
rarm armdrive arm 1k

xdut xin vref arm ready vdd_sw 0 ready_comparator

* next stage
xload ready 0 0 vdd_logic vdd_logic loadout sky130_fd_sc_hd__inv_1

.save v(ready) v(envelope) v(vdd_sw) v(xdut.vpk) v(xdut.vpr) i(vsupply) v(xin) v(xdut.coupled) v(xdut.first) v(xdut.second) v(xdut.mirror) v(xdut.tail)

.control
set num_threads=1
tran 1n 130u 0 1n

let half = v(vdd_sw)[length(v(vdd_sw))-1]/2
let high = v(ready) gt half
let count = length(high)
let step = high[1,count-1] - high[0,count-2]
let ready_rises = mean(step gt 0.5)*(count-1)
let ready_falls = mean(step lt -0.5)*(count-1)
print ready_rises ready_falls
meas tran t_rise when v(ready)=$&half rise=1
meas tran t_fall when v(ready)=$&half fall=1
meas tran a_rise find v(envelope) at=t_rise
meas tran a_fall find v(envelope) at=t_fall
meas tran i_mean avg i(vsupply) from=10u to=60u
let diff = v(xdut.vpk) - v(xdut.vpr)
meas tran d0 find diff at=4.9u
meas tran d1 find diff at=1u
meas tran d2 find diff at=2u
meas tran d3 find diff at=3u
wrdata wave.txt v(envelope) v(xdut.vpk) v(xdut.vpr) v(ready) v(vdd_sw) v(xin) v(xdut.coupled) v(xdut.first) v(xdut.second) v(xdut.mirror) v(xdut.tail)

.endc

.end
