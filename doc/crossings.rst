Crossings
=========

Beyond the three signed-off corners, each block's shortest bench and the top bench were run once
at the crossings that the specification's ranges allow. The run is ``make crossings`` of
2026-12-24 at 16:30 UTC, which simulates ``sweeps/crossings.toml`` (outside CI) with the
amplifier, regulator, squarer and powerdown blocks extracted from their layouts (capacitance
only) and the ready comparator as a schematic. The amplifier had its 8/4 servo pair and the
0.2225 to 0.2215 reference change. Limits in brackets are the specification's, or the
project's where marked.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.62 V
     - ff, 85 C, 1.62 V
     - tt, passives high
     - tt, passives low
   * - XIN amplitude, mV (300 to 600, goal 360 to 440)
     - 399.2
     - 396.5
     - 398.1
     - 385.8
     - 411.2
   * - lowest xin, mV (project, at least -300)
     - -98.0
     - -60.4
     - -129.4
     - -64.3
     - -108.7
   * - xout trough, mV (project, at least 150)
     - 232.4
     - 225.1
     - 232.6
     - 325.4
     - 292.3
   * - xout crest below vdd, mV (project, at least 250)
     - 481.3
     - 481.6
     - 482.1
     - 593.3
     - 567.4
   * - clock, MHz (15.9 to 16.3)
     - 16.096
     - 16.096
     - 16.096
     - 16.096
     - 16.096
   * - envelope ripple, % (at most 5)
     - 0.0015
     - 0.0022
     - 0.0014
     - 0.0013
     - 0.0015
   * - envelope overshoot, % (project, at most 10)
     - 0.0010
     - 0.0015
     - 0.0007
     - 0.0009
     - 0.0009
   * - run current, uA
     - 160.0
     - 152.9
     - 162.0
     - 152.8
     - 167.6
   * - XIN peak when ready rises on the top bench, mV (information)
     - 216.3
     - 202.2
     - 213.8
     - 207.8
     - 215.5
   * - negative resistance at start-up, ohm (at least 200)
     - 294.9
     - 297.5
     - 279.2
     - 260.3
     - 322.5
   * - start-up bias settling, us (at most 5)
     - 1.61
     - 1.68
     - 1.46
     - 1.49
     - 1.32
   * - peak supply current after en, uA (information)
     - 764
     - 1003
     - 972
     - 1216
     - 1224
   * - duty cycle at 300 mV, % (45 to 55)
     - 51.82
     - 48.91
     - 51.31
     - 49.95
     - 49.96
   * - squarer current, uA (project, at most 45)
     - 3.02
     - 2.20
     - 8.05
     - 5.31
     - 5.46
   * - ready trip on the slow ramp, mV (project, 180 to 220)
     - 199.3
     - 198.7
     - 199.1
     - 196.3
     - 203.5
   * - ready hysteresis, mV (project, 10 to 60)
     - 41.4
     - 27.2
     - 40.3
     - 36.5
     - 35.1
   * - xout mean at start-up bias, mV (project, 700 to 900)
     - 720.4
     - 720.3
     - 720.3
     - 800.3
     - 800.3
   * - xout servo undershoot, % (at most 20)
     - 0.50
     - 0.95
     - 2.60
     - 4.80
     - 0.46
   * - law set point, mV (project, 360 to 440)
     - 398.7
     - 417.4
     - 402.7
     - 398.3
     - 413.2
   * - power-down current, uA (at most 0.5 at ff_hot)
     - 0.00015
     - 0.00005
     - 0.00026
     - 0.00008
     - 0.00008

Every block works at every crossing and every figure is inside its limit. The ready trip on the
top bench reads 3 to 17 mV above the slow-ramp trip. It takes the amplitude of the cycle in
which ready rises while the envelope is still growing, which we take to be the cause. The first
cut's 227 mV at ss, 85 C, 1.62 V now reads 216.3 mV there. The peak supply current after en is
the whole macro's (the startup bench's inrush_ua), and reaches 1.22 mA at tt with low passives.
Its duration was not measured.

The kick latch and the new arm
------------------------------

After the kick latch and the new arm delay, the law and startup benches were run again at the
five crossings (signoff sim of ``sweeps/crossings.toml``, 2026-12-25, extracted blocks). The law
kicks once at every crossing, with set points from 398.5 to 417.6 mV. The startup bench gives
these arm figures on the merged design (07:35 UTC):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias within 5% (us)
     - arm (us)
     - arm margin (%)
   * - tt, high passives
     - 1.43
     - 3.36
     - 134
   * - tt, low passives
     - 1.27
     - 2.06
     - 62

With typical transistors and both passives at one extreme, arm follows R times C. It then
rises after 3.2 us with high passives and before 2.2 us with low ones, outside the window that
arm_delay and arm_latest hold at the three corners, while the margin to the settled bias stays
above 60%. The case is in the pending list. At the other three crossings arm was run on
powerdown_alone only, and reads 2.27 to 3.09 us, inside the window.

Restart after a short low
-------------------------

Once powerdown emptied vdd_sw in sleep and the regulator held its start-up state while vdd_sw is
off, the startup, startup_again, regulator_law and powerdown benches were run again at the five
crossings (signoff sim of ``sweeps/crossings.toml``, started 02:21 UTC on 2026-12-26, extracted
blocks).

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.62 V
     - ff, 85 C, 1.62 V
     - tt, passives high
     - tt, passives low
   * - bias within 5% after a second enable, worst of lows 0.3 to 1.2 us, us (project, at most 5)
     - 1.55
     - 1.46
     - 1.42
     - 1.43
     - 1.24
   * - start-up bias settling, us (at most 5)
     - 1.61
     - 1.53
     - 1.46
     - 1.48
     - 1.29
   * - in-rush charge in the first microsecond, nC (information)
     - 0.051
     - 0.081
     - 0.117
     - 0.163
     - 0.202
   * - arm after en, us (project, at most 3.2)
     - 2.91
     - 2.27
     - 3.09
     - 3.37
     - 2.06
   * - law set point, mV (project, 360 to 440)
     - 399.0
     - 417.6
     - 403.1
     - 398.5
     - 413.5
   * - vbp kicks after the first (project, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power-down current, uA (at most 0.5 at ff_hot)
     - 0.00018
     - 0.00008
     - 0.00028
     - 0.00011
     - 0.00011

The restart holds at every crossing. arm still leaves its window with both passives at one
extreme, as the pending list records.
