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

Every figure below comes from a signoff bench on the schematic (transistors with junction
areas and estimated wire loads), not yet from an extracted layout: no block is drawn yet. Unless
a line says otherwise, the run is `signoff run signoff/lemxtalclock.toml` of 2026-12-24, whose
per-corner values it leaves in `spec/values.csv`. The xout trough at 1.62 V comes from
`signoff sim signoff/lemxtalclock.toml top --corner CORNER --at vdd=1.62` on the same day, and
the final CI run gave the same values. Limits marked "project" are this project's own rows; the
others are the specification's.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| negative resistance at 16 MHz, start-up bias | at least 200 ohm | 326.2 | 284.3 | 354.0 | negres | schematic |
| amplifier bias within 5% after enable | at most 5 us | 2.04 | 2.64 | 1.55 | startup | schematic |
| qualified clock frequency, Q = 1,000 crystal | 15.9 to 16.3 MHz | 16.097 | 16.096 | 16.097 | top | schematic |
| steady XIN amplitude, peak | 300 to 600 mV | 428.0 | 315.0 | 547.0 | top | schematic |
| envelope ripple over the last 20 us | at most 5% | 0.0014 | 0.0028 | 0.0012 | top | schematic |
| running supply current, regulated | at most 250 uA at tt | 170.8 | 116.2 (no limit) | 262.3 (no limit) | top | schematic |
| duty cycle at 300 mV, untrimmed | 45 to 55% | 49.42 | 48.62 | 49.73 | squarer | schematic |
| duty cycle over 30 fixed-seed mismatch samples, least to greatest | 45 to 55% | 49.02 to 49.92 | 48.22 to 49.21 | 49.28 to 50.29 | squarer | schematic |
| power-down supply current | at most 0.5 uA at ff_hot | not run | not run | 0.204 | powerdown | schematic |
| xout servo undershoot after a 2 uA step (project) | at most 20% | 1.53 | 0.42 | 0.87 | servo | schematic |
| xout mean at start-up bias (project) | 700 to 900 mV | 804.0 | 723.8 | 884.4 | servo | schematic |
| ready trip on a slow 16 MHz ramp (project) | 180 to 220 mV | 199.4 | 194.4 | 202.1 | ready_trip | schematic |
| ready hysteresis (project) | 10 to 60 mV | 35.8 | 27.8 | 38.7 | ready_trip | schematic |
| ready high while arm is low (project) | 0 | 0 | 0 | 0 | ready_trip | schematic |
| XIN peak when ready first rises, full-Q restart from 100 mV (project) | 180 to 220 mV at tt | 190.5 | not run | not run | restart | schematic |
| rises of ready in the restart run (project) | exactly 1 at tt | 1 | not run | not run | restart | schematic |
| for information: XIN peak when ready rises in the top run | none | 220.0 | 203.1 | 209.2 | top | schematic |
| xout trough over the last 20 us at 1.62 V (project) | at least 150 mV | 209.9 | 340.1 | 65.9, not met | top | schematic |
| for information: xout trough over the last 20 us at the corner's own supply | none | 279.7 | 340.1 | 194.0 | top | schematic |

The rows of the model (time to clock, model agreement, the phase-noise floor), the logic bench and
the logic flow are not built yet, and stand in `signoff/pending`.

### Headroom at low supply

The project's xout_trough row runs the top bench at 1.62 V at every corner, so its ff_hot run is
the crossing of fast transistors at 85 C and low supply. There XIN reaches 528 mV and xout swings
from 65.9 to 1271 mV around a 701 mV mean. The crest keeps 0.35 V below vdd, but the trough misses
the plan's 0.15 V, because the amplitude is PTAT and 1.62 V leaves room for only about 500 mV.
The row is listed in `signoff/pending` with that figure.

The other crossings (ss at 85 C, ff at -40 C and 1.62 V, typical transistors with both passive
extremes) are not run yet, and are listed too.

Corners: tt is typical at 1.8 V and 27 C; ss_cold is slow transistors, high resistors and
capacitors at 1.62 V and -40 C; ff_hot is fast transistors, low resistors and capacitors at
1.98 V and 85 C.

Only the last line of `signoff run` decides: only SIGNOFF PASS is signed off. The project ends
SIGNOFF OPEN while any row stands in `signoff/pending`, which lists every figure not met yet and
every part not built yet, with its reason.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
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
