# lemxtalclock

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
A single NMOS sustains the crystal, a Vittoz regulator trims its current so that the amplitude
settles near 430 mV, a self-biased inverter squares the XIN sine, and a SystemVerilog qualifier
releases the clock only after the amplitude has been good for a programmed number of cycles. It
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
areas and estimated wire loads), not yet from an extracted layout. The run is named as
`signoff sim signoff/lemxtalclock.toml BENCH --corner CORNER`. Limits are the specification's.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
RESULTS_TABLE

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
ready rise only about 2 us after en, once the bias and the detector have settled.

## Operation

When en rises, the regulator starts at zero amplitude and gives the amplifier its largest
current, near 290 uA at tt. For about 1 us the precharge shorts xin to xout and Rb, so the gate
lands on its bias at once. The amplitude then grows, the sense transistor's mean current rises
with it, and the loop cuts the amplifier current until the amplitude settles. A slow servo holds
the xout mean at 0.445 vdd whatever the amplitude, so the drain keeps its headroom. ready rises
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
