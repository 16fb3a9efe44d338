Squarer duty cycle at 300 mV and full swing at 100 mV

* The qualifier's input cells load clk_raw. signoff drops this include and supplies the
* standard cells itself, and the line is kept for runs outside signoff.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
* vdd_sw ramps up at t = 0 through an estimated 20 Ohm of power switch, so the bias starts from 0 V
vdd vdd 0 {vdd}
vswitch switch_in 0 pwl(0 0 100n {vdd})
rswitch switch_in vdd_sw 20
vswitch_low switch_in_low 0 pwl(0 0 100n {vdd})
rswitch_low switch_in_low vdd_sw_low 20

* 300 mV peak on the C1 node
vxin source 0 sin(0.45 0.3 16meg)
rxin source xin 50
cxin xin 0 23p
xsquarer xin clk_raw vdd_sw 0 squarer
* wire estimate
cw_clk_raw clk_raw 0 10f
xflop1 clk_raw vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_raw vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xgate clk_raw vdd 0 0 vdd vdd y1 sky130_fd_sc_hd__and2_1

* 100 mV peak, same load
vxin_low source_low 0 sin(0.45 0.1 16meg)
rxin_low source_low xin_low 50
cxin_low xin_low 0 23p
xsquarer_low xin_low clk_low vdd_sw_low 0 squarer
* wire estimate
cw_clk_low clk_low 0 10f
xflop1_low clk_low vdd vdd 0 0 vdd vdd q1_low sky130_fd_sc_hd__dfrtp_1
xflop2_low clk_low vdd vdd 0 0 vdd vdd q2_low sky130_fd_sc_hd__dfrtp_1
xgate_low clk_low vdd 0 0 vdd vdd y1_low sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(vdd) v(clk_raw) v(clk_low) i(vswitch)
tran 0.25n 3.4u 0 0.25n

* The bias settles within 1 us of power-up. 20 cycles are measured from 2 us.
let period = 62.5n
let window = 2u
let half = v(vdd)[0]/2
let top = 0.9*v(vdd)[0]
let bottom = 0.1*v(vdd)[0]

* duty at 300 mV
* Each cycle must show a rise, a fall and the next rise one period later, or duty_pct reads 0.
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
let supply_mean = 0
meas tran supply_mean avg i(vswitch) from=$&window to=3.3u
let squarer_ua = -1e6*supply_mean

* full swing every cycle at 100 mV
* A cycle counts when clk_low rises through 90% of vdd, falls through 10% and rises again one period later.
let swings = 0
let swing_rise = -1
meas tran swing_rise when v(clk_low)=$&top rise=1 from=$&window
repeat 20
  let swing_fall = -1
  let swing_next = -1
  meas tran swing_fall when v(clk_low)=$&bottom fall=1 from=$&swing_rise
  meas tran swing_next when v(clk_low)=$&top rise=1 from=$&swing_fall
  if swing_rise > window
    if swing_fall > swing_rise
      if swing_next > swing_fall
        if abs(swing_next - swing_rise - period) < period/4
          let swings = swings + 1
        end
      end
    end
  end
  let swing_rise = swing_next
end
let square_100mv_ok = 0
if swings = 20
  let square_100mv_ok = 1
end

echo "duty_pct = $&duty_pct"
echo "duty_edges = $&edges"
echo "squarer_ua = $&squarer_ua"
echo "square_100mv_ok = $&square_100mv_ok"
echo "square_100mv_cycles = $&swings"
.endc
.end
