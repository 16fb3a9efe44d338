lemxtalclock datasheet
======================

lemxtalclock is a 16 MHz Pierce crystal-oscillator hard macro for a microcontroller on SKY130.
One NMOS sustains the crystal from a PMOS current source. A Vittoz-style regulator cuts that
current as the amplitude grows, so the XIN amplitude settles near 400 mV peak at every corner
(385.8 to 411.6 mV in the CI run named under Sources and runs, extracted blocks).
A self-biased inverter squares the XIN sine into clk_raw, an amplitude-ready comparator reports
when the XIN peak passes 200 mV, and a standard-cell qualifier releases the clock only after
ready has held for a programmed number of cycles. With en low the macro draws about 0.4 nA
at ff_hot (powerdown bench, same run).

.. code-block:: text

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
     - 1 runs the oscillator, 0 powers it down and clears the qualifier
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
     - 1 once clk_out is released

The macro must be used by these rules:

- en must be held low for at least 100 ns after vdd is valid, because en low is the
  qualifier's only clear. Tying en to vdd is not allowed.
- vref must be valid before en rises. The amplitude is regulated to about twice vref. Without
  vref, ready and clk_ok stay low, and they rise once vref arrives.
- count_select must be static while en is high.
- The system clock must be moved off clk_out before en is cleared. The qualifier lets a clk_out
  pulse in progress finish, but powerdown clamps clk_raw as soon as en falls, so the last pulse
  of the macro can be short.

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

When en rises, powerdown switches vdd_sw on and releases its clamps. The regulator starts at
zero amplitude and gives the amplifier its largest current (266 uA at tt, startup bench of the
CI run, extracted). For its first 1.5 to 2.1 us the precharge shorts xin to xout and to Rb, so
the gate lands on its bias at once. The amplitude then grows with a time constant of
2 Lm / (Rneg - Rm), about 160 us at full Q (the model's small-signal Rneg of 286 ohm at tt). The
regulator's peak detector weighs a divider of xin against a replica at vref and cuts the
amplifier current until the amplitude sits near 400 mV. ready may rise only after powerdown's
arm, 2.2 to 3.2 us after en, and then rises once the XIN peak passes 200 mV. The qualifier
synchronises ready to clk_raw, counts 16 << count_select cycles, and opens its gate during a
low phase of clk_raw, so clk_out starts with a whole pulse. If ready falls before release, the
count restarts. The precharge and arm times come from a copy of the startup bench that also
saved the arm and precharge nodes, run at each corner on the schematic before the blocks were drawn;
that copy is not in the repository.

With en low, vbp is held at vdd, xin, xout, clk_raw and ready are held at vss, and vdd_sw is
off. The supply current is then 0.00036 uA at ff_hot (powerdown bench of the CI run).

The in-rush after enable comes from the precharge and the bias start-up. The startup bench
(amplifier, regulator and powerdown, extracted, with the crystal at rest) samples the supply
current on a 2 ns step, and in the CI run its peak is 1209 uA at tt, 797 uA at ss_cold and 1581 uA at ff_hot. The squarer
and the ready comparator are not in that bench.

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
     - 385.8 (ss_cold)
     - 397.2
     - 411.6 (ff_hot)
     - 300 to 600
     - extracted
     - top
   * - Envelope ripple over the last 20 us (%)
     - 0.0011 (ff_hot)
     - 0.0017
     - 0.0025 (ss_cold)
     - at most 5
     - extracted
     - top
   * - Envelope overshoot after the kick (%)
     - 0.0007 (ff_hot)
     - 0.0012
     - 0.0015 (ss_cold)
     - at most 10 (project)
     - extracted
     - top
   * - Running supply current (uA)
     - 147.4 (ss_cold)
     - 159.2
     - 188.2 (ff_hot)
     - at most 250 at tt
     - extracted
     - top
   * - xout trough at each corner's supply (mV)
     - 240.3 (ss_cold)
     - 310.5
     - 374.8 (ff_hot)
     - at least 150 (project)
     - extracted
     - top
   * - xout trough at 1.62 V (mV)
     - 215.0 (ff_hot)
     - 231.0
     - 240.3 (ss_cold)
     - at least 150 (project)
     - extracted
     - top
   * - Lowest xin at 1.62 V (mV)
     - -153.3 (ff_hot)
     - -81.6
     - -8.8 (ss_cold)
     - at least -300 (project)
     - extracted
     - top
   * - xout crest below vdd at 1.62 V (mV)
     - 467.4 (ff_hot)
     - 483.3
     - 493.1 (ss_cold)
     - at least 250 (project)
     - extracted
     - top
   * - Negative resistance at 16 MHz, start-up bias (ohm)
     - 269.1 (ss_cold)
     - 291.1
     - 323.9 (ff_hot)
     - at least 200
     - extracted
     - negres
   * - Amplifier current at start-up (uA)
     - 188.0 (ss_cold)
     - 265.6
     - 356.1 (ff_hot)
     -
     - extracted
     - startup
   * - Amplifier bias within 5% after en (us)
     - 1.13 (ff_hot)
     - 1.41
     - 1.88 (ss_cold)
     - at most 5
     - extracted
     - startup
   * - Peak supply current after en, amplifier, regulator and powerdown (uA)
     - 797 (ss_cold)
     - 1209
     - 1581 (ff_hot)
     -
     - extracted
     - startup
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
   * - Regulator law set point (mV)
     - 404.7 (tt)
     - 404.7
     - 410.6 (ff_hot)
     - 360 to 440 (project)
     - extracted
     - regulator_law
   * - Law set point over 20 mismatch samples a corner (mV)
     - 390.5 (tt)
     -
     - 422.0 (ff_hot)
     - 360 to 440 (project)
     - extracted
     - regulator_law
   * - Duty cycle at 300 mV peak (%)
     - 48.63 (ss_cold)
     - 49.94
     - 50.25 (ff_hot)
     - 45 to 55
     - extracted
     - squarer
   * - Duty cycle over 30 mismatch samples a corner (%)
     - 47.29 (ss_cold)
     -
     - 51.45 (ff_hot)
     - 45 to 55
     - extracted
     - squarer
   * - Squarer supply current (uA)
     - 1.88 (ss_cold)
     - 5.35
     - 29.11 (ff_hot)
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
   * - Ready trip on a slow ramp, XIN peak (mV)
     - 194.4 (ss_cold)
     - 199.4
     - 202.1 (ff_hot)
     - 180 to 220 (project)
     - schematic
     - ready_trip
   * - Ready trip over 10 mismatch samples a corner (mV)
     - 186.1 (ss_cold)
     -
     - 206.5 (ff_hot)
     - 180 to 220 (project)
     - schematic
     - ready_trip
   * - Ready hysteresis (mV)
     - 27.7 (ss_cold)
     - 35.7
     - 38.7 (ff_hot)
     - 10 to 60 (project)
     - schematic
     - ready_trip
   * - Ready after en, full-Q crystal ringing at 100 mV (us)
     -
     - 197.2
     -
     -
     - extracted
     - restart
   * - XIN peak at the first ready in that restart, one rise (mV)
     -
     - 193.6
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
     - 8.36 (ff_hot)
     - 10.00
     - 23.20 (ss_cold)
     -
     - extracted
     - vref_late
   * - Power-down supply current (uA)
     -
     -
     - 0.00036 (ff_hot)
     - at most 0.5 at ff_hot
     - extracted
     - powerdown
   * - Enable to qualified clock from 1 mV, full Q, count 2048 (ms)
     - 0.987 (ff_hot)
     - 1.124
     - 1.408 (ss_cold)
     - at most 3
     - model
     - model
   * - Model against transistor XIN amplitude, Q = 1,000 (%)
     - 0.30 (tt)
     - 0.30
     - 2.50 (ff_hot)
     - at most 10
     - model
     - model
   * - Phase-noise floor at 1 MHz offset (dBc/Hz)
     -
     - -133.8
     -
     - at most -145 (stretch)
     - model, estimate
     - model
   * - Squarer duty at the model's steady amplitude (%)
     - 48.62 (ss_cold)
     - 49.95
     - 50.16 (ff_hot)
     - 45 to 55 (project)
     - model
     - model
   * - Squarer duty at the model's amplitude when clk_out is released (%)
     - 48.81 (ss_cold)
     - 49.99
     - 50.27 (ff_hot)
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
     - 0.187 / 0
     -
     - at least 0 / 0
     - routed layout
     - flow

Model against transistors
-------------------------

The model (``model/``, run by the model bench) drives the extracted amplifier and regulator at
each corner with a sinusoidal current in place of the crystal's motional arm, over drive
amplitude, supply, temperature and the threshold shifts of the two amplifier transistors. It
fits the negative resistance and the supply current with ffx, the Pareto models weighted by
inverse test error, and chooses 40 samples by active learning. The crystal envelope then
follows dA/dt = A (Rneg(A) - Rm) / (2 Lm), with the steady amplitude where Rneg(A) = Rm.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - At tt
     - Model
     - Transistors
     - Difference
   * - Steady XIN amplitude, Q = 1,000 (mV)
     - 396.3
     - 397.5
     - -0.3%
   * - en to the first ready, full-Q crystal ringing at 100 mV (us)
     - 205.6
     - 197.2
     - +4.3%

The model's restart figure is its bias settling plus the growth from 100 to 200 mV. It leaves
out the few microseconds that the ready comparator's detector takes, and the transistor figure
is the restart bench's time from en to the first rise of ready.

The model predicts the restart case in 17.6 ms (its Rneg table and the envelope
integral), against 1342 s for the transistor restart run, a ratio of about 76,000. Both are
wall times measured in the same CI run, so both carry that run's load, and the restart ran at
a higher priority than the model bench. Building the model takes longer: its 40 sampling runs
and fits took 170 s at tt in that run.

The model also composes the duty cycle. Six runs of the extracted squarer, driven as on the
squarer bench from 100 to 600 mV of XIN but loaded by 15 fF (the qualifier's three input pins
in the kit's Liberty, and the bench's wire estimate), give the duty against amplitude at each
corner. The model reads it by straight lines at its steady amplitude and at its amplitude when
clk_out is released, 2050 cycles after the ready trip (267 mV at tt, 242 mV at ss_cold and
291 mV at ff_hot in the CI run). The two readings differ by at most 0.2%, because the squarer's self-bias
pulls the duty back toward 50% at any amplitude.

Curves
------

The curves are drawn by ``doc/plots/datasheet.py`` from the runs of ``make datasheet``
(``sweeps/datasheet.toml`` and the model bench, all at tt), which ran from 21:50 to 22:19 UTC on
2026-12-24 outside CI. Its model step stopped on a folder that held copied files and was run
again with the target's own command line. The amplifier, regulator, squarer and
powerdown are extracted in every one of them, and the ready comparator is a schematic where the
deck includes it. The model bench of that run predated the Rneg table of the CI run, and its
bias settling, growth and time to clock are the same as in the CI run.

.. image:: plots/amplitude_temperature.png
   :width: 80%

The XIN amplitude (top bench, tt, 1.8 V) stays within 397.0 to 399.4 mV from -40 to 85 C,
because the regulator's set point follows vref, not the thermal voltage.

.. image:: plots/startup_envelope.png
   :width: 80%

The full-Q start-up from 1 mV, from the model. ready trips at 0.996 ms and the clock is
released 2048 cycles later, at 1.124 ms.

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
start-up bias of 266 uA sits on the rising side, at 291 ohm.

.. image:: plots/phase_noise.png
   :width: 80%

The phase-noise estimate. The squarer's first stage samples its own wideband noise at every
crossing, which gives -133.8 dBc/Hz at every offset and dominates. The additive noise at xin is
-168.9 dBc/Hz at 1 MHz. Below about 20 kHz the linear ``.noise`` run shows the crystal's
resonance at the start-up bias, which the oscillating loop does not have, so the plot marks
those points and carries the floor on instead.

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
     - 20414
   * - squarer
     - 1275
   * - powerdown
     - 12157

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
  point, carried through the model's amplitude.
- RTL and routed layout: the qualifier's bench in Icarus and Verilator, and the stock
  OpenROAD flow on sky130hd.

Every figure in the tables, unless its row says otherwise, comes from the clean-clone CI run
of 2026-12-25, 02:20 to 02:45 UTC (``.ci/run`` on commit 1ad834c, exit 0, SIGNOFF PASS
on every configuration in ``signoff/``). The curves name their own runs.
