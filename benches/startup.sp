* lemxtalclock startup bench: amplifier bias settling, in-rush and arm margin after en

* supply and enable
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core, loads and crystal
.include $ROOT/benches/startup_core.spice

.control
set num_threads=1
save i(vamp) i(vsupply) v(xout) v(vdd) v(en) v(arm) v(xcomparator.trip)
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

* edges, at half the supply
let half = vecmax(v(vdd))/2
let count = length(time)
let en_high = v(en) gt half
let arm_high = v(arm) gt half
let trip_high = v(xcomparator.trip) gt half
let en_rises = floor(mean(pos(en_high[1,count-1] - en_high[0,count-2]))*(count-1) + 0.5)
let arm_rises = floor(mean(pos(arm_high[1,count-1] - arm_high[0,count-2]))*(count-1) + 0.5)
let trip_rises = floor(mean(pos(trip_high[1,count-1] - trip_high[0,count-2]))*(count-1) + 0.5)
meas tran t_en when v(en)=half rise=1
meas tran t_arm when v(arm)=half rise=1

* in-rush: the supply's charge over the first microsecond after en
let t_first = t_en + 1e-6
meas tran inrush_charge integ isupply from=t_en to=t_first
let inrush_charge_nc = inrush_charge*1e9

* arm margin
* With the crystal at rest any high on trip, the comparator's decision before the arm gate, is a
* false trip from the precharge step, so the detectors count as settled after its last one.
let arm_us = (t_arm - t_en)*1e6
let trip_last_us = vecmax(time*trip_high)*1e6 - t_en*1e6
if vecmax(trip_high) eq 0
  let trip_last_us = 0
end
let settled_us = settle_us
if trip_last_us gt settle_us
  let settled_us = trip_last_us
end
let arm_margin_pct = 100*(arm_us - settled_us)/settled_us

print amp_ua
print settle_us
print drift_pct
print overshoot_pct
print inrush_ua
print xout_final
print en_rises inrush_charge_nc
print arm_rises arm_us trip_rises trip_last_us settled_us arm_margin_pct

* largest mean supply current over any 100 ns after en
* The charge is integrated on the simulator's own steps, so the 0.4 ns edge of vdd_sw keeps its
* charge, and only then put on a uniform grid for the sliding window.
let charge = integ(isupply)
set en_time = "$&t_en"
linearize charge
let step = time[1] - time[0]
let samples = length(time)
let span = floor(100e-9/step + 0.5)
let window = (charge[span,samples-1] - charge[0,samples-1-span])/(span*step)
let after_en = time[0,samples-1-span] ge $en_time
let inrush_100ns_ua = vecmax(window*after_en)*1e6
print inrush_100ns_ua
.endc
.end
