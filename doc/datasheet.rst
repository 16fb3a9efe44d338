lemxtalclock datasheet
======================

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
One NMOS sustains the crystal from a PMOS current source. A Vittoz-style regulator cuts that
current as the amplitude grows, so the XIN amplitude settles near 400 mV peak at every corner
(385.9 to 410.6 mV in the CI run named under Sources and runs, extracted blocks).
A self-biased inverter squares the XIN sine into clk_raw, an amplitude-ready comparator reports
when the XIN peak passes 200 mV, and a standard-cell qualifier releases the clock only after
ready has held for a programmed number of cycles. With en low the macro draws about 2.8 nA
at ff_hot, vdd and vref together, routed qualifier included (macro_sleep bench, same run).

.. code-block:: text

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

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vss_amplifier
     - supply
     - ground of the sustaining transistor, joined to vss outside the core
   * - xin, xout
     - analog
     - crystal pins, each with its load capacitor to ground outside the core
   * - en
     - input
     - 1 runs the oscillator, 0 stops the clock cleanly, then powers the core down and clears
       the qualifier
   * - vref
     - input
     - amplitude-ready threshold and amplitude reference, 200 mV
   * - count_select[2:0]
     - input
     - release after 16 << count_select cycles of clk_raw (16 to 2048)
   * - clk_out
     - output
     - qualified clock, low until released
   * - clk_ok
     - output
     - 1 while the clock gate is open, from the falling edge of clk_raw before the first
       clk_out pulse to the falling edge after the last

The macro must be used by these rules:

- en must be held low for at least 100 ns after vdd is valid, because en low is the
  qualifier's only clear. Tying en to vdd is not allowed.
- vref must be valid before en rises. The amplitude is regulated to about twice vref. Without
  vref, ready and clk_ok stay low, and they rise once vref arrives.
- count_select must be static while en is high.
- vref should lie between 195 and 210 mV (see vref window).
- To restart, en must stay low until the core has stopped, at most 1.1 us (the stop floor).
  Once the clock is released, a low on en that ends before clk_ok falls (1.5 to 2.5 cycles of
  clk_raw) is ignored, and the clock runs on without a new count. Before the release the core
  stops as soon as en falls, and a low of 0.1 us or more restarts it from the state of its first
  enable (see Restart after a short low).
- The last clk_out pulse after en falls is whole, so the system clock need not be moved off
  clk_out first. clk_ok falls once the gate has closed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Signed-off corners
   * - supply vdd
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot)
   * - temperature
     - -40 to 85 C
     - 27 C (tt), -40 C (ss_cold), 85 C (ff_hot)
   * - process and passives
     - SKY130 tt, ss, ff
     - ss_cold with high resistors and capacitors, ff_hot with low ones
   * - crystal
     - 16.000 MHz, 40 ohm, Q of 50,000, 7 pF shunt
     - the transient benches scale it to a Q of 1,000
   * - load capacitors
     - 20 pF on each pin, plus 2 pF of pin
     -
   * - vref
     - 200 mV through 10 kOhm
     -

The crossings outside the three corners (slow transistors hot at 1.62 V, fast transistors cold
and hot at 1.62 V, typical transistors with both passive extremes) were run once outside CI.
Every figure there is inside its limit (Crossings, in this folder).

Operation
---------

When en rises, powerdown switches vdd_sw and the qualifier's supply vdd_logic on and releases
its clamps. The regulator starts at zero amplitude and gives the amplifier its largest current
(266 uA at tt, startup bench of the CI run, extracted). The vbp kick pulls the mirror down once,
and a latch then holds it off until the next enable. For about 1.9 us (powerdown_alone runs
on the extracted block while it was designed, outside CI) the precharge shorts xin
to xout and to Rb, so the gate lands on its bias at once. The amplitude then grows with a time
constant of 2 Lm / (Rneg - Rm), about 160 us at full Q. The regulator's peak detector weighs a
divider of xin against a replica at vref and cuts the amplifier current until the amplitude
sits near 400 mV. arm rises 2.7 to 2.8 us after en (startup bench), at least 56% later than the
bias settles, and releases both the ready gate and the qualifier's clear. ready then rises once
the XIN peak passes 200 mV. The qualifier synchronises ready to clk_raw, counts
16 << count_select cycles, and opens its gate during a low phase of clk_raw, so clk_out starts
with a whole pulse. If ready falls before release, the count restarts.

When en falls, the clock stops first. The qualifier synchronises en in two flops and takes its
gate's enable low just after a rising edge of clk_raw. The gate (the kit's integrated clock gate,
sky130_fd_sc_hd__dlclkp_1) holds the pulse in progress and closes at the next falling edge, where
clk_ok falls too. Powerdown keeps the core running while en is low as long as clk_ok is high and
an RC floor since en fell has not run out, so it stops the core 96 to 154 ns after en falls
(clean_stop bench, five falls at phases spread over a period, every corner, no clk_out pulse
shorter than 48% of a period). A dead crystal never drops clk_ok, and the floor then stops the
core 0.65 to 1.03 us after en falls (powerdown_alone, extracted, with clk_ok held high). If clk_ok
is low when en falls, the core stops at once.

Once the core stops, vbp is held at vdd, xin, xout, clk_raw, ready, clk_out and clk_ok are held
at vss, and vdd_sw and vdd_logic are off. The xin-to-xout switch closes with the clamps and stays
closed through sleep, so the crystal's motional current, which runs on for about a millisecond
at full Q, circulates in the short. In the sleep_entry bench (full-Q crystal running near
385 mV when en falls, the qualifier released) neither pin goes below -61 mV at any corner
(-59.9 mV at ff_hot), where the clamps alone let them swing to about -0.36 V. The ready
comparator's vref tap opens with vdd_sw.

Sleep current, ff_hot (1.98 V, 85 C), 25 us after en falls from a run, from the CI run named
under Sources and runs unless a row names its own run:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Current
     - Figure
     - Bench
   * - analog macro, vdd (specification's row)
     - 0.39 nA
     - powerdown
   * - vref pin, either sign
     - 0.97 nA
     - powerdown
   * - whole macro, vdd and vref, routed qualifier's gates behind its header
     - 2.8 nA
     - macro_sleep
   * - of which the qualifier's gates
     - 1.5 nA
     - macro_sleep
   * - the qualifier's gates on vdd, with no header (signoff sim of the macro_sleep bench at
       started 07:19 UTC on 2026-12-25, before the header was added)
     - 18.5 nA
     - macro_sleep

The macro_sleep bench takes the qualifier from the stock flow's routed result (fillers and taps
included) as a netlist of the kit's SPICE cells. In that run the crystal starts at rest, so the
logic sees its clear released but no clock. The kit's fast Liberty corner (100 C, 1.95 V) puts
the qualifier's leakage near 0.5 uA, which is why it sits behind a header although the SPICE
figure at 85 C is 18.5 nA.

The in-rush after enable comes from the power switches charging vdd_sw and vdd_logic and from
the bias start-up. The startup bench (amplifier, regulator, squarer, ready comparator and
powerdown as in the core, extracted, crystal at rest, the qualifier's supply as 360 kOhm and
1 pF) gives it three ways:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - In-rush after en
     - tt
     - ss_cold
     - ff_hot
   * - charge in the first microsecond (nC)
     - 0.181
     - 0.049
     - 0.367
   * - largest mean over 100 ns (uA)
     - 443
     - 241
     - 699
   * - peak on the 2 ns step (uA)
     - 2324
     - 1681
     - 2799

The peak lasts well under a nanosecond and is the power switches charging their supplies. The
100 ns mean is the start-up kick and the precharge. The kick fires at full strength at every
enable, and the amplifier's current peaks 52.6% above its start-up value at tt, 18.4% at
ss_cold and 70.3% at ff_hot (same bench and run) before the law takes over.

Restart after a short low
~~~~~~~~~~~~~~~~~~~~~~~~~

While the core is stopped, powerdown also empties vdd_sw, and the regulator holds its kick sense,
its reference, its gain stage and its kick latch low whenever vdd_sw is off. Every enable therefore starts from
the state of the first one after power-up, after any low of 0.1 us or more. The startup_again
bench runs the core for 12 us with no clock released, lowers en and raises it again. Its project
row, startup_bias_again, holds the bias within 5 us of the second enable for lows of 0.3, 1.0,
1.1 and 1.2 us at every corner. ``make low-times`` runs the same bench for lows from 0.1 to
10 us, outside CI (02:27 UTC on 2026-12-26, extracted blocks):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - en low (us)
     - bias within 5%, tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - 0.1
     - 1.29
     - 1.63
     - 1.07
   * - 0.3
     - 1.31
     - 1.66
     - 1.09
   * - 0.5
     - 1.32
     - 1.67
     - 1.10
   * - 0.7
     - 1.33
     - 1.68
     - 1.10
   * - 1
     - 1.33
     - 1.68
     - 1.11
   * - 1.1
     - 1.34
     - 1.69
     - 1.11
   * - 1.2
     - 1.34
     - 1.69
     - 1.11
   * - 1.5
     - 1.34
     - 1.69
     - 1.11
   * - 2
     - 1.34
     - 1.69
     - 1.11
   * - 3
     - 1.35
     - 1.70
     - 1.12
   * - 10
     - 1.36
     - 1.71
     - 1.13

The first enable settles in 1.39, 1.80 and 1.13 us (startup bench, CI run named under Sources and
runs).

vref window
~~~~~~~~~~~

The amplitude is set by vref (about 2.3 mV of XIN per mV of vref at tt) and so is the ready
trip. The top bench at tt and the ready-trip bench at every corner were run once with vref at
190 and 210 mV (``make vref-window``, 2026-12-25, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - vref 190 mV
     - 200 mV
     - vref 210 mV
   * - steady XIN amplitude, top bench, tt (mV)
     - 373.5
     - 397.2
     - 420.6
   * - ready trip, slow ramp, tt (mV)
     - 188.3
     - 199.1
     - 209.9
   * - ready trip, slow ramp, ss_cold (mV)
     - 184.2
     - 194.1
     - 204.1
   * - ready trip, slow ramp, ff_hot (mV)
     - 190.3
     - 201.8
     - 213.1

The amplitude stays far inside 300 to 600 mV over the whole window. The trip is what limits
it. With the mismatch spread of the trip at 200 mV (6.8 mV below and 5.9 mV above the corner
figure, 10 samples a corner), vref from 195 to 210 mV keeps the ready trip within 180 to
220 mV at every corner, and 190 mV keeps it there at the corners without mismatch. vref must
also stay above the vref-present threshold of 135 to 165 mV.

Electrical characteristics
--------------------------

Typ is the tt corner. Min and max are the smallest and largest figure over tt, ss_cold and
ff_hot, with the corner that gave them, and for a mismatch row over every sample of the three
corners. A row run at one corner alone has only that cell. Limits are the specification's,
or the project's where marked. Every figure comes from the clean-clone CI run named under
Sources and runs.

.. list-table::
   :header-rows: 1
   :widths: 34 13 8 13 14 9 9

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Bench
   * - Clock frequency, Q = 1,000 crystal (MHz)
     - 16.096 (tt)
     - 16.096
     - 16.096 (ff_hot)
     - 15.9 to 16.3
     - extracted
     - top
   * - Steady XIN amplitude, peak (mV)
     - 385.9 (ss_cold)
     - 397.2
     - 410.6 (ff_hot)
     - 300 to 600
     - extracted
     - top
   * - Envelope ripple over the last 20 us (%)
     - 0.0008 (ff_hot)
     - 0.0014
     - 0.0018 (ss_cold)
     - at most 5
     - extracted
     - top
   * - Envelope overshoot after the kick (%)
     - 0.0005 (ff_hot)
     - 0.0009
     - 0.0010 (ss_cold)
     - at most 10 (project)
     - extracted
     - top
   * - Running supply current (uA)
     - 152.5 (ss_cold)
     - 165.2
     - 198.9 (ff_hot)
     - at most 250 at tt
     - extracted
     - top
   * - xout trough at each corner's supply (mV)
     - 240.0 (ss_cold)
     - 310.2
     - 375.0 (ff_hot)
     - at least 150 (project)
     - extracted
     - top
   * - xout trough at 1.62 V (mV)
     - 214.5 (ff_hot)
     - 230.8
     - 240.0 (ss_cold)
     - at least 150 (project)
     - extracted
     - top
   * - Lowest xin at 1.62 V (mV)
     - -153.0 (ff_hot)
     - -81.7
     - -8.9 (ss_cold)
     - at least -300 (project)
     - extracted
     - top
   * - xout crest below vdd at 1.62 V (mV)
     - 467.3 (ff_hot)
     - 482.5
     - 492.5 (ss_cold)
     - at least 250 (project)
     - extracted
     - top
   * - Negative resistance at 16 MHz, start-up bias (ohm)
     - 268.6 (ss_cold)
     - 294.6
     - 312.6 (ff_hot)
     - at least 200
     - extracted
     - negres
   * - Amplifier current at start-up (uA)
     - 188.0 (ss_cold)
     - 265.5
     - 355.7 (ff_hot)
     -
     - extracted
     - startup
   * - Amplifier bias within 5% after en (us)
     - 1.13 (ff_hot)
     - 1.39
     - 1.80 (ss_cold)
     - at most 5
     - extracted
     - startup
   * - Amplifier bias within 5% after a second enable, lows of 0.3 to 1.2 us, worst (us)
     - 1.11 (ff_hot)
     - 1.34
     - 1.69 (ss_cold)
     - at most 5 (project)
     - extracted
     - startup_again
   * - In-rush charge in the first microsecond after en (nC)
     - 0.049 (ss_cold)
     - 0.181
     - 0.367 (ff_hot)
     -
     - extracted
     - startup
   * - In-rush, largest mean over 100 ns (uA)
     - 241 (ss_cold)
     - 443
     - 699 (ff_hot)
     -
     - extracted
     - startup
   * - Peak supply current after en, 2 ns step (uA)
     - 1681 (ss_cold)
     - 2324
     - 2799 (ff_hot)
     -
     - extracted
     - startup
   * - arm after en (us)
     - 2.68 (tt)
     - 2.68
     - 2.83 (ss_cold)
     - at most 3.2 (project)
     - extracted
     - startup
   * - arm later than the settled bias and detectors (%)
     - 56.6 (ss_cold)
     - 93.0
     - 136.5 (ff_hot)
     - at least 10 (project)
     - extracted
     - startup
   * - arm after en, powerdown alone (us)
     - 2.68 (tt)
     - 2.68
     - 2.83 (ss_cold)
     - 2.2 to 3.2 (project)
     - extracted
     - powerdown_alone
   * - xout mean at start-up bias (mV)
     - 720.4 (ss_cold)
     - 800.3
     - 880.3 (ff_hot)
     - 700 to 900 (project)
     - extracted
     - servo
   * - xout mean over 20 mismatch samples a corner (mV)
     - 712.5 (ss_cold)
     -
     - 891.1 (ff_hot)
     - 700 to 900 (project)
     - extracted
     - servo
   * - xout servo undershoot after a current step (%)
     - 0.89 (ss_cold)
     - 2.22
     - 2.22 (tt)
     - at most 20
     - extracted
     - servo
   * - vbp kicks after the first, XIN ramp to 650 mV (count)
     - 0 (tt)
     - 0
     - 0 (ff_hot)
     - 0 (project)
     - extracted
     - regulator_law
   * - Regulator law set point (mV)
     - 405.0 (tt)
     - 405.0
     - 410.9 (ff_hot)
     - 360 to 440 (project)
     - extracted
     - regulator_law
   * - Law set point over 20 mismatch samples a corner (mV)
     - 393.9 (tt)
     -
     - 419.4 (ff_hot)
     - 360 to 440 (project)
     - extracted
     - regulator_law
   * - Duty cycle at 300 mV peak (%)
     - 48.91 (ss_cold)
     - 50.03
     - 50.18 (ff_hot)
     - 45 to 55
     - extracted
     - squarer
   * - Duty cycle over 30 mismatch samples a corner (%)
     - 47.97 (ss_cold)
     -
     - 50.82 (tt)
     - 45 to 55
     - extracted
     - squarer
   * - Squarer supply current (uA)
     - 2.03 (ss_cold)
     - 6.45
     - 37.07 (ff_hot)
     - at most 45 (project)
     - extracted
     - squarer
   * - Squarer full swing at 100 mV peak, 20 cycles, each corner and 30 mismatch samples a corner
     -
     - every run
     -
     - every run (project)
     - extracted
     - squarer
   * - Squarer ringing after a 2 mV step on xin, second peak against the first (%)
     - 0 (tt)
     - 0
     - 0 (ff_hot)
     - at most 10 (project)
     - extracted
     - squarer_step
   * - Ready trip on a slow ramp, XIN peak (mV)
     - 194.1 (ss_cold)
     - 199.1
     - 201.8 (ff_hot)
     - 180 to 220 (project)
     - schematic
     - ready_trip
   * - Ready trip over 10 mismatch samples a corner (mV)
     - 187.3 (ss_cold)
     -
     - 207.7 (ff_hot)
     - 180 to 220 (project)
     - schematic
     - ready_trip
   * - Ready hysteresis (mV)
     - 27.7 (ss_cold)
     - 35.8
     - 38.7 (ff_hot)
     - 10 to 60 (project)
     - schematic
     - ready_trip
   * - Ready after en, full-Q crystal ringing at 100 mV (us)
     -
     - 198.9
     -
     -
     - extracted
     - restart
   * - XIN peak at the first ready in that restart, one rise (mV)
     -
     - 193.2
     -
     - 180 to 220 (project)
     - extracted
     - restart
   * - Ready or clk_ok high while vref is 0 V (count)
     - 0 (tt)
     - 0
     - 0 (ff_hot)
     - 0 (project)
     - extracted
     - vref_late
   * - Ready after vref arrives, vref held at 0 V for 30 us (us)
     - 10.54 (ff_hot)
     - 12.80
     - 13.12 (ss_cold)
     -
     - extracted
     - vref_late
   * - Power-down supply current (uA)
     -
     -
     - 0.00039 (ff_hot)
     - at most 0.5 at ff_hot
     - extracted
     - powerdown
   * - vref pin current in sleep (nA)
     -
     -
     - 0.97 (ff_hot)
     - at most 10 (project)
     - extracted
     - powerdown
   * - Whole macro in sleep, vdd and vref, routed qualifier's gates included (uA)
     -
     -
     - 0.0028 (ff_hot)
     - at most 0.5 (project)
     - extracted
     - macro_sleep
   * - Lowest xin or xout when en falls on a running full-Q crystal (mV)
     - -59.9 (ff_hot)
     - -35.9
     - -28.2 (ss_cold)
     - at least -300 (project)
     - extracted
     - sleep_entry
   * - Enable to qualified clock from 1 mV, full Q, count 2048 (ms)
     - 0.976 (ff_hot)
     - 1.094
     - 1.308 (ss_cold)
     - at most 3
     - model
     - model
   * - Model against transistor XIN amplitude, Q = 1,000 (%)
     - 0.12 (tt)
     - 0.12
     - 8.60 (ss_cold)
     - at most 10
     - model
     - model
   * - Phase-noise floor at 1 MHz offset, both edges, squarer's first stage on an ideal supply
       (dBc/Hz); not the macro's floor, which misses -145 at tt (see Curves)
     - -148.6 (tt)
     - -148.6
     - -137.6 (ss_cold)
     - at most -145 (stretch at tt, project at every corner; both judge this estimate; pending)
     - model, estimate
     - model
   * - Phase-noise floor at 1 MHz offset, rising edges only, the same estimate (dBc/Hz)
     - -145.6 (tt)
     - -145.6
     - -134.6 (ss_cold)
     -
     - model, estimate
     - model
   * - Squarer duty at the model's steady amplitude (%)
     - 49.14 (ss_cold)
     - 50.12
     - 50.17 (ff_hot)
     - 45 to 55 (project)
     - model
     - model
   * - Squarer duty at the model's amplitude when clk_out is released (%)
     - 48.88 (ss_cold)
     - 50.02
     - 50.19 (ff_hot)
     - 45 to 55 (project)
     - model
     - model
   * - Qualifier bench errors, Icarus and Verilator / unknowns after reset
     -
     - 0 / 0
     -
     - 0 / 0
     - RTL
     - logic
   * - Qualifier worst slack, slow and fast, 5% derate (ns) / route violations
     -
     - 0.135 / 0
     -
     - at least 0 / 0
     - routed layout
     - flow
   * - Clock gate's enable against clk_raw, worst slack (ns) / whole synchronisers
     -
     - 0.474 / 2
     -
     - at least 0 / 2 (project)
     - routed layout
     - flow
   * - clk_out pulses shorter than 45% of a period, 5 en falls on a released clock (count)
     - 0 (tt)
     - 0
     - 0 (ff_hot)
     - 0 (project)
     - extracted
     - clean_stop
   * - Latest last fall of clk_raw after en falls, in those 5 stops (ns)
     - 146.2 (ff_hot)
     - 147.5
     - 154.0 (ss_cold)
     - at most 300 (project)
     - extracted
     - clean_stop
   * - Stop floor, en falling to arm falling with clk_ok held high (us)
     - 0.649 (ff_hot)
     - 0.786
     - 1.025 (ss_cold)
     - 0.4 to 1.5 (project)
     - extracted
     - powerdown_alone

Model against transistors
-------------------------

The model (``model/``, run by the model bench) drives the extracted amplifier and regulator at
each corner with a sinusoidal current in place of the crystal's motional arm, over XIN
amplitude, supply, temperature and the threshold shifts of the two amplifier transistors. Each
sample asks for an amplitude through the drive current and records the amplitude it reached.
The negative resistance and the supply current are fitted by an elastic-net path over a basis
library (inputs, squares, products, hinges, Gaussians along each input and along pairs of
inputs, and Gaussians centred on the samples), the Pareto models weighted by inverse test
error, after the FFX method. Active learning chooses 40 samples on the same inputs and both
outputs. The crystal envelope then follows dA/dt = A (Rneg(A) - Rm) / (2 Lm), with the steady
amplitude where Rneg(A) = Rm.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Steady XIN amplitude, Q = 1,000, model (mV)
     - 397.1
     - 380.2
     - 423.8
   * - Steady XIN amplitude, Q = 1,000, transistor core run (mV)
     - 397.6
     - 350.1
     - 410.9
   * - Difference, against the transistor figure (%)
     - 0.12
     - 8.60
     - 3.12
   * - Small-signal Rn at the lowest sampled amplitude, about 9.6 mV (ohm)
     - 294.7
     - 263.3
     - 317.5
   * - Bias settling, en to the amplifier current within 5% (us)
     - 1.38
     - 1.80
     - 1.13
   * - Growth from 1 mV to the 200 mV ready trip, full Q (ms)
     - 0.965
     - 1.178
     - 0.847
   * - Enable to qualified clock, full Q, count 2048 (ms)
     - 1.094
     - 1.308
     - 0.976
   * - Fit's rms error on its 40 samples (ohm)
     - 3.35
     - 3.81
     - 3.00

Time to clock is the bias settling, the growth from 1 mV to the trip, and the two synchroniser
cycles and 2048 counted cycles at 16 MHz (about 0.13 ms). The transistor core run at ss_cold
was still moving at its end (2.5% over its last stretch, against under 0.01% at the other
corners), so its 350.1 mV is low. The top bench, which runs the same core for longer, settles
at 385.9 mV there, 1.5% above the model's figure.

At tt the model also predicts the restart case, en to the first ready with a full-Q crystal
ringing at 100 mV. It gives 203.5 us against the restart bench's 198.9 us (+2.3%). The model's
figure is its bias settling plus the growth from 100 to 200 mV. It leaves out the few
microseconds that the ready comparator's detector takes, and the transistor figure is the
restart bench's time from en to the first rise of ready.

The model predicts that case in 37.1 ms (its Rneg table and the envelope integral), against
1852 s for the transistor restart run, a ratio of about 50,000. Both are wall times measured in
the same CI run, so both carry that run's load, and the restart ran at a higher priority than
the model bench. Building the model takes longer: its 40 sampling runs and fits took 348 s at
tt in that run.

The model also composes the duty cycle. Six runs of the extracted squarer, driven as on the
squarer bench from 100 to 600 mV of XIN but loaded by 15 fF (the qualifier's three input pins
in the kit's Liberty, and the bench's wire estimate), give the duty against amplitude at each
corner. The model reads it by straight lines at its steady amplitude and at its amplitude when
clk_out is released, 2050 cycles after the ready trip (264 mV at tt, 238 mV at ss_cold and
288 mV at ff_hot in the CI run). The two readings differ by at most 0.2%, because the squarer's self-bias
pulls the duty back toward 50% at any amplitude.

Curves
------

The curves are drawn by ``doc/plots/datasheet.py`` from the runs of ``make datasheet``
(``sweeps/datasheet.toml`` and the model bench, all at tt), which ran from 21:50 to 22:19 UTC on
2026-12-24 outside CI. Its model step stopped on a folder that held copied files and was run
again with the target's own command line. The amplifier, regulator, squarer and
powerdown are extracted in every one of them, and the ready comparator is a schematic where the
deck includes it. The amplitude, duty and Rneg curves still come from those runs, on the
blocks as they were drawn then (the squarer with its 200 fF coupling, the regulator without its
kick latch). The phase-noise curve was redrawn with ``--only noise`` from the phase_noise run of
08:25 UTC and the model bench's signoff sim of 07:32 UTC on 2026-12-25, with the model's earlier
fit. The start-up envelope was redrawn with ``--only envelope`` from the model bench at tt of
the CI run named under Sources and runs (that run's folder copied to where the script reads it).

.. image:: plots/amplitude_temperature.png
   :width: 80%

The XIN amplitude (top bench, tt, 1.8 V) stays within 397.0 to 399.4 mV from -40 to 85 C,
because the regulator's set point follows vref, not the thermal voltage.

.. image:: plots/startup_envelope.png
   :width: 80%

The full-Q start-up from 1 mV, from the model. ready trips at 0.966 ms and the clock is
released 2048 cycles later, at 1.094 ms.

.. image:: plots/duty_amplitude.png
   :width: 80%

The squarer's duty cycle at tt goes from 50.25% at 99 mV of XIN peak to 49.87% at 596 mV on
the squarer sweep, which loads the squarer with the qualifier's input cells. The squares are the
model's own six squarer runs, with 15 fF in place of those cells, which read within 0.03% of the
sweep. The model reads them at its steady amplitude and at the amplitude when clk_out is
released. This plot was redrawn on 2026-12-25 outside CI, with ``datasheet.py --only duty``, from
a run of the squarer sweep (01:34 UTC) and a ``signoff sim`` of the model bench at tt (01:30 UTC),
each with the target's configuration and corner.

.. image:: plots/rneg_current.png
   :width: 80%

Small-signal Rneg at 16 MHz against the sustaining transistor's bias, forced through its mirror.
Rneg peaks at about 396 ohm near 740 uA and falls beyond it, as in any Pierce stage. The
start-up bias of 266 uA sits on the rising side, at 295 ohm (negres bench of the CI run).

.. image:: plots/phase_noise.png
   :width: 80%

The phase-noise estimate at tt, from the datasheet's phase_noise run (signoff sim of
sweeps/datasheet.toml at tt_27, 08:25 UTC on 2026-12-25) and the model bench's amplitude of
412 mV (signoff sim at tt, 07:32 UTC). It is the floor of the squarer's first stage on an ideal
supply, not the macro's. The first stage samples its own wideband noise at every crossing. Its
.noise run takes the first stage of the extracted squarer alone, its supply pin on an ideal
source and xin driven from 50 ohm, with the later stages' outputs held at AC ground so that no
loop forms, and gives sigma = 83 uV at xin.
For a spectrum of clk_out, which counts both edges, that folds in as sigma^2 / (2 A^2 f0),
-149.0 dBc/Hz, and it dominates. A user that clocks on rising edges only sees sigma^2 / (A^2 f0),
3 dB more, -146.0 dBc/Hz. The additive noise at xin is taken with the core at its running
amplifier current (141 uA, set through vref's DC in the .noise deck) and is about -172.6 dBc/Hz
at 1 MHz. Below about 20 kHz the linear run shows the crystal's resonance, which the
oscillating loop does not have, so the plot marks those points and carries the floor on instead.

Both floors at every corner (model bench of the CI run named under Sources and runs, with the
model's amplitude at each corner, estimates of the squarer's first stage on an ideal supply,
dBc/Hz):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Floor at 1 MHz
     - tt
     - ss_cold
     - ff_hot
   * - both edges (spectrum of clk_out)
     - -148.6
     - -137.6
     - -146.0
   * - rising edges only
     - -145.6
     - -134.6
     - -143.0

In the macro the squarer runs on vdd_sw, behind powerdown's 60/0.5 header, and this estimate
leaves that supply out. vdd_sw lowers the first stage's gain at 16 MHz, so the stage's noise
weighs more at xin, and the macro's floor misses the -145 dBc/Hz stretch goal at tt. The
stretch goal is not met. The stretch row phase_noise_floor and the project row
phase_noise_corners judge the estimate above, so signoff prints both as met at tt. No bench of
this project gives the macro's own floor. At ss_cold each first-stage unit runs on about 0.3 uA
and its pole sits near 6 MHz, so even the estimate misses -145 dBc/Hz there. Both misses are in
the pending list.

Layout
------

The amplifier, regulator, squarer and powerdown are drawn by ``layout/draw.py``. Each passes
zero DRC errors in KLayout and Magic and an LVS match in netgen in its own configuration, and
the benches simulate their extracted netlists (capacitance only). The ready comparator and the
qualifier's standard cells are not drawn, since the specification lays out the other four.

.. list-table::
   :header-rows: 1

   * - Block (block configurations of the CI run)
     - Area (um2)
   * - amplifier
     - 4197
   * - regulator
     - 26107
   * - squarer
     - 2528
   * - powerdown
     - 21472

.. image:: plots/layout_amplifier.png
   :width: 45%
.. image:: plots/layout_regulator.png
   :width: 45%
.. image:: plots/layout_squarer.png
   :width: 45%
.. image:: plots/layout_powerdown.png
   :width: 45%

Sources and runs
----------------

A figure's source is one of these:

- extracted: the amplifier, regulator, squarer and powerdown from their extracted layouts,
  with the ready comparator and any standard cells as schematics. signoff labels these runs
  "schematic", because the comparator is not drawn.
- schematic: the ready comparator's own bench, from its schematic.
- model: the behavioural model, from its samples of the extracted amplifier and regulator.
  The phase-noise floor is an estimate: small-signal ``.noise`` runs at the enabled operating
  point, carried through the model's amplitude, with the squarer's first stage on an ideal
  supply rather than on vdd_sw.
- RTL and routed layout: the qualifier's bench in Icarus and Verilator, and the stock
  OpenROAD flow on sky130hd.

Every figure in the tables, unless its row says otherwise, comes from the clean-clone CI run
of 2026-12-26, 02:32 to 03:15 UTC (``.ci/run`` on commit 5b22e0a, exit 0, SIGNOFF PASS on every
configuration in ``signoff/`` but ``lemxtalclock``, which ends SIGNOFF OPEN on the one row in
the pending list). The curves name their own runs.
