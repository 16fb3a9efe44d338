* lemxtalclock model squarer noise: first stage driven from a 50 ohm source, on an ideal supply.
* In the macro the squarer runs on vdd_sw behind its header, which lowers the first stage's
* gain at 16 MHz; this deck leaves that out.
.include {{header}}
.include {{netlist}}
.include {{first_stage}}
.temp {{temp}}
* KLU breaks .noise
.option sparse

vsupply vdd 0 {{vdd}}
vdrive drive 0 dc {{mean}} ac 1
rdrive drive xin 50
cxin xin 0 23p
xsquarer xin clk_raw vdd 0 out2 squarer_first
cclk clk_raw 0 6f

* The later stages sit at their trip points too, and couplings back from out2 and clk_raw
* would close a loop through them. Both are held at AC ground by capacitors that leave their DC
* free, so the first stage alone is seen, loaded by the second stage's gates. That load then
* lacks its Miller part, which leaves out1 a wider band and the noise a little pessimistic.
chold_out2 out2 0 1u
chold_clk clk_raw 0 1u

.control
set num_threads=1
ac lin 1 {{frequency}} {{frequency}}
let first_gain = abs(v(xsquarer.out1)/v(xin))
print first_gain
noise v(xsquarer.out1) vdrive dec 20 1e5 1e11
setplot noise2
let first_output_v2 = onoise_total^2
print first_output_v2
.endc
.end
