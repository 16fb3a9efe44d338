# lemxtalclock

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
A single NMOS sustains the crystal, a Vittoz regulator trims its current so that the amplitude
settles near 430 mV at tt (top bench, schematic), a self-biased inverter squares the XIN sine,
and a SystemVerilog qualifier releases the clock only after the amplitude has been good for a programmed number of cycles. It
runs from one 1.62 to 1.98 V supply between -40 and 85 C and sleeps below 0.5 uA.

```
             +--------------------------- xtal_core ----------------------------+
  xin ---+---|--+-> amplifier (NMOS, PMOS source, Rb, xout servo) <-- vbp --+    |
         |   |  |       |                                                   |    |
 crystal |   |  |      xout            regulator (Vittoz loop, start-up) ---+    |
         |   |  |                                                                |
  xout --+---|--+-> squarer ------------------------------> clk_raw              |
             |  +-> ready_comparator (detector, replica) <-- vref, arm           |
             |                     |                                             |
  en --------|-> powerdown (vdd_sw, clamps, precharge, arm delay)                |
             +---------------------|-------------------------|-------------------+
                                   v ready                   v clk_raw
                         clock_qualifier (count_select) --> clk_out, clk_ok
```

## Results

The amplitude is now set by a peak detector on a divider of xin weighed against a vref replica,
with a gain stage ahead of a weak-inversion law, so it is flat over temperature. The figures
below come from `signoff sim signoff/lemxtalclock.toml BENCH --corner CORNER` runs of
2026-12-24 on the committed circuits, with the powerdown block extracted and the amplifier,
regulator, squarer and ready comparator as schematics, except where a line says otherwise. The
final CI run of this change was not run in this session, so `spec/values.csv` of the next CI
run is the reference. The crossings are in `doc/crossings.rst`.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| negative resistance at 16 MHz, start-up bias | at least 200 ohm | 296.0 | 270.7 | 326.9 | negres |
| amplifier bias within 5% after enable | at most 5 us | 1.23 | 1.62 | 0.99 | startup |
| amplifier peak current after enable (information) | none | 462 uA | 293 uA | 689 uA | startup |
| qualified clock frequency, Q = 1,000 crystal | 15.9 to 16.3 MHz | 16.096 | 16.096 | 16.096 | top |
| steady XIN amplitude, peak | 300 to 600 mV | 389.9 | 380.9 | 402.3 | top |
| envelope ripple over the last 20 us | at most 5% | 0.0014 | 0.0024 | 0.0010 | top |
| envelope overshoot after the kick (project) | at most 10% | 0.0005 | 0.0013 | 0.0007 | top |
| running supply current | at most 250 uA at tt | 154.1 | 143.1 | 182.2 | top |
| xout trough at 1.62 V (project) | at least 150 mV | 243.1 | 249.9 | 228.5 | top |
| lowest xin (project) | at least -300 mV | -72.3 | -1.0 | -140.2 | top |
| regulator law set point (project) | 360 to 440 mV | 395.5 | 399.1 | 399.4 | regulator_law |
| law set point over 20 mismatch samples (project) | 360 to 440 mV | 387.2 to 403.6 | 391.2 to 407.7 | 391.1 to 407.2 | regulator_law |
| ready trip on a slow ramp (project) | 180 to 220 mV | 199.4 | 194.4 | | ready_trip |
| ready trip over 10 mismatch samples (project) | 180 to 220 mV | | 186.1 to 197.6 | | ready_trip |
| xout mean over 20 mismatch samples (project) | 700 to 900 mV | 792.7 to 819.6 | 712.8 to 739.0 | 872.8 to 900.0 | servo |
| ready and clk_ok with vref missing (project) | never high | 0 | 0 | | vref_late |
| power-down supply current | at most 0.5 uA at ff_hot | | | 0.0004 | powerdown |

Blank cells were not run in this session. The top runs above had the squarer's first cut with
stacked first-stage devices. The amplifier and regulator were drawn last, and their extracted
runs are in their own configurations (`signoff/amplifier.toml`, `signoff/regulator.toml`, both
SIGNOFF PASS with zero DRC errors and an LVS match). The whole core on extracted blocks had not
finished when this session ended.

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

Inside the core, `clk_raw` and `ready` go to the qualifier, `vdd_sw` is the supply that powerdown
switches for the squarer, the comparator and the servo reference, and `arm` (from powerdown) lets
ready rise only 2.2 to 3.2 us after en (2.6 us at tt), once the bias and the detector have
settled. These times, and the precharge times below, come from a copy of the startup bench that
also saved arm and the precharge gate, run at each corner on the schematic.

## Operation

When en rises, the regulator starts at zero amplitude and gives the amplifier its largest
current (289 uA at tt on the startup bench). For 1.5 to 2.1 us (1.75 us at tt) the precharge
shorts xin to xout and Rb, so the gate
lands on its bias at once. The amplitude then grows, the sense transistor's mean current rises
with it, and the loop cuts the amplifier current until the amplitude settles. A slow servo holds
the xout mean near 0.445 vdd, so the drain keeps its headroom, except at fast, hot and 1.62 V
(see Headroom at low supply). ready rises
when the detected XIN peak passes vref, and the qualifier counts 16 << count_select cycles of
clk_raw before it lets clk_out through on a low phase. With en low, vbp is held at vdd, xin, xout,
clk_raw and ready are held at vss, and vdd_sw is off.

The plan placed the peak detector and its replica in the regulator. They now sit in the ready
comparator, which needs them alone, and the regulator senses XIN through its own capacitive
divider.

## Set-up and use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the qualifier for co-simulation and runs the top bench at tt, printing its figures |
| `make test` | what CI runs: the build, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |

`make restart` runs the full-Q restart bench alone at tt (about 13 minutes), which CI also runs
inside `signoff run`.

CI calls `.ci/run`, which installs the Python packages in `requirements.txt` (numpy, pytest) and
the Debian packages it needs, then runs `make test`.

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus co-simulation
libraries, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the sign-off command, which judges every figure against the specification's limits.

## Files

| folder | contents |
|---|---|
| cells | one hand-written subcircuit a block, and `xtal_core.spice`, which wires them |
| rtl | `clock_qualifier.sv` |
| benches | ngspice decks, the bench crystal, the co-simulation wrapper and the top bench's measurement script |
| signoff | `lemxtalclock.toml`, the specification's limits, and `pending` |
| doc | design review and design failures |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
