* lemxtalclock top bench: whole core and co-simulated qualifier, Q = 1,000 crystal kicked to 200 mV

.include $ROOT/benches/crystal.spice
.include $ROOT/benches/top_harness.spice

* reference
vref_source vref_source 0 0.2

* crystal
* The kick rings the motional arm at 10 ns, while powerdown still clamps the pins; 30 V in
* series with 248.7 fF leaves about 200 mV on xin once the precharge lets go.
xcrystal xin xout crystal q=1000 kick_v=30 kick_t=10n
* Gear integration at the 0.5 ns step damps the crystal as if it had 1 ohm more motional
* resistance, 3% of the 40 ohm.

.control
set num_threads=1
save v(en) v(xin) v(xout) v(clk_raw) v(clk_out) v(ready) i(vsupply) i(vamplifier)
tran 0.5n 100u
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
