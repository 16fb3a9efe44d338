Squarer duty cycle and 100 mV squaring

* standard cells of the qualifier's inputs
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd vdd 0 {vdd}
vsw sw_ctl 0 pwl(0 0 100n {vdd})
rsw sw_ctl vdd_sw 20
vsw_low sw_ctl_low 0 pwl(0 0 100n {vdd})
rsw_low sw_ctl_low vdd_sw_low 20

* 300 mV peak on the C1 node
vxin src 0 sin(0.45 0.3 16meg)
rxin src xin 50
cxin xin 0 23p
xsquarer xin clk_raw vdd_sw 0 squarer
* wire estimate
cw_clk_raw clk_raw 0 10f
xflop1 clk_raw vdd vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_raw vdd vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xgate clk_raw vdd 0 0 vdd vdd y1 sky130_fd_sc_hd__and2_1

* 100 mV peak, same load
vxin_low src_low 0 sin(0.45 0.1 16meg)
rxin_low src_low xin_low 50
cxin_low xin_low 0 23p
xsquarer_low xin_low clk_low vdd_sw_low 0 squarer
* wire estimate
cw_clk_low clk_low 0 10f
xflop1_low clk_low vdd vdd 0 0 vdd vdd q1_low sky130_fd_sc_hd__dfrtp_1
xflop2_low clk_low vdd vdd 0 0 vdd vdd q2_low sky130_fd_sc_hd__dfrtp_1
xgate_low clk_low vdd 0 0 vdd vdd y1_low sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save v(vdd) v(clk_raw) v(clk_low) i(vsw)
tran 0.25n 3.3u 0 0.25n

* bias settles in the first 2 us, then 20 cycles are measured
let period = 62.5n
let tstart = 2u
let half = v(vdd)[0]/2
let top = 0.9*v(vdd)[0]
let bottom = 0.1*v(vdd)[0]

* duty at 300 mV
let edges = 0
let high = 0
let first = -1
meas tran first when v(clk_raw)=$&half rise=1 from=$&tstart
let rise = first
if first > tstart
  let edges = 1
end
repeat 20
  let fall = -1
  let next = -1
  meas tran fall when v(clk_raw)=$&half fall=1 from=$&rise
  meas tran next when v(clk_raw)=$&half rise=1 from=$&fall
  if fall > rise
    if next > fall
      if abs(next - rise - period) < period/4
        let edges = edges + 2
        let high = high + fall - rise
      end
    end
  end
  let rise = next
end
let duty = 0
if edges = 41
  let duty = 100*high/(rise - first)
end
meas tran supply avg i(vsw) from=$&tstart to=$&rise
let squarer_ua = -1e6*supply

* full swing every cycle at 100 mV
let swings = 0
let rise = -1
meas tran rise when v(clk_low)=$&top rise=1 from=$&tstart
repeat 20
  let fall = -1
  let next = -1
  meas tran fall when v(clk_low)=$&bottom fall=1 from=$&rise
  meas tran next when v(clk_low)=$&top rise=1 from=$&fall
  if rise > tstart
    if fall > rise
      if next > fall
        if abs(next - rise - period) < period/4
          let swings = swings + 1
        end
      end
    end
  end
  let rise = next
end
let square_100mv_ok = 0
if swings = 20
  let square_100mv_ok = 1
end

echo "duty_pct = $&duty"
echo "duty_edges = $&edges"
echo "squarer_ua = $&squarer_ua"
echo "square_100mv_ok = $&square_100mv_ok"
echo "square_100mv_cycles = $&swings"
.endc
.end
