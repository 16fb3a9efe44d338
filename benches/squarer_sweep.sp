Squarer duty cycle against XIN peak, 100 to 600 mV

* The qualifier's input cells load clk_raw. signoff drops this include and supplies the
* standard cells itself, and the line is kept for runs outside signoff.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param peak_mv=300

* supplies, as the squarer bench
vdd vdd 0 {vdd}
vswitch switch_in 0 pwl(0 0 100n {vdd})
rswitch switch_in vdd_sw 20

* drive on the C1 node, with the squarer bench's source and load
vxin source 0 sin(0.45 {peak_mv/1000} 16meg)
rxin source xin 50
cxin xin 0 23p
xsquarer xin clk_raw vdd_sw 0 squarer
* wire estimate
cw_clk_raw clk_raw 0 10f
xflop1 clk_raw vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_raw vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xgate clk_raw vdd 0 0 vdd vdd y1 sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(vdd) v(xin) v(clk_raw)

foreach peak 100 150 200 250 300 350 400 450 500 550 600
  alterparam peak_mv = $peak
  reset
  tran 0.25n 3.4u 0 0.25n

  * 20 cycles from 2 us, as the squarer bench
  let period = 62.5n
  let window = 2u
  let half = v(vdd)[0]/2

  * XIN peak as it reaches the pin, over the same window
  let xin_top = 0
  let xin_bottom = 0
  meas tran xin_top max v(xin) from=$&window
  meas tran xin_bottom min v(xin) from=$&window
  let xin_peak_mv = 1000*(xin_top - xin_bottom)/2

  * Each cycle must show a rise, a fall and the next rise one period later, or duty reads 0.
  let edges = 0
  let high = 0
  let edge_first = -1
  meas tran edge_first when v(clk_raw)=$&half rise=1 from=$&window
  let edge_rise = edge_first
  if edge_first > window
    let edges = 1
  end
  repeat 20
    let edge_fall = -1
    let edge_next = -1
    meas tran edge_fall when v(clk_raw)=$&half fall=1 from=$&edge_rise
    meas tran edge_next when v(clk_raw)=$&half rise=1 from=$&edge_fall
    if edge_fall > edge_rise
      if edge_next > edge_fall
        if abs(edge_next - edge_rise - period) < period/4
          let edges = edges + 2
          let high = high + edge_fall - edge_rise
        end
      end
    end
    let edge_rise = edge_next
  end
  let duty_pct = 0
  if edges = 41
    let duty_pct = 100*high/(edge_rise - edge_first)
  end

  echo "xin_peak_mv_{$peak}mv = $&xin_peak_mv"
  echo "duty_pct_{$peak}mv = $&duty_pct"
  echo "duty_edges_{$peak}mv = $&edges"
end
.endc
.end
