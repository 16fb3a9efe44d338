* lemxtalclock restart run: full-Q crystal still ringing at 100 mV when en rises

.include $ROOT/benches/crystal.spice
.include $ROOT/benches/top_harness.spice

* reference
vref_source vref_source 0 0.2

* crystal
* The kick rings the motional arm at 10 ns, while powerdown still clamps the pins. The full-Q
* arm's reactance is 50 times the top bench's, so 750 V leaves about 100 mV on xin.
xcrystal xin xout crystal q=50000 kick_v=750 kick_t=10n

* Trapezoidal integration here, not the configuration's gear: at a 0.5 ns step gear damps a
* full-Q crystal to about half its Q, while trap keeps it within 0.2% of a 0.1 ns reference.
* A 1 ns step runs a third faster on the extracted blocks than 0.5 ns and gives the same xin
* envelope within 0.05 mV over the first 40 us.
.option method=trap

.control
set num_threads=1
save v(en) v(xin) v(xout) v(clk_raw) v(clk_out) v(ready) i(vsupply) i(vamplifier)
shell date +%s.%N | tee clock_start.txt
tran 1n 400u
shell date +%s.%N | tee clock_stop.txt
let en = v(en)
let xin = v(xin)
let xout = v(xout)
let clk_raw = v(clk_raw)
let clk_out = v(clk_out)
let ready = v(ready)
let isupply = -i(vsupply)
let iamp = i(vamplifier)
set wr_singlescale
set wr_vecnames
wrdata top_waves.txt en xin xout clk_raw clk_out ready isupply iamp
.endc
.end
