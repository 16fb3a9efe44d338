Crossings
=========

Beyond the three signed-off corners, each block's shortest bench and the top bench were run once
at the crossings that the specification's ranges allow. The run is ``make crossings`` of
2026-12-24, which simulates ``sweeps/crossings.toml`` (outside CI). The powerdown block was
extracted from its layout and the other blocks were schematics (the amplifier and regulator
were drawn later the same day). The squarer was the first cut with stacked first-stage devices
that its own runs also use. Limits in brackets are the specification's, or the project's where
marked.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.62 V
     - ff, 85 C, 1.62 V
     - tt, passives high
     - tt, passives low
   * - XIN amplitude, mV (300 to 600, goal 360 to 440)
     - 393.2
     - 388.3
     - 389.5
     - 379.1
     - 403.3
   * - lowest xin, mV (project, at least -300)
     - -88.7
     - -46.7
     - -115.6
     - -53.6
     - -95.8
   * - xout trough, mV (project, at least 150)
     - 242.2
     - 239.2
     - 246.1
     - 337.0
     - 305.8
   * - xout crest below vdd, mV (project, at least 250)
     - 487.4
     - 489.5
     - 490.5
     - 599.1
     - 574.8
   * - clock, MHz (15.9 to 16.3)
     - 16.096
     - 16.096
     - 16.096
     - 16.096
     - 16.096
   * - envelope ripple, % (at most 5)
     - 0.0015
     - 0.0019
     - 0.0013
     - 0.0014
     - 0.0014
   * - run current, uA
     - 155.6
     - 147.2
     - 156.7
     - 148.1
     - 162.0
   * - XIN peak when ready rises on the top bench, mV (information)
     - 217.7
     - 202.4
     - 214.1
     - 213.5
     - 216.6
   * - negative resistance at start-up, ohm (at least 200)
     - 304.7
     - 276.8
     - 283.2
     - 275.0
     - 321.7
   * - start-up bias settling, us (at most 5)
     - 1.38
     - 1.43
     - 1.25
     - 1.30
     - 1.15
   * - peak supply current after en, uA (information)
     - 631
     - 858
     - 798
     - 1040
     - 986
   * - duty cycle at 300 mV, % (45 to 55)
     - 51.83
     - 48.92
     - 51.30
     - 49.93
     - 49.97
   * - squarer current, uA (project, at most 45)
     - 2.74
     - 2.00
     - 7.56
     - 4.91
     - 5.02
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
     - 723.3
     - 723.3
     - 723.2
     - 803.6
     - 803.5
   * - xout servo undershoot, % (at most 20)
     - 0.43
     - 0.41
     - 1.15
     - 3.17
     - 0.41
   * - law set point, mV (project, 360 to 440)
     - 391.2
     - 405.8
     - 391.9
     - 389.6
     - 403.3
   * - power-down current, uA (at most 0.5 at ff_hot)
     - 0.00018
     - 0.00005
     - 0.00029
     - 0.00008
     - 0.00008

Every block works at every crossing and every figure is inside its limit. The ready trip on the
top bench reads 15 to 19 mV above the slow-ramp trip at the hot crossings. It takes the
amplitude of the cycle in which ready rises while the envelope is still growing, which we take to
be the cause. The first cut's 227 mV at ss, 85 C, 1.62 V was not rerun to confirm that.
