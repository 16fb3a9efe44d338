* lemxtalclock top-level harness: supply, enable, core, loads and the co-simulated qualifier

.include $ROOT/cells/xtal_core.spice

* supply and enable
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k

* reference through its pin resistance, the source itself in each deck
rref vref_source vref 10k

* core
xcore xin xout en vref clk_raw ready arm vdd_logic clk_out clk_ok vdd 0 amplifier_ground xtal_core
vamplifier amplifier_ground 0 0

* loads and pins
cload_in xin 0 20p
cpin_in xin 0 2p
cload_out xout 0 20p
cpin_out xout 0 2p

* qualifier, co-simulated in Icarus
* Its clear comes from arm, so that no flop leaves reset before vdd_logic is up.
* Bridges switch at vdd/2 with explicit 10 ps delays, since XSPICE defaults to 1 ns. The
* qualifier's outputs take 1 ns, longer than the 0.5 ns analog step: Icarus cannot step back,
* and a shorter delay makes d_cosim cut steps that ngspice may then reject (time reversal).
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model qualifier d_cosim simulation="ivlng" sim_args=["$ROOT/build/clock_qualifier_cosim.vvp"] delay=1n
vselect select 0 0
aadc [arm clk_raw ready select select select] [arm_d clk_raw_d ready_d select2_d select1_d select0_d] to_digital
aqualifier [arm_d clk_raw_d ready_d select2_d select1_d select0_d] [clk_out_d clk_ok_d] qualifier
adac [clk_out_d clk_ok_d] [clk_out clk_ok] to_analog

* qualifier input pins
* three flop and gate inputs of the standard-cell library, about 2 fF each
cclk clk_raw 0 6f
cready ready 0 2f
cclk_out clk_out 0 10f

* qualifier supply behind powerdown's header, about 5 uA while clocked
rlogic vdd_logic 0 360k
clogic vdd_logic 0 1p
