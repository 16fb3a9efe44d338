ready comparator trip and hysteresis on a slow xin envelope ramp

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* envelope timing (5 mV/us both ways)
.param t_start=5u t_peak=65u t_end=125u a_peak=0.3
.param f_xin=16e6
* xin amplitude against the source's, 50 ohm into 23 pF
.param xin_gain={1/sqrt(1+(6.283185307*f_xin*50*23p)**2)}

* switched supply
vsupply supply 0 pwl(0 0 100n 0 150n {vdd})
rsupply supply vdd_sw 2
vlogic vdd_logic 0 {vdd}

* xin with its mean pulled down by rectification
venvelope envelope 0 pwl(0 0 {t_start} 0 {t_peak} {a_peak} {t_end} 0 {t_end+10u} 0)
bxin drive 0 v=0.5-0.6*v(envelope)+v(envelope)*sin(6.283185307*f_xin*time)
rxin drive xin 50
cxin xin 0 23p
bamplitude amplitude 0 v=v(envelope)*xin_gain

* reference and arm
vreference reference 0 0.2
rreference reference vref 10k
varm armdrive 0 pwl(0 0 3u 0 3.001u {vdd})
rarm armdrive arm 1k

xdut xin vref arm ready vdd_sw 0 ready_comparator

* next stage
xload ready 0 0 vdd_logic vdd_logic loadout sky130_fd_sc_hd__inv_1

.save v(ready) v(arm) v(amplitude) v(vdd_sw) v(xdut.vpk) v(xdut.vpr) i(vsupply)

.control
set num_threads=1
tran 1n 130u 0 1n

* crossings of ready through half the rail
let half = v(vdd_sw)[length(v(vdd_sw))-1]/2
let count = length(time)
let high = v(ready) gt half
let step = high[1,count-1] - high[0,count-2]
let later = time[1,count-1]
let amplitude = v(amplitude)[1,count-1]
let up = step gt 0.5
let down = step lt -0.5
let ready_rises = floor(mean(up)*(count-1)+0.5)
let ready_falls = floor(mean(down)*(count-1)+0.5)

* envelope peak splits the up-ramp from the down-ramp
let t_peak = vecmax(later*(amplitude ge vecmax(amplitude)-1e-6))

* first rise, then the first fall after it
let t_rise = vecmin(later*up + 1*(1-up))
let a_rise = vecmax(amplitude*(later eq t_rise))
let after = down*(later gt t_rise)
let t_fall = vecmin(later*after + 1*(1-after))
let a_fall = vecmax(amplitude*(later eq t_fall))

let ready_trip_mv = 9999
if ready_rises gt 0
  if t_rise lt t_peak
    let ready_trip_mv = 1000*a_rise
  end
end
let ready_fall_mv = -9999
if t_fall lt 1
  if t_fall gt t_peak
    let ready_fall_mv = 1000*a_fall
  end
end

* one clean rise on the way up and one fall on the way down, else no hysteresis
let ready_hyst_mv = -9999
if ready_rises eq 1
  if ready_trip_mv lt 9999
    if ready_fall_mv gt -9999
      let ready_hyst_mv = ready_trip_mv - ready_fall_mv
    end
  end
end

* ready while arm is low
let ready_early = vecmax(v(ready)*(v(arm) lt half)) gt half

* detector settling from vdd_sw rising, zero amplitude: last leave of a 1 mV band
let spread = v(xdut.vpk) - v(xdut.vpr)
let quiet = (time gt 4.8u)*(time lt 4.9u)
let settled = mean(spread*quiet)/mean(quiet)
let outside = (abs(spread - settled) gt 1m)*(time lt 4.9u)
let detector_settle_us = 1e6*(vecmax(time*outside) - 100n)

* block current with ready high and the envelope near its peak
let window = (time gt 60u)*(time lt 64u)
let ready_supply_ua = -1e6*mean(i(vsupply)*window)/mean(window)

print ready_trip_mv ready_fall_mv ready_hyst_mv ready_rises ready_falls ready_early
print detector_settle_us ready_supply_ua
.endc

.end
