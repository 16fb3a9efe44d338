* lemxtalclock top bench: whole core and co-simulated qualifier, Q = 1,000 crystal kicked to 200 mV

.include $ROOT/cells/xtal_core.spice

.include $ROOT/benches/crystal.spice

* supply, enable and reference
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k
vref_source vref_source 0 0.2
rref vref_source vref 10k

* core
xcore xin xout en vref clk_raw ready vdd 0 xtal_core

* crystal, loads and pins
* The kick rings the motional arm at 10 ns, while powerdown still clamps the pins; 30 V in
* series with 248.7 fF leaves about 200 mV on xin once the precharge lets go.
xcrystal xin xout crystal q=1000 kick_v=30 kick_t=10n
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

* qualifier, co-simulated in Icarus
* Bridges switch at vdd/2 with explicit 10 ps delays, since XSPICE defaults to 1 ns. The
* qualifier's outputs take 1 ns, longer than the 0.5 ns analog step: Icarus cannot step back,
* and a shorter delay makes d_cosim cut steps that ngspice may then reject (time reversal).
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model qualifier d_cosim simulation="ivlng" sim_args=["$ROOT/build/clock_qualifier_cosim.vvp"] delay=1n
vselect select 0 0
aadc [en clk_raw ready select select select] [en_d clk_raw_d ready_d select2_d select1_d select0_d] to_digital
aqualifier [en_d clk_raw_d ready_d select2_d select1_d select0_d] [clk_out_d clk_ok_d] qualifier
adac [clk_out_d clk_ok_d] [clk_out clk_ok] to_analog

* qualifier input pins
* three flop and gate inputs of the standard-cell library, about 2 fF each
cclk clk_raw 0 6f
cready ready 0 2f
cclk_out clk_out 0 10f

.control
set num_threads=1
save v(xin) v(xout) v(clk_raw) v(clk_out) v(ready) i(vsupply) @m.xcore.xamplifier.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 100u
let xin = v(xin)
let xout = v(xout)
let clk_raw = v(clk_raw)
let clk_out = v(clk_out)
let ready = v(ready)
let isupply = -i(vsupply)
let iamp = @m.xcore.xamplifier.xm1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata top_waves.txt xin xout clk_raw clk_out ready isupply iamp
.endc
.end
