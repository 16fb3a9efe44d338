* lemxtalclock start-up bench after a short power-down: bias settling at the second enable

* The standard cells for the enable buffer. signoff drops this include and supplies them itself,
* and the line is kept for runs outside signoff.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, enable and reference
* vdd ramps over 1 us and en rises 3 us later. en stays high for 12 us, long enough for the bias
* to settle but not for a clock to be released, then falls for a while and rises again. The
* second enable is what this bench judges. The low time is in tenths of a microsecond, and the
* loop below runs 0.3, 1.0, 1.1 and 1.2 us.
.param low_tenths=10
vsupply vdd 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 4u 0 4.001u {vdd} 16u {vdd} 16.001u 0
+ {16u + low_tenths*0.1u} 0 {16.001u + low_tenths*0.1u} {vdd})
xbuffer en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core, loads and crystal
.include $ROOT/benches/startup_core.spice

.control
set num_threads=1
* A failed meas keeps the value set before it, so a low whose edges or settling were not found
* is not counted, and the figure then reads 9999.
let worst = 0
let measured = 0
let tried = 0
foreach low 3 10 11 12
  let tried = tried + 1
  alterparam low_tenths = $low
  reset
  save i(vamp) v(en) v(vdd)
  tran 2n 42u
  let iamp = i(vamp)
  let t_first = 1
  let t_again = 1
  let tlast = 0

  * the first enable's settled bias, and the second enable
  let half = vecmax(v(vdd))/2
  meas tran t_first when v(en)=half rise=1
  meas tran t_again when v(en)=half rise=2
  let first_from = t_first + 10u
  let first_to = t_first + 12u
  meas tran ifirst avg iamp from=first_from to=first_to

  * settling after it: the last exit from a 5% band around the mean 20 to 24 us later
  let final_from = t_again + 20u
  let final_to = t_again + 24u
  meas tran ifinal avg iamp from=final_from to=final_to
  let relerr = abs(iamp/ifinal - 1)
  meas tran tlast when relerr=0.05 fall=last from=t_again
  if tlast > t_again
    let measured = measured + 1
    let settle_again_us = (tlast - t_again)*1e6
    let first_ua = ifirst*1e6
    let again_ua = ifinal*1e6
    echo "first_ua_low$low = $&first_ua"
    echo "again_ua_low$low = $&again_ua"
    echo "settle_us_low$low = $&settle_again_us"
    if settle_again_us > worst
      let worst = settle_again_us
    end
  end
end
let settle_again_us = worst
if measured < tried
  let settle_again_us = 9999
end
echo "measured = $&measured"
echo "settle_again_us = $&settle_again_us"
.endc
.end
