# lemxtalclock

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
A single NMOS sustains the crystal, a Vittoz-style regulator trims its current so that the
amplitude settles between 386 and 411 mV at every corner (top bench, drawn blocks extracted,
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
below come from the clean-clone CI run of 2026-12-26 on commit 5b22e0a (`.ci/run`, 02:32 to
03:15 UTC, exit 0), read from each configuration's `spec/values.csv` and bench logs. The commits
after it change documents, the top bench's time limit and the start-up benches' shared harness
only. Clean-clone runs on commit 7baf20a (03:35 to 04:19 UTC, 44.0 minutes, exit 0), on
cee68e7 (04:29 to 05:17 UTC, 48.3 minutes, exit 0) and on 830f320 (06:11 to 07:01 UTC,
48.9 minutes, exit 0) gave every figure of `spec/values.csv` the same. Every configuration
ends SIGNOFF PASS except `lemxtalclock`, which ends SIGNOFF OPEN on the one row in
`signoff/pending` that it holds (phase_noise_corners at ss_cold). In that run the amplifier,
regulator, squarer and powerdown are simulated from their extracted layouts (capacitance only). The ready comparator and the kit's standard cells in
the benches have no layout, so signoff labels most of these runs "schematic". Lines marked
otherwise name their own run. The crossings are in `doc/crossings.rst`.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| negative resistance at 16 MHz, start-up bias | at least 200 ohm | 294.6 | 268.6 | 312.6 | negres |
| amplifier bias within 5% after enable | at most 5 us | 1.39 | 1.80 | 1.13 | startup |
| amplifier bias within 5% after a second enable, lows of 0.3 to 1.2 us on en, worst (project) | at most 5 us | 1.34 | 1.69 | 1.11 | startup_again |
| arm after enable (project) | at most 3.2 us | 2.68 | 2.83 | 2.68 | startup |
| arm against the settled bias and detectors (project) | at least 10% later | 93.0 | 56.6 | 136.5 | startup |
| arm delay of the drawn powerdown alone (project) | 2.2 to 3.2 us | 2.68 | 2.83 | 2.68 | powerdown_alone (powerdown configuration, extracted) |
| stop floor, en falling to arm falling with clk_ok held high (project) | 0.4 to 1.5 us | 0.786 | 1.025 | 0.649 | powerdown_alone (powerdown configuration, extracted) |
| in-rush: charge in the first 1 us / largest 100 ns mean / peak (information) | none | 0.181 nC / 443 / 2324 uA | 0.049 nC / 241 / 1681 uA | 0.367 nC / 699 / 2799 uA | startup |
| xout servo undershoot after a 2 uA step | at most 20% | 2.22 | 0.89 | 1.41 | servo |
| qualified clock frequency, Q = 1,000 crystal | 15.9 to 16.3 MHz | 16.096 | 16.096 | 16.096 | top |
| steady XIN amplitude, peak | 300 to 600 mV | 397.2 | 385.9 | 410.6 | top |
| envelope ripple over the last 20 us | at most 5% | 0.0014 | 0.0018 | 0.0008 | top |
| envelope overshoot after the kick (project) | at most 10% | 0.0009 | 0.0010 | 0.0005 | top |
| running supply current, the qualifier's supply included as 360 kOhm | at most 250 uA at tt | 165.2 | | | top |
| xout trough, corner supply / 1.62 V (project) | at least 150 mV | 310.2 / 230.8 | 240.0 | 375.0 / 214.5 | top |
| lowest xin, corner supply / 1.62 V (project) | at least -300 mV | -84.2 / -81.7 | -8.9 | -153.5 / -153.0 | top |
| xout crest below vdd, corner supply / 1.62 V (project) | at least 250 mV | 581.4 / 482.5 | 492.5 | 669.7 / 467.3 | top |
| duty cycle at 300 mV | 45 to 55% | 50.03 | 48.91 | 50.18 | squarer |
| duty cycle over 30 mismatch samples | 45 to 55% | 49.31 to 50.82 | 47.97 to 49.88 | 49.28 to 50.79 | squarer |
| squarer current (project) | at most 45 uA | 6.45 | 2.03 | 37.07 | squarer |
| squarer full swing at 100 mV, 20 cycles, corner / 30 mismatch samples (project) | every cycle | yes / 30 of 30 | yes / 30 of 30 | yes / 30 of 30 | squarer |
| squarer ringing after a 2 mV step on xin, second peak against the first (project) | at most 10% | 0 | 0 | 0 | squarer_step (squarer configuration) |
| regulator law set point (project) | 360 to 440 mV | 405.0 | 406.6 | 410.9 | regulator_law |
| law set point over 20 mismatch samples (project) | 360 to 440 mV | 393.9 to 413.8 | 395.6 to 415.8 | 399.8 to 419.4 | regulator_law |
| vbp kicks after the first, ramp to 650 mV (project) | 0 | 0 | 0 | 0 | regulator_law (regulator configuration) |
| xout mean at start-up bias (project) | 700 to 900 mV | 800.3 | 720.4 | 880.3 | servo |
| xout mean over 20 mismatch samples (project) | 700 to 900 mV | 792.2 to 810.7 | 712.5 to 730.2 | 872.1 to 891.1 | servo |
| ready trip on a slow ramp (project) | 180 to 220 mV | 199.1 | 194.1 | 201.8 | ready_trip |
| ready trip over 10 mismatch samples (project) | 180 to 220 mV | 192.1 to 204.6 | 187.3 to 198.9 | 194.6 to 207.7 | ready_trip |
| ready hysteresis (project) | 10 to 60 mV | 35.8 | 27.7 | 38.7 | ready_trip |
| ready and clk_ok high with vref at 0 V (project) | never | 0 / 0 | 0 / 0 | 0 / 0 | vref_late |
| ready rises once vref arrives (project) | at least once | 1 | 1 | 1 | vref_late |
| XIN peak at the first ready, full-Q restart from 100 mV (project) | 180 to 220 mV | 193.2 (one rise) | | | restart |
| en to the first ready in that restart (information) / the model's figure | none | 198.9 / 203.5 us | | | restart / model |
| power-down supply current, analog macro | at most 0.5 uA at ff_hot | | | 0.00039 | powerdown |
| vref pin current in sleep (project) | at most 10 nA | | | 0.97 | powerdown |
| whole macro in sleep, vdd and vref, routed qualifier's gates included (project) | at most 0.5 uA | | | 0.0028 | macro_sleep (sleep configuration) |
| lowest pin when en falls on a running full-Q crystal, the qualifier released (project) | at least -300 mV | -35.9 | -28.2 | -59.9 | sleep_entry (sleep configuration) |
| clean stop: clk_out pulses shorter than 45% of a period, over 5 en falls (project) | 0 | 0 | 0 | 0 | clean_stop (sleep configuration) |
| clean stop: stops ended by clk_ok / latest last fall of clk_raw after en falls (project) | 5 / at most 300 ns | 5 / 147.5 ns | 5 / 154.0 ns | 5 / 146.2 ns | clean_stop (sleep configuration) |
| qualifier bench errors, Icarus and Verilator / unknowns after reset | 0 / 0 | 0 / 0 | | | logic |
| qualifier worst slack (slow and fast, 5% derate) / route violations | at least 0 ns / 0 | 0.135 ns / 0 | | | flow |
| clock gate's enable against clk_raw, worst slack (project) / whole synchronisers (project) | at least 0 ns / 2 | 0.474 ns / 2 | | | flow |
| enable to qualified clock from 1 mV, full Q, count 2048 (model) | at most 3 ms | 1.094 | 1.308 | 0.976 | model |
| model against transistor XIN amplitude at Q = 1,000 (model) | at most 10% | 0.12 | 8.60 | 3.12 | model |
| phase-noise floor at 1 MHz, both edges, a .noise estimate of the squarer's first stage on an ideal supply, not of the macro (model; the stretch row at tt and the project row at every corner judge this estimate) | at most -145 dBc/Hz | -148.6 | -137.6 (pending) | -146.0 | model |
| phase-noise floor at 1 MHz, rising edges only, the same estimate (model, information) | none | -145.6 | -134.6 | -143.0 | model |
| squarer duty at the model's steady amplitude / when clk_out is released (model, project) | 45 to 55% | 50.12 / 50.02 | 49.14 / 48.88 | 50.17 / 50.19 | model |

Blank cells were not run. ss_cold runs at 1.62 V, so its corner run is its low-supply run. The
phase-noise estimate is set by the squarer's first stage, which samples its own wideband noise
at each crossing. For a spectrum of clk_out, which counts both edges, that is
sigma^2 / (2 A^2 f0), and a user clocking on rising edges only sees 3 dB more. The estimate's
deck runs that stage on an ideal supply. In the macro the squarer runs on vdd_sw behind its
header, which lowers the first stage's gain at 16 MHz, and the estimate leaves this out. With
it the macro's floor misses the -145 dBc/Hz stretch goal at tt, so the stretch goal is not met,
although signoff prints its row as met on the estimate. No bench here gives the macro's own
figure. At ss_cold the first stage's pole falls near 6 MHz and even the estimate misses
-145 dBc/Hz, its best figure after three attempts (`doc/failures.rst`). Both misses stand in
`signoff/pending`. The model
samples the extracted amplifier and regulator, fits its negative resistance and current by an
elastic-net path over a basis library after the FFX method (scikit-learn's path, since the ffx
package takes only its own bases), and solves the crystal's envelope (`model/`,
`benches/model.py`). It reads the squarer's
duty from six runs of the extracted squarer between 100 and 600 mV of XIN. The datasheet,
`doc/datasheet.rst`, gives every figure with its source and run, the ports and their rules, the
operating conditions, the vref window, the in-rush and sleep currents, and the main curves.

The six planted faults are all caught in that run: the precharge gate on the wrong phase
(xout_mean, 626 mV at ff_hot in a signoff sim of the faulted copy), the reference's degeneration
resistor drawn twice as long (negative_resistance), the arm delay's serpentine drawn 520 um
instead of 250 um (powerdown configuration), and three in the qualifier (logic_bench): its
count compared one short, its counter without its asynchronous clear, and its ready
synchroniser without it.

Each drawn block has its own configuration in `signoff/` (SIGNOFF PASS in the same CI run,
zero DRC errors in KLayout and Magic and an LVS match in netgen), and its layout is drawn by
`layout/draw.py`. The longest runs of the core, the full-Q restart, the late vref, the top
bench at 1.62 V and the sleep benches, have configurations of their own too (`restart`,
`vref_late`, `low_supply`, `sleep`), so that CI starts them at once beside `lemxtalclock`.
Areas from that run: amplifier 4197 um2, regulator 26107 um2, squarer 2528 um2, powerdown
21472 um2.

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
| en | input | 1 runs the oscillator, 0 stops the clock cleanly and then powers the core down and clears the qualifier. en must be held low for at least 100 ns after vdd is valid, because en low, through arm, is the qualifier's only clear. To restart, en must stay low until the core has stopped (at most 1.1 us, the stop floor), because a shorter low is ignored once the clock is released. Before the release the core stops at once, and a low of 0.1 us or more restarts it as from power-up. Tying en to vdd is not allowed. |
| vref | input | amplitude-ready threshold, 200 mV through 10 kOhm |
| count_select[2:0] | input | release after 16 << count_select cycles (16 to 2048) |
| clk_out | output | qualified clock, low until released |
| clk_ok | output | 1 while the clock gate is open, from the falling edge of clk_raw before the first clk_out pulse to the falling edge after the last |

Inside the macro, `clk_raw` and `ready` go to the qualifier, `vdd_sw` is the supply that
powerdown switches for the squarer, the comparator and the servo reference, and `vdd_logic` is
the qualifier's own supply behind a header that powerdown opens while the core runs. `arm`
rises 2.7 to 2.8 us after en (powerdown_alone bench, extracted, CI run of the results table),
once the bias and the detectors have settled, and it is both the gate that lets ready rise and
the qualifier's clear, so that no flop leaves reset before its supply is up. The qualifier also
takes en itself, through a two-flop synchroniser, to close its clock gate when en falls. clk_out
and clk_ok are clamped low while the core is stopped.

## Operation

When en rises, the regulator starts at zero amplitude and gives the amplifier its largest
current (about 265 uA at tt on the startup bench, extracted blocks, CI run of the results
table). For about 1.9 us (powerdown_alone runs on the extracted block while it was designed,
outside CI) the precharge shorts xin to xout and Rb, so the gate lands on its bias at once. The
amplitude then grows. The regulator's own peak detector, on a capacitive divider of xin, is
weighed against a replica at vref, and a gain stage drives a weak-inversion law that cuts the
amplifier current until the amplitude sits near 400 mV. The vbp kick that speeds the start fires
once, and a latch then holds it off until the next enable. A slow servo holds the xout mean at
0.443 vdd, so the drain keeps its headroom at 1.62 V. ready rises when the ready comparator's
detector passes vref, and only while vref itself is present. The qualifier then counts 16 <<
count_select cycles of clk_raw and opens its gate during a low phase, so clk_out starts with a
whole pulse.

When en falls, the core first stops the clock cleanly. The qualifier synchronises en, takes the
gate's enable low, and its clock gate (the kit's sky130_fd_sc_hd__dlclkp_1) closes at the next
falling edge of clk_raw, so the last clk_out pulse is a whole high phase. clk_ok falls at that
edge, 1.5 to 2.5 cycles after en, and powerdown then stops the core. If the crystal has died and
clk_ok never falls, an RC floor of 0.65 to 1.03 us (powerdown_alone, extracted) stops it anyway.
Once the core stops, the clamps hold vbp at vdd and xin, xout, clk_raw, ready, clk_out and clk_ok
at vss, vdd_sw and vdd_logic switch off, and the xin-to-xout switch closes, so the crystal's
motional current, which runs on for about a millisecond at full Q, circulates in that short
instead of swinging the pins below vss. The ready comparator's vref tap opens with vdd_sw, and
arm falls and clears the qualifier. A small nfet empties vdd_sw, and while it is off the
regulator holds its kick sense, reference, gain stage and kick latch low, so the next enable
starts as the first one after power-up did.

## Set-up and use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the qualifier for co-simulation, draws and extracts the blocks, and runs the top bench at tt, printing its figures |
| `make test` | what CI runs: the build, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |

Other targets: `make restart` runs the full-Q restart bench alone at tt (about 20 minutes),
`make logic` the qualifier's bench, `make flow` the stock OpenROAD flow on the qualifier (about
2 minutes), `make layout` the GDS of the drawn blocks in `build/gds`, `make crossings` the
crossings of `doc/crossings.rst` (about 12 minutes on eight cores), `make low-times` the start-up
bias after lows on en from 0.1 to 10 us at every corner (about 8 minutes), `make vref-window` the ready
trip at every corner and the top bench at tt with vref at 190 and 210 mV (about 15 minutes), and
`make datasheet` the sweeps and plots of the datasheet's curves (about 25 minutes, two runs at a
time). CI runs the first four inside `signoff run`.

CI calls `.ci/run`, which installs the Python packages in `requirements.txt` and the Debian
packages it needs, then runs `make test`, which starts pytest beside `signoff run` on every
configuration. The other configurations run at nice 10, so that the full-Q restart, the longest
single ngspice run (30.9 minutes in the run above), keeps a core. That run took 43.3 minutes on
eight cores, over the specification's aim of 30 minutes, and `lemxtalclock` ended last. Its top
runs took up to 37 minutes each, where the same bench at tt took 14.0 minutes on commit 8f0decf,
before the restart repair, and 14.5 minutes on this one, the two side by side on an otherwise idle
machine (03:16 UTC). Runs of the same configurations on 2026-12-25 took 24.8 to 25.1 minutes,
so most of the difference is the machine, not the design (`doc/failures.rst`).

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
| rtl | `clock_qualifier.sv`, and in `sim/` our simulation models of the two kit cells that it instantiates |
| benches | ngspice decks, the model's deck templates in `model_decks/`, the bench crystal, the co-simulation wrapper and its include, the measurement scripts of the top, step, sleep and clean stop benches, the macro sleep bench, and the qualifier's bench in `logic/` |
| flow | the ORFS configuration and script for the qualifier, and the writer of its routed gate-level netlist in the kit's SPICE cells |
| signoff | `lemxtalclock.toml`, `restart.toml`, `vref_late.toml`, `low_supply.toml` and `sleep.toml` with the core's cells, benches and a copy of the locked corners shared in `include/`, one configuration a drawn block, the specification's limits, and `pending` |
| sweeps | the crossings and datasheet configurations, run outside CI |
| model | the model: sample files, the elastic-net fit, active learning, envelope, and the bench's simulation side |
| doc | the datasheet, design review, design failures, crossings, and the plots with their script |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
