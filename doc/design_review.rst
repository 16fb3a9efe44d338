Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second
reading of the plan and the specification added five cases. Each finding below was worked as a
concrete failing case. The table keeps the case, how bad it would have been, what we changed
and which run now covers it. Runs named here are signoff benches; a finding whose part is not
built yet says so. Figures in the failing cases are hand calculations from the review, and
measured figures come from the named bench on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Rb tying the xout mean to the xin mean, rectification pulls the gate mean to about
       0.2 V at 440 mV, so xout dips below vss at the current peak, the amplifier runs in triode
       and the regulator rails near 385 uA at tt.
     - high
     - Rb returns to a servo node (vb). The servo halves and low-passes xout, compares it with
       0.2225 vdd and drives vb from a PMOS-input transconductor with a 0.25 uA tail, so the xout
       mean sits at 0.445 vdd (0.72 to 0.88 V). The servo crosses near 40 kHz, below its
       second pole (Rb with Cb, about 1 MHz).
     - servo bench (project rows servo_stability and xout_mean) at every corner; the top bench
       prints xout_min_mv; amplitude and run_current rows.
   * - 2
     - Rb of 20 kOhm adds 14 ohm of loss, so the amplifier needs 171 to 195 uA and the total
       misses 250 uA.
     - high
     - Rb is 150 kOhm (2 ohm of loss).
     - run_current row at tt; negres bench carries Rb and every other load on the pins.
   * - 3
     - The amplifier's DC loop has its slow pole near Rb times C3 (about 1 us at 150 kOhm), so the
       bias can miss 5 us without help.
     - medium
     - For 1.5 to 2.1 us after en the precharge shorts xin to xout and vb to xin, so the gate starts
       at its bias.
     - startup_bias row at every corner.
   * - 4
     - A 2 us regulator filter cannot settle to 5% of a weak-inversion current within 5 us at
       ss_cold.
     - high
     - The filter is 50 kOhm into the gates of the ratioed transistor (about 3 pF), near 0.15 us,
       and the sense gate's bias path is 400 kOhm into 0.7 pF (0.28 us).
     - startup_bias row at ss_cold.
   * - 5
     - An 11-bit counter never reaches 2048, or releases at once when cut to 11 bits.
     - high
     - A 12-bit counter that holds at 16 << count_select.
     - Icarus tests count the exact cycles at every count_select, 0 and 7 included. The full
       logic bench and Verilator are not built yet (pending).
   * - 6
     - An equal-density replica makes the detector trip near 265 mV, and a body-affected NMOS
       follower near 340 mV, above the ss_cold amplitude.
     - high
     - The detector and its replica sit in the ready comparator. The replica runs at about six
       times the detector's density, and the detector has no body effect.
     - ready_trip bench (project rows ready_trip and ready_hysteresis) at every corner; the top
       bench prints ready_trip_mv.
   * - 7
     - Model samples that drive xin alone leave xout at a third of its real swing.
     - medium
     - The model will drive the motional arm with a current source between the pins.
     - Not built yet: the model is pending.
   * - 8
     - The phase-noise estimate used S_v/(2A²) and left out the squarer's wideband noise.
     - medium
     - The estimate will use S_v/A² plus σ²/(2A²f0).
     - Not built yet: the model is pending.
   * - 9
     - A railed loop has a flat envelope, so the stability row passes with nothing regulating.
     - medium
     - measure_top.py prints envelope_ripple_pct = 100 unless the amplifier current over the
       last 20 us is below 80% of its start-up value, the largest 1 us mean from 5 us on.
     - amplitude_loop_stability row; tests/test_measure_top.py holds both sides of 80%.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 1
     - At ff, 85 C and 1.62 V a PTAT amplitude near 550 mV leaves no headroom for a loosely held
       xout mean, and no run sits at that crossing.
     - medium
     - Held. The amplitude is PTAT. The crossing run of the top bench at ff, 85 C, 1.62 V gave
       528 mV on xin and an xout trough of 66 mV, below the plan's 0.15 V. At ff_hot the trough
       was first 69 mV as well, because the precharge switches fed xin below vss and railed the
       servo; smaller switches moved it to 194 mV. A temperature-flat amplitude law is not built.
     - Still open: project row xout_trough (top bench at 1.62 V at every corner, at least
       150 mV), listed in the pending list with its 65.9 mV at ff_hot.
   * - 2
     - After a short power-down the full-Q crystal still rings near 100 mV, and the precharge step
       on xin can make the detector assert ready before the amplitude is real.
     - high
     - Powerdown raises arm a second delay after the precharge, and the comparator drives ready
       low while arm is low.
     - restart bench, a full-Q crystal ringing at 94 mV when en rises, 400 us at tt (project rows
       restart_ready and restart_ready_once); ready_held_low on the ready_trip bench at every
       corner.
   * - 3
     - The top bench cannot tell a comparator that trips at 50 mV or is stuck high.
     - high
     - A ready_trip bench ramps a 16 MHz XIN sine from 0 to 300 mV and back.
     - Project rows ready_trip (180 to 220 mV), ready_hysteresis (10 to 60 mV) and
       ready_held_low (ready stays low while arm is low) at every corner.
   * - 4
     - Amplitude and running current are never measured on the extracted layout.
     - medium
     - Not built yet: the layouts come later. The top bench on extracted blocks is pending.
     - pending list
   * - 5
     - With en tied high at power-up the qualifier's flops start in any state and clk_ok can come
       up high.
     - high
     - The port table requires en low for at least 100 ns after vdd is valid.
     - tests/test_qualifier.py: en low for 100 ns gives known low outputs, and en high from
       time zero gives unknown outputs.
