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
     - Held at first. The amplitude was PTAT. The crossing run of the top bench at ff, 85 C,
       1.62 V gave 528 mV on xin and an xout trough of 66 mV, below the plan's 0.15 V. At ff_hot
       the trough was first 69 mV as well, because the precharge switches fed xin below vss and
       railed the servo; smaller switches moved it to 194 mV. The new regulator of the first
       cut's review (case 1) made the amplitude flat over temperature.
     - Project rows xout_trough (top bench at every corner's own supply, 1.62 V at ss_cold) and
       xout_trough_low_supply (tt and ff_hot at 1.62 V, in signoff/low_supply.toml), at least
       150 mV.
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
     - the logic bench's reset test (its figure logic.reset_unknowns) counts unknowns on the
       outputs and every register after arm has been low for 100 ns, and
       tests/test_qualifier.py shows that a release flop without its clear is caught.

Review of the first cut
-----------------------

A clean-clone CI run of the first cut and top-bench runs at the crossings gave ten findings. The
table gives what we changed and the run that now covers each. Figures are from signoff benches
on the schematic, with the powerdown block extracted, on 2026-12-24 (the README's results table
names each run).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The Vittoz amplitude followed absolute temperature (315, 428 and 547 mV at ss_cold, tt
       and ff_hot), xin reached -396 mV at ff_hot and the xout trough was 66 mV at ff, 85 C,
       1.62 V.
     - high
     - New regulator. A pfet peak detector on a capacitive divider of xin (about 0.5, biased at
       vref) is weighed against a replica with its gate at vss and six times the detector's
       current, so the set point is about vref over the divider ratio. A gain stage of about 7
       drives a weak-inversion pair whose tail sets the largest current.
     - top bench at every corner (rows amplitude, xout_trough, xin_floor, xout_crest) and at
       1.62 V at tt and ff_hot (xout_trough_low_supply, xin_floor_low_supply,
       xout_crest_low_supply); regulator_law bench with 20 mismatch samples (regulator_setpoint,
       regulator_setpoint_mismatch); crossings table.
   * - 2
     - The squarer's current moved 50 times over the corners.
     - medium
     - Longer channels in the self-biased first stage (see the squarer's cell).
     - project row squarer_current (at most 45 uA) at every corner, with the duty rows.
   * - 3
     - The start-up kick drove the amplifier to 2.5 times its start-up current.
     - medium
     - The old kick is gone. A reference start-up pulls its mirror through a weak 0.42/8 nfet,
       and a vbp kick that senses vbp ends above the start-up level of vbp.
     - startup bench prints inrush_ua (peak supply current) and overshoot_pct, no row.
   * - 4
     - The xout mean sat 16 mV under its upper bound at ff_hot with no mismatch run.
     - medium
     - Mismatch samples on the servo bench. They showed a 5 mV sigma from the servo's 4/2 pair
       and 2/2 mirror, doubled by the sense halving, so both are now 8/4 (same W/L, so the same
       gm and crossover), and the reference is 0.2215 vdd, which centres the spread in the
       window. Most of the remaining spread comes from the two dividers' resistors.
     - project row xout_mean_mismatch, 20 samples at every corner.
   * - 5
     - The ready trip read 227 mV in a top run at ss, 85 C, 1.62 V, and had no mismatch run.
     - medium
     - The ready_trip bench runs at the crossings, and the row has samples. The top bench's
       figure is the amplitude of the XIN cycle in which ready rises, while the amplitude still
       grows quickly. We expect it to sit above the slow-ramp trip by the growth within the
       comparator's delay, which the crossings table compares but no run isolates.
     - project row ready_trip_mismatch (10 samples at every corner); crossings table.
   * - 6
     - The squarer deck named the kit's install path.
     - low
     - The include names the kit through ``$PDK_ROOT``.
     - squarer bench.
   * - 7
     - The xout servo's stability row is now in the specification's limits.
     - low
     - The limits were copied again and the project's own row of that name removed.
     - ``signoff lock``.
   * - 8
     - A hold node starting below its zero-amplitude level, or the precharge step of xin, would
       read as amplitude and hold the amplifier near zero current.
     - high
     - The detector's hold capacitor returns to vdd_sw, so the peak node starts high, and the
       replica starts at 0 V. Both err towards zero amplitude. The divider settles a step of xin
       in about 0.1 us.
     - startup_bias at every corner and the full-Q restart bench.
   * - 9
     - A missing or late vref would qualify a clock.
     - medium
     - A vref-present check in the ready comparator (a pfet pair against vdd_sw/12) gates ready.
       With vref at 0 V the new law also holds the amplifier near zero current.
     - vref_late bench: vref held at 0 V for 30 us after en, then ramping in (rows
       vref_missing_ready, vref_missing_clock, vref_late_ready).
   * - 10
     - A weak-inversion law alone drifts by 2.2 nUT per e-fold of current.
     - medium
     - The gain stage ahead of the law, no integrator, a 0.4 us differential filter.
     - project row envelope_overshoot and the ripple row on the top bench.

Review of the new amplitude law
-------------------------------

The new regulator, with its vref-present check, was given as a half-page note, with the
specification and the plan, to one reader who had no part in it and worked by hand calculation
only. The reading came after the first top runs of the circuit. It found no high or medium fault
and four low ones.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 11
     - With vref at 0 V the law switches fully away from vbp, so the amplifier current falls to
       near zero instead of settling near 80 mV as the plan expected. The vbp kick then fires
       repeatedly, giving amplifier pulses of up to about 70 uA (near 10 uA on average), too
       weak to start the crystal. With vref at 0 V clk_raw never toggles, so clk_ok staying low
       shows less than ready staying low.
     - low
     - Held. No clock is qualified and the pulses cost current only while vref is missing. A
       one-shot kick after en is the fix if the current matters.
     - vref_late bench (ready and clk_ok); the pulse count is not printed.
   * - 12
     - The gain stage's input pair has about 0.09 V of Vds at ff_hot and at ff, 85 C, 1.62 V, so
       its gain can fall from about 7 to 5 and the set point can rise by 9 to 17 mV there.
     - low
     - Held. The law bench reads 399 mV at ff_hot against 395 mV at tt. A small common-mode
       loop on the gain stage's outputs would give the pair more room.
     - regulator_law at every corner, crossings table.
   * - 13
     - The divider's capacitors are 0.83 and 0.67 pF, not equal as the note said, so the set
       point is near 400 mV, not 415 mV.
     - low
     - The note was out of date. The bottom capacitor was cut on purpose after the detector
       grew to 80/0.5, to bring the set point back near 400 mV.
     - regulator_setpoint and amplitude rows.
   * - 14
     - The plan's loop budget leaves out the vbp pole and uses a 0.4 us filter where the circuit
       has 0.43 to 0.5 us, and the law's slope leaves 19 to 27 mV of error per e-fold. With all
       of it the reader found 51 to 59 degrees of margin at Q = 1,000 and a corner spread of
       about 7 mV.
     - low
     - Held, the budget errs by less than the margins.
     - envelope_overshoot and ripple rows at every corner.

The reader also worked through, and found sound: start-up at rest at ss_cold, the precharge
release (xin moves by millivolts, not the 0.5 V that the plan feared), the restart at 100 mV,
temperature flatness, the full-Q loop (about 90 degrees), the detector's slow release against
the envelope's decay, headroom at 1.62 V, the reference start-up, leakage in power-down and the
vref ripple.

The qualifier's last pulse
--------------------------

The logic bench found that clk_out was cut short when en fell during a high phase of clk_raw,
and the qualifier then held the pulse in progress with a gate latch (see the design failures).
In the macro, however, powerdown clamped clk_raw as soon as en fell, so the last clk_out pulse
could still be short, and the integrator was told to move the system clock off clk_out before
clearing en. That rule is gone. The qualifier now closes its gate on a low phase once it has
synchronised en, and powerdown keeps the core running until clk_ok falls or an RC floor runs
out (finding 23 below, and the clean_stop bench).

The model's sample deck
-----------------------

Two parts of the model bench's sample deck are bench constructs, not the macro. Threshold shifts
of the sustaining nfet and the pfet source are DC sources in series with their gates, in a copy
of the extracted amplifier. In the same copy, a 12 uS transconductor drives xin from the servo's
own sense and reference nets, so that the 40 kHz servo settles within the 10 us of a sample
instead of more than 20 us. It holds the same xout mean, and the figures that the model predicts
are checked against a transistor run of the unmodified core at Q = 1,000 in the same bench
(model_agreement, 0.30% at tt in the signoff sim of 18:54 UTC). The squarer and the comparator
are left out of the samples, which moved Rneg by 0.3 ohm at ff_hot.

Review of the drawn design
--------------------------

The drawn and extracted design was read by four readers side by side, each against runs of its
own: .noise and transient runs of the extracted squarer, the law bench taken to 650 mV, a
power-down run after a running oscillator, and extractions of bare MIM units. Its plan
additions (noise floor, sleep current, timing inside powerdown) were then read once more by
hand calculation. The findings are below, numbered as that review numbered
them. Figures in the failing cases are the review's. Figures in the last column come from
signoff benches on the extracted blocks, with the ready comparator as its schematic, in the
runs that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The extracted squarer at its trip point closed a regenerative loop through two sub-fF
       couplings (clk_raw to out1, out2 to the input). 98% of its integrated noise sat in a
       28 MHz peak, which gave the -133.8 dBc/Hz floor, and a 2 mV step on xin made it ring.
     - high
     - The second stage's unit is mirrored, so its input faces the first stage and its output
       the third, and out1 runs straight up over the first stage to the feedback resistor. The
       couplings fell from 0.32 and 0.16 fF to a few aF. The noise deck runs the first stage
       alone, with out2 and clk_raw held at AC ground, and the additive part at the running
       amplifier current.
     - project row squarer_ringing (squarer_step bench, extracted, every corner): 0% at every
       corner, against 54.6% on the old layout at tt. Stretch row phase_noise_floor and project
       row phase_noise_corners (model bench).
   * - 19
     - With Cc = 200 fF and Rf Miller-divided, only 0.6 to 0.67 of xin reached the first
       inverter.
     - medium
     - Cc is one 22 by 22 um MIM (about 1 pF), and the first stage has six units.
     - duty, squarer_100mv and squarer_current rows at every corner and over 30 mismatch
       samples; 0.87 to 0.98 of xin reaches the gate at 16 MHz (an AC deck on the extracted squarer,
       run outside the repository while it was designed).
   * - 20
     - The vbp kick fired again whenever the law cut the current below about 2%, six times from
       519 mV at tt.
     - medium
     - A latch, cleared by the rise of vdd_sw, opens the kick's pull-down for good once the
       mirror carries a few percent of the law's largest current.
     - project row law_kick_once (regulator_law bench to 650 mV, every corner and 20 mismatch
       samples): no kick after the first, against 10, 4 and 16 on the old regulator.
   * - 21
     - The ready comparator's tap drew about 110 nA from vref in sleep, the qualifier's cells
       leak about 0.3 uA at the fast Liberty corner, and the powerdown bench held en low from
       time zero.
     - medium
     - The tap's foot is an nfet on vdd_sw. The powerdown bench powers down after a 10 us run.
       The qualifier sits behind a header on enb, its outputs are clamped low while en is low,
       and its clear is arm.
     - project rows vref_sleep_current (powerdown bench) and macro_sleep_current (macro_sleep
       bench, the routed qualifier's gates in the kit's SPICE cells, ff_hot).
   * - 22
     - The arm delay met its 2.2 us floor at ff_hot (2.286 us) only with the extraction's
       plate-to-plate MIM term.
     - medium
     - Both RC stages now trip a pfet threshold below vdd (a strong pfet against a weak nfet),
       which cancels most of the RC's spread, and the delay is centred in its window.
     - project rows arm_delay (powerdown_alone, extracted, 2.2 to 3.2 us), arm_margin (at least
       10%) and arm_latest (at most 3.2 us) on the startup bench at every corner.
   * - 23
     - The logic bench's core model kept clk_raw running for three cycles after en fell, while
       the macro clamped it at once, and it always dropped ready before en. A qualifier whose
       counter or ready synchroniser had lost its clear passed with 0 errors, since the reset
       test looked only at the outputs.
     - high
     - The core model now follows powerdown: clk_raw stops at once when the core stops, arm
       falls with it, and ready is the requested ready and arm. New scenarios let en fall with
       ready high after release, at several phases, and rise again, and stop a stuck crystal.
       The reset test counts unknowns on every register. The two Icarus benches are one.
     - project row logic_bench with the planted faults count_no_clear and ready_sync_no_clear,
       caught in CI. Run alone on each faulted copy while the faults were written, the bench
       gave 40 errors and 5973 unknowns, and 40 errors and 12071 unknowns. The clean stop on
       transistors: project row clean_stop_runts (clean_stop bench, sleep configuration, every
       corner), 0 at each corner in the CI run of the README's results table.
   * - 24
     - The clock gate (a latch and an AND) was not timed, its two inputs came from different
       branches of the clock tree, and en and ready were constrained as synchronous inputs.
     - medium
     - clk_out comes from the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, with our
       own simulation model. en, ready and count_select are false paths, arm is the asynchronous
       clear with the reset-removal argument beside it in the constraints, and clk_raw has a
       driving cell. The first flop of each synchroniser runs on a delayed clk_raw, so hold
       between the two flops needs no buffer (see the design failures).
     - project rows logic_gate_slack (the gate's enable against clk_raw, slow and fast, 5%
       derate) and logic_synchronisers (both synchronisers joined directly in the routed
       netlist), beside logic_slack and logic_routing (flow bench).
   * - 25
     - The fit's basis followed only shapes that split into x and y parts, the Figure 4 sinc
       test missed at every seed tried, and active learning did no better than a Latin
       hypercube on the Figure 3 test.
     - high
     - An elastic-net path of our own over a library with Gaussians along each input, along
       x + k y and centred on the samples, in the same Pareto set and inverse-test-error
       weights. The model bench learns on the fit's own inputs (the reached XIN amplitude) and
       outputs (Rneg and supply current).
     - tests/test_model_fit_shapes.py: a diagonal ridge below 1% NMSE after 25 samples, and a
       Figure 7 comparison over ten seeds (active median 0.38% against a random 75th
       percentile of 18.4%). The sinc test, a tilted ridge and a round bump remain listed
       misses (strict xfail, and the pending list).
   * - 29
     - A PTAT current into a MIM spreads about 2.5 to 1 over the corners.
     - medium
     - Not used. See 22.
     - as 22.
   * - 30
     - When en fell on a running full-Q crystal, the motional current swung both pins about
       0.4 V around vss through the clamps.
     - medium
     - The xin-to-xout switch (20/0.15) closes with the clamps and stays closed through sleep,
       so the current circulates in the short.
     - project rows sleep_entry_pin_min, sleep_entry_running and sleep_entry_en_fell
       (sleep_entry bench, every corner). With the switch gated by the precharge alone, as
       before, the same run gave -362 mV at ff_hot (plain ngspice, outside signoff).

Found after sign-off
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a 1.0 to 1.2 us low on en, ksense kept its running level and the bias missed
       5 us at ss_cold.
     - high
     - vdd_sw is emptied and the regulator's start-up state held in sleep.
     - row startup_bias_again (startup_again bench)
   * - 2
     - Noise floors of the squarer on an ideal supply were given as the macro's. On vdd_sw its
       first stage has less gain, so the macro misses the stretch goal.
     - medium
     - Documents narrowed; stretch goal written as not met.
     - pending row phase_noise_corners
