# lemxtalclock

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
A single NMOS sustains the crystal, a Vittoz-style regulator trims its current so that the
amplitude settles between 386 and 412 mV at every corner (top bench, drawn blocks extracted,
CI run below),
a self-biased inverter squares the XIN sine,
and a SystemVerilog qualifier releases the clock only after the amplitude has been good for a programmed number of cycles. It
runs from one 1.62 to 1.98 V supply between -40 and 85 C and sleeps below 0.5 uA.

```
             +--------------------------- xtal_core ----------------------------+
  xin ---+---|--+-> amplifier (NMOS, PMOS source, Rb, xout servo) <-- vbp --+    |
         |   |  |       |                                                   |    |
 crystal |   |  |      xout            regulator (Vittoz loop, kick latch) -+    |
         |   |  |                                                                |
  xout --+---|--+-> squarer ------------------------------> clk_raw              |
             |  +-> ready_comparator (detector, replica) <-- vref, arm           |
             |                     |                                             |
  en --------|-> powerdown (vdd_sw, vdd_logic header, clamps, sleep short,       |
             |              precharge, arm delay)                                |
             +------------------|---------|--------------|-----------|-----------+
                                v ready   v arm          v clk_raw   v vdd_logic
                      clock_qualifier (count_select) --> clk_out, clk_ok (clamped low in sleep)
```

## Results

The amplitude is set by a peak detector on a divider of xin weighed against a vref replica,
with a gain stage ahead of a weak-inversion law, so it is flat over temperature. The figures
below come from the clean-clone CI run of 2026-12-25 on commit 1ad834c (`.ci/run`, 02:20 to
02:45 UTC, exit 0, SIGNOFF PASS for every configuration: `lemxtalclock`, `restart`, `vref_late`,
`low_supply`, and the amplifier, regulator, squarer and powerdown), read from their
`spec/values.csv` and bench logs. Every figure that the 2026-12-24 run of 23:57 UTC also made
is the same in both, apart from wall times. In that run the amplifier,
regulator, squarer and powerdown are simulated from their extracted layouts (capacitance
only). The ready comparator and the qualifier's standard cells have no layout, so signoff
labels most of these runs "schematic". Lines marked otherwise name their own run. The
crossings are in `doc/crossings.rst`.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| negative resistance at 16 MHz, start-up bias | at least 200 ohm | 291.1 | 269.1 | 323.9 | negres |
| amplifier bias within 5% after enable | at most 5 us | 1.41 | 1.88 | 1.13 | startup |
| macro peak supply current after enable (information, signoff sim at 18:52 UTC) | none | 1209 uA | 797 uA | 1581 uA | startup |
| xout servo undershoot after a 2 uA step | at most 20% | 2.22 | 0.89 | 1.41 | servo |
| qualified clock frequency, Q = 1,000 crystal | 15.9 to 16.3 MHz | 16.096 | 16.096 | 16.096 | top |
| steady XIN amplitude, peak | 300 to 600 mV | 397.2 | 385.8 | 411.6 | top |
| envelope ripple over the last 20 us | at most 5% | 0.0017 | 0.0025 | 0.0011 | top |
| envelope overshoot after the kick (project) | at most 10% | 0.0012 | 0.0015 | 0.0007 | top |
| running supply current | at most 250 uA at tt | 159.2 | | | top |
| xout trough, corner supply / 1.62 V (project) | at least 150 mV | 310.5 / 231.0 | 240.3 | 374.8 / 215.0 | top |
| lowest xin, corner supply / 1.62 V (project) | at least -300 mV | -84.2 / -81.6 | -8.8 | -155.3 / -153.3 | top |
| xout crest below vdd, corner supply / 1.62 V (project) | at least 250 mV | 581.9 / 483.3 | 493.1 | 668.6 / 467.4 | top |
| duty cycle at 300 mV | 45 to 55% | 49.94 | 48.63 | 50.25 | squarer |
| duty cycle over 30 mismatch samples | 45 to 55% | 49.18 to 51.30 | 47.29 to 50.31 | 49.48 to 51.45 | squarer |
| squarer current (project) | at most 45 uA | 5.35 | 1.88 | 29.11 | squarer |
| squarer full swing at 100 mV, 20 cycles, corner / 30 mismatch samples (project) | every cycle | yes / 30 of 30 | yes / 30 of 30 | yes / 30 of 30 | squarer |
| regulator law set point (project) | 360 to 440 mV | 404.7 | 406.3 | 410.6 | regulator_law |
| law set point over 20 mismatch samples (project) | 360 to 440 mV | 390.5 to 416.1 | 392.5 to 417.9 | 395.9 to 422.0 | regulator_law |
| xout mean at start-up bias (project) | 700 to 900 mV | 800.3 | 720.4 | 880.3 | servo |
| xout mean over 20 mismatch samples (project) | 700 to 900 mV | 792.2 to 810.7 | 712.5 to 730.2 | 872.1 to 891.1 | servo |
| ready trip on a slow ramp (project) | 180 to 220 mV | 199.4 | 194.4 | 202.1 | ready_trip |
| ready trip over 10 mismatch samples (project) | 180 to 220 mV | 190.3 to 203.1 | 186.1 to 197.6 | 192.7 to 206.5 | ready_trip |
| ready hysteresis (project) | 10 to 60 mV | 35.7 | 27.7 | 38.7 | ready_trip |
| ready and clk_ok high with vref at 0 V (project) | never | 0 / 0 | 0 / 0 | 0 / 0 | vref_late |
| ready rises once vref arrives (project) | at least once | 1 | 1 | 1 | vref_late |
| XIN peak at the first ready, full-Q restart from 100 mV (project) | 180 to 220 mV | 193.6 (one rise) | | | restart |
| en to the first ready in that restart (information) / the model's figure | none | 197.2 / 205.6 us | | | restart / model |
| power-down supply current | at most 0.5 uA at ff_hot | | | 0.00036 | powerdown |
| qualifier bench errors, Icarus and Verilator / unknowns after reset | 0 / 0 | 0 / 0 | | | logic |
| qualifier worst slack (slow and fast, 5% derate) / route violations | at least 0 ns / 0 | 0.187 ns / 0 | | | flow |
| enable to qualified clock from 1 mV, full Q, count 2048 (model) | at most 3 ms | 1.124 | 1.408 | 0.987 | model |
| model against transistor XIN amplitude at Q = 1,000 (model) | at most 10% | 0.30 | 0.40 | 2.50 | model |
| phase-noise floor at 1 MHz, a .noise estimate (model, stretch) | at most -145 dBc/Hz | -133.8 | | | model |
| squarer duty at the model's steady amplitude / when clk_out is released (model, project) | 45 to 55% | 49.95 / 49.99 | 48.62 / 48.81 | 50.16 / 50.27 | model |

Blank cells were not run. ss_cold runs at 1.62 V, so its corner run is its low-supply run. The
phase-noise row is a stretch row, printed and gating nothing, and
it misses by about 11 dB, mostly from the squarer's sampled wideband noise. The model samples
the extracted amplifier and regulator, fits its negative resistance and current with ffx, and
solves the crystal's envelope (`model/`, `benches/model.py`). It reads the squarer's duty from
six runs of the extracted squarer between 100 and 600 mV of XIN, at its steady amplitude and
at the amplitude when clk_out is released (267 mV at tt). Each corner's model bench took 4.4
to 4.6 minutes in that run, by its folder's time stamps. The datasheet, `doc/datasheet.rst`, gives every figure with its
source and run, the ports and their rules, the operating conditions, the in-rush and power-down
currents, and the main curves.

The four planted faults are all caught in that run: the precharge gate on the wrong phase
(xout_mean), the reference's degeneration resistor drawn twice as long (negative_resistance,
151 to 196 ohm, which also moves the model's Rneg from 286 to 158 ohm and its time to clock
from 1.12 to 2.40 ms at tt in one signoff sim of the faulted copy), the arm delay's serpentine
drawn short (powerdown configuration), and the qualifier's count compared one short
(logic_bench).

Each drawn block has its own configuration in `signoff/` (SIGNOFF PASS in the same CI run,
zero DRC errors in KLayout and Magic and an LVS match in netgen), and its layout is drawn by
`layout/draw.py`. The longest runs of the core, the full-Q restart, the late vref and the top
bench at 1.62 V, have configurations of their own too (`restart`, `vref_late`, `low_supply`),
so that CI starts them at once beside `lemxtalclock`. Areas from that run: amplifier 4197 um2, regulator 20414 um2, squarer 1275 um2,
powerdown 12157 um2.

| amplifier | regulator | squarer | powerdown |
|---|---|---|---|
| ![amplifier](doc/plots/layout_amplifier.png) | ![regulator](doc/plots/layout_regulator.png) | ![squarer](doc/plots/layout_squarer.png) | ![powerdown](doc/plots/layout_powerdown.png) |

Only the last line of `signoff run` decides: only SIGNOFF PASS is signed off. The project ends
SIGNOFF OPEN while any row stands in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vss_amplifier | supply | the sustaining amplifier's ground, joined to vss outside the core |
| xin, xout | analog | crystal pins, each with 20 pF to ground and a 2 pF pin outside the core |
| en | input | 1 runs the oscillator, 0 powers it down and clears the qualifier. en must be held low for at least 100 ns after vdd is valid, because en low is the qualifier's only clear. Tying en to vdd is not allowed. |
| vref | input | amplitude-ready threshold, 200 mV through 10 kOhm |
| count_select[2:0] | input | release after 16 << count_select cycles (16 to 2048) |
| clk_out | output | qualified clock, low until released |
| clk_ok | output | 1 once clk_out is released |

Inside the macro, `clk_raw` and `ready` go to the qualifier, `vdd_sw` is the supply that
powerdown switches for the squarer, the comparator and the servo reference, and `vdd_logic` is
the qualifier's own supply behind a header that powerdown opens with en. `arm` rises 2.5 to 2.8 us
after en (powerdown_alone bench, extracted), once the bias and the detectors have settled, and
it is both the gate that lets ready rise and the qualifier's clear, so that no flop leaves reset
before its supply is up. clk_out and clk_ok are clamped low while en is low.

## Operation

When en rises, the regulator starts at zero amplitude and gives the amplifier its largest
current (about 265 uA at tt on the startup bench, extracted blocks). For about 1.9 us the
precharge shorts xin to xout and Rb, so the gate lands on its bias at once. The amplitude then
grows. The regulator's own peak detector, on a capacitive divider of xin, is weighed against a
replica at vref, and a gain stage drives a weak-inversion law that cuts the amplifier current
until the amplitude sits near 400 mV. The vbp kick that speeds the start fires once, and a
latch then holds it off until the next enable. A slow servo holds the xout mean at 0.443 vdd,
so the drain keeps its headroom at 1.62 V. ready rises when the ready comparator's detector
passes vref, and only while vref itself is present. The qualifier then counts
16 << count_select cycles of clk_raw and opens its gate during a low phase, so clk_out starts
with a whole pulse.

When en falls, the clamps hold vbp at vdd and xin, xout, clk_raw, ready, clk_out and clk_ok at
vss, vdd_sw and vdd_logic switch off, and the xin-to-xout switch closes, so the crystal's
motional current, which runs on for about a millisecond at full Q, circulates in that short
instead of swinging the pins below vss. The ready comparator's vref tap opens with vdd_sw. arm
falls at once and clears the qualifier, and powerdown clamps clk_raw, so the last pulse of the
macro can still be short. Move the system clock off clk_out before clearing en.

## Set-up and use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the qualifier for co-simulation, draws and extracts the blocks, and runs the top bench at tt, printing its figures |
| `make test` | what CI runs: the build, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |

Other targets: `make restart` runs the full-Q restart bench alone at tt (about 20 minutes),
`make logic` the qualifier's bench, `make flow` the stock OpenROAD flow on the qualifier (about
2 minutes), `make layout` the GDS of the drawn blocks in `build/gds`, `make crossings` the
crossings of `doc/crossings.rst` (about 12 minutes on eight cores), `make vref-window` the ready
trip at every corner and the top bench at tt with vref at 190 and 210 mV (about 15 minutes), and
`make datasheet` the sweeps and plots of the datasheet's curves (about 25 minutes, two runs at a
time). CI runs the first four inside `signoff run`.

CI calls `.ci/run`, which installs the Python packages in `requirements.txt` and the Debian
packages it needs, then runs `make test`, which starts pytest beside `signoff run` on every
configuration. The other configurations run at nice 10, so that the full-Q restart, the longest
single ngspice run (22.4 minutes in the run above), keeps a core. That run took 25.0 minutes
on eight cores, against the specification's aim of 30 minutes, and the runs of 02:49 UTC (commit
f266514) and 03:25 UTC (commit a4abd33), each exit 0 with SIGNOFF PASS on every configuration and
the same figures, took 25.6 and 24.9.

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus co-simulation
libraries, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 PDK
under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command, which judges every figure
against the specification's limits.

## Files

| folder | contents |
|---|---|
| cells | one hand-written subcircuit a block, and `xtal_core.spice`, which wires them |
| layout | `draw.py` and one drawing script a block, the device functions, the finger merge for the core's benches, and the plot script |
| rtl | `clock_qualifier.sv` |
| benches | ngspice decks, the bench crystal, the co-simulation wrapper, the measurement scripts of the top, step and sleep benches, the macro sleep bench, and the qualifier's bench in `logic/` |
| flow | the ORFS configuration and script for the qualifier, and the writer of its routed gate-level netlist in the kit's SPICE cells |
| signoff | `lemxtalclock.toml`, `restart.toml`, `vref_late.toml`, `low_supply.toml` and `sleep.toml` with the core's cells, benches and a copy of the locked corners shared in `include/`, one configuration a drawn block, the specification's limits, and `pending` |
| sweeps | the crossings and datasheet configurations, run outside CI |
| model | the model: sample files, ffx fit, active learning, envelope, and the bench's simulation side |
| doc | the datasheet, design review, design failures, crossings, and the plots with their script |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
