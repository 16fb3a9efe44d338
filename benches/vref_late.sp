* lemxtalclock vref bench: vref held at 0 V for 30 us after en, then ramping to 200 mV

.include $ROOT/benches/crystal.spice
.include $ROOT/benches/top_harness.spice

* reference
* The first 30 us are the missing-vref case, the ramp is the late-vref case.
vref_source vref_source 0 pwl(0 0 30u 0 40u 0.2)

* crystal, kicked as in the top bench
xcrystal xin xout crystal q=1000 kick_v=30 kick_t=10n

.control
set num_threads=1
save v(vref) v(ready) v(clk_ok) v(vdd)

* With vref at 0 V the law holds the amplifier near 4 uA and the crystal rings down to about
* 20 mV, so ready comes from a fresh start: about 17 us after vref at ss_cold.
tran 0.5n 80u

* ready and clk_ok against vref below 100 mV
let half = v(vdd)[0]/2
let count = length(time)
let low_vref = v(vref) lt 0.1
let ready_high = v(ready) gt half
let clk_ok_high = v(clk_ok) gt half
let step = ready_high[1,count-1] - ready_high[0,count-2]
let up = step gt 0.5
let ready_rises = floor(mean(up)*(count-1)+0.5)
let ready_before_vref = vecmax(ready_high*low_vref)
let clk_ok_before_vref = vecmax(clk_ok_high*low_vref)

* vref at the first rise of ready, or -1 with none
let later = time[1,count-1]
let t_rise = vecmin(later*up + 1*(1-up))
let vref_up = (v(vref)[1,count-1] gt 0.1)
let t_vref = vecmin(later*vref_up + 1*(1-vref_up))
let vref_at_ready_mv = -1
let ready_after_vref_us = -1
if ready_rises gt 0
  let vref_at_ready_mv = 1000*vecmax(v(vref)[1,count-1]*(later eq t_rise))
  let ready_after_vref_us = 1e6*(t_rise - t_vref)
end

print ready_rises ready_before_vref clk_ok_before_vref vref_at_ready_mv ready_after_vref_us
.endc
.end
