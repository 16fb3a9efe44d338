* lemxtalclock regulator law: output current against a slow ramp of the XIN amplitude

* envelope, 250 to 460 mV over 40 us after 5 us at zero for the bias to settle, then on to
* 650 mV at the same slope, far past the point where the law cuts the current below 2%
.param t_start=5u t_low=7u t_mid=47u t_high=83u a_low=0.25 a_mid=0.46 a_high=0.65
.param f_xin=16e6
* xin amplitude against the source's, 50 ohm into 23 pF
.param xin_gain={1/sqrt(1+(6.283185307*f_xin*50*23p)**2)}

* supplies, vdd_sw through an estimated 20 ohm of power switch
vsupply vdd_source 0 {vdd}
vmirror vdd_source vdd 0
vswitch switch_in 0 pwl(0 0 100n {vdd})
rswitch switch_in vdd_sw 20

* reference
vref_source vref_source 0 0.2
rref vref_source vref 10k
cref vref 0 1p

* xin, mean pulled down by rectification as in the core
venvelope envelope 0 pwl(0 0 {t_start} 0 {t_low} {a_low} {t_mid} {a_mid} {t_high} {a_high})
bxin drive 0 v=0.6-0.5*v(envelope)+v(envelope)*sin(6.283185307*f_xin*time)
rxin drive xin 50
cxin xin 0 23p
bamplitude amplitude 0 v=v(envelope)*xin_gain

xdut xin vref vbp vdd vdd_sw 0 regulator

* next stage, the amplifier's 240/1 pfet source with its drain near the xout mean
xload drain vbp vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=240 l=1 nf=60 ad=34.8 as=35.38 pd=300 ps=305
vdrain drain 0 0.8

.save i(vmirror) v(amplitude)

.control
set num_threads=1
tran 2n 86u 0 2n

* regulator current through its own vdd pin, the 4/1 mirror diode and the kick sense
let iout = i(vmirror)
meas tran izero avg iout from=4u to=5u
meas tran ilow avg iout from=6.8u to=7u
meas tran ihigh avg iout from=46.8u to=47u

* XIN amplitude where the current falls through half its zero-amplitude value
let half = izero/2
let count = length(time)
let below = iout lt half
let step = below[1,count-1] - below[0,count-2]
let later = time[1,count-1]
let amplitude = v(amplitude)[1,count-1]
let down = (step gt 0.5)*(later gt 7e-6)
let crossings = floor(mean(down)*(count-1)+0.5)

* The 16 MHz ripple on the current can cross the half level a few times in a row, so we take
* the middle of the first downward crossing and the last one before the current first falls
* below a quarter. Later crossings would belong to a vbp kick, near 2%.
let t_first = vecmin(later*down + 1*(1-down))
let quarter = (iout[1,count-1] lt izero/4)*(later gt 7e-6)
let t_quarter = vecmin(later*quarter + 1*(1-quarter))
let near = down*(later lt t_quarter)
let t_last = vecmax(later*near)
let law_setpoint_mv = -1
let law_spread_mv = -1
if crossings gt 0
  let a_first = vecmax(amplitude*(later eq t_first))
  let a_last = vecmax(amplitude*(later eq t_last))
  let law_setpoint_mv = 500*(a_first + a_last)
  let law_spread_mv = 1000*(a_last - a_first)
end
let law_zero_ua = izero*1e6
let law_ratio_low = ilow/izero
let law_ratio_high = ihigh/izero

* kicks on the ramp
* Each kick lifts the current from near zero to about a fifth of its zero-amplitude value for
* 0.1 to 0.2 us. We count rises above a tenth that follow a dip below a fortieth, so the 16 MHz
* ripple of the falling law is never counted. The count starts at 5 us, once the bias has settled.
let kick_high = izero/10
let kick_low = izero/40
let law_kicks = 0
let armed = 0
let index = floor(mean(time lt 5e-6)*count + 0.5)
while index lt count
  if armed
    if iout[index] gt kick_high
      let law_kicks = law_kicks + 1
      let armed = 0
    end
  else
    if iout[index] lt kick_low
      let armed = 1
    end
  end
  let index = index + 1
end
* the ramp ends at 646 mV of XIN
meas tran amplitude_end find v(amplitude) at=83u
let law_ramp_end = amplitude_end gt 0.64

print law_setpoint_mv law_spread_mv crossings law_zero_ua law_ratio_low law_ratio_high
print law_kicks law_ramp_end
.endc
.end
