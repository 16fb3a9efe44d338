Design failures
===============

Each note is a failure met while building the first cut, with its cause and the fix. The runs
are signoff benches on the schematic unless a note says otherwise.

Amplifier current rang at half the time step
    The startup bench read a 17% spread over the last 2 us, because the ammeter current in the
    amplifier's source alternated by 10 uA from one 2 ns step to the next. This is trapezoidal
    ringing, not the circuit. Every bench now runs with ``method=gear`` from the ``[spice]``
    options of the configuration, and the spread fell below 0.01%.

Regulator did not regulate
    With the sense and diode transistors at W/L 20 and 10 uA the pair ran in moderate inversion,
    and 440 mV on xin cut the current by only a few percent, so the amplitude grew to 700 mV and
    xout hit vss. The pair is now W/L 100 at 2.5 uA a side, in weak inversion, where the mean
    current rises as I0(A/nUT), and the divider ratio went from 0.22 to 0.28.

Amplifier mirror ran 45% high
    The regulator's 4 um diode and the amplifier's 10 um fingers differ in width effects, so vbp
    gave 526 uA instead of 360 uA. The amplifier PMOS is now 60 fingers of exactly the diode's
    4 um.

Start-up kick never let go
    The start-up pull-up (0.4 uA) was stronger than the transistor meant to turn it off (W/L 8 at
    the diode's gate voltage), so the kick kept pulling vbp and added 3.4 uA to the loop. That
    transistor now matches the diode's density and sinks ten times the pull-up.

Pull-up length out of the model's range
    A single 50 um long PMOS found no model bin, since pfet_01v8 bins end at L = 20 um. The pull-up
    is now two 20 um devices in series.

Regulator filter slower than planned
    The 200 kOhm filter drove the gates of sixteen ratioed units (about 3 pF) as well as its own
    1 pF, so its time constant was near 0.8 us and the amplifier current overshot while vfilter
    lagged. The filter is now 50 kOhm into those gates alone (about 0.15 us).

Start-up either slow or overshooting
    A kick into the diode side avoided the overshoot but took 12 us at tt and did not start at
    ss_cold, because vbp carries 4 pF that the loop's own few uA cannot move quickly. The kick
    pulls vbp again, with L = 4 um, and the amplifier sees up to twice its current for the first
    microsecond. The top bench's railed rule therefore reads the start-up current from 5 us on.

Co-simulation time reversal
    With a 10 ps output delay on d_cosim, ngspice rejected steps that d_cosim had shortened for a
    qualifier event, Icarus could not step back, and each of 107 such events voided the top run.
    The qualifier's outputs now take 1 ns, more than the 0.5 ns analog step, and the run is clean.

Icarus unknown test
    Icarus 13 returned 1 from ``$isunknown`` on a concatenation of two known bits, so every sample
    of the qualifier test read unknown. Each bit is now compared with 0 and 1 on its own.

Supply current sign
    ngspice gives a supply's current as negative, which would pass the 250 uA maximum at any
    value. measure_top.py refuses a current that is not positive, and the deck writes the current
    into the core.

Gear integration damped the full-Q crystal
    The first restart run grew from 94 to only 130 mV in 250 us, a third of the rate that the
    negative resistance predicts. A crystal alone, rung and left to decay, showed why: at a 0.5 ns
    step gear integration damps it as if Q were about 36,000, which adds some 55 ohm to the 40 ohm
    motional resistance at full Q (about 1 ohm at Q = 1,000). The restart run now integrates
    trapezoidally, which keeps the crystal's Q within 0.2% of a 0.1 ns reference.

Ready trip lagged the ramp
    The comparator's second stage first had a gate sized for the output load. Its Miller
    capacitance slowed the first stage, and on the ready_trip bench's 5 mV/us ramp the trip came
    6 mV late. The second stage is now a small W/L 2/0.5 device, and the output inverters carry
    the load.

Precharge switches fed xin below vss
    In the top bench at ff_hot the xout mean sat at 736 mV instead of 881 mV, and its trough at
    69 mV. xin swings 0.38 V below vss there, and every nfet on xin with its gate at vss then
    conducts. A copy of the top bench that also saved vb and the switch currents showed the 4/0.15
    precharge switch from xout feeding 0.28 uA into xin, more than the servo's 0.2 uA tail can
    return through Rb, so the servo railed. The precharge switches are now 0.42/0.5 nfets with
    pfets beside them (gates at vdd when off), the xin clamp is 0.42/1, and the precharge lasts
    1.75 us instead of 1 us so that the weak switches finish at ss_cold (nfets alone gave 5.7 us
    on the startup bench there). In the top bench at ff_hot the xout mean rose to 860 mV and the
    trough to 194 mV. The planted precharge fault, which had killed the
    negative resistance through the strong switch, now shows as an xout mean near 650 mV, and
    its entry names the xout_mean row.

Plan's headroom missed at a crossing
    The top bench at ff, 85 C and 1.62 V gives 528 mV on xin and an xout trough of 66 mV, below
    the plan's 0.15 V, while the crest leaves 0.35 V. The Vittoz amplitude rises with absolute
    temperature, and at 1.62 V the two margins together leave room for about 500 mV. No fix is
    built yet. A temperature-flat amplitude law is the cause to address. The project row
    xout_trough holds the case, and it stays in ``signoff/pending``.

Amplitude law: law starved at ss_cold
    The first version of the new regulator filtered each gain-stage output with a capacitor to
    vss. On the startup bench at ss_cold the amplifier then sat at 7 uA with xout at vdd after
    20 us. A copy of the bench that also saved the regulator's nodes showed the outputs' common
    mode creeping up through the weak diode, so the law's tail had no headroom for microseconds,
    vbp arrived after the precharge had ended, and the gate was left to the slow Rb pole. The
    filter is now one capacitor across the two outputs, and a vbp kick pulls vbp down while it
    sits within a pfet threshold of vdd. The startup bench then settled in 1.3 us at ss_cold.

Amplitude law: reference start-up overshoot
    With a 0.42/1 nfet pulling the reference's pfet mirror down at start, the mirror overshot,
    every tail conducted several times its current, and the amplifier peaked at 4.2 times its
    start-up current at ff_hot (startup bench, 1477 uA). The pull-down is now 0.42/8 and the
    vbp kick 0.42/4, and the amplifier's peak fell to 1.9 times (689 uA at ff_hot).

Amplitude law: law bench read a false set point
    The regulator_law bench first ramped XIN up to 550 mV. Past about 2% of its largest current
    the law lets vbp rise until the vbp kick fires, and the kick's pulse crossed the half-current
    level again, so the bench averaged a crossing 135 mV away. The ramp now stops at 460 mV, and
    the bench takes only the crossings before the current first falls below a quarter, which
    spans the 16 MHz ripple's chatter. A first version took the crossings within 1 us of the first
    one, and its own known-answer test, with 0.3 uA of ripple on a 10 uA law, read 396.9 mV
    instead of 400 mV, because the chatter lasted longer than the window. The kick firing at 2%
    of the current is noted in the design review.

Amplitude law: set point mismatch
    With 20/0.5 detector and replica pfets the law's set point spread by 9 mV (sigma) over 20
    mismatch samples at tt, and reached 426 mV. They are now 80/0.5, the sigma is 5.4 mV, and the
    bottom divider capacitor was cut from 0.93 to 0.67 pF to bring the set point from 465 mV back
    to about 395 mV, since the larger gates load the divider.

Powerdown: arm delay missed at ss_cold once drawn
    The powerdown block's own bench (arm rising 2.2 to 3.2 us after en) read 3.41 us at ss_cold
    on the extracted layout and 2.196 us at ff_hot on the schematic. The small inverters after
    each RC delay sit near their trip point on the slow edge, so each fF of wiring on delayb and
    armb added about 6 ns, and Magic adds about 150 fF between the plates of each 39 by 39 MIM.
    The inverters are now 8/0.5 and 4/0.5, and the extracted delays read 2.68, 3.14 and 2.29 us.
    The same run showed three 0.15 um pfets leaking 57 to 97 nA each at ff_hot with en low. They
    are now L 0.5, and the macro's power-down current fell from 0.204 uA to under 1 nA.

vref_late bench ended before ready at ss_cold
    The clean-clone CI run of the drawn core read no rise of ready at ss_cold on the vref_late
    bench (row vref_late_ready). With vref at 0 V the law holds the amplifier near 4 uA, so the
    crystal rings down from 245 mV to about 20 mV in 30 us. Once vref arrives, the amplifier
    current takes about 10 us to return to 188 uA and the oscillation grows again from 17 mV with
    a time constant near 4.7 us, so ready was due near 57 us, after the bench's 55 us stop. The
    circuit does what it should, and the bench now runs to 80 us and prints the time from vref
    passing 100 mV to ready (ready_after_vref_us).

Servo: xout mean under its window over mismatch once extracted
    On the extracted amplifier, the servo bench's 20 mismatch samples read 689.4 to 737.8 mV at
    ss_cold (project row xout_mean_mismatch, at least 700 mV) and up to 899.0 mV at ff_hot
    (at most 900 mV), a sigma of about 11 mV. The servo's 4/2 input pair and 2/2 mirror set most
    of it, and the sense divider's halving doubles their offset at xout. Both are now 8/4, which
    keeps the W/L and so the crossover, and the sigma fell to about 5 mV. A 16/2 pair gave the
    same spread but 3 to 4% of ringing. The reference moved from 0.2225 to 0.2215 vdd to centre
    the window, and the samples now read 712.5 to 730.3 mV at ss_cold and 872.1 to 891.1 mV at
    ff_hot (signoff sim of the servo bench, extracted amplifier and regulator).


Restart bench out of time on the extracted blocks
    The full-Q restart bench, which took about 13 minutes on the schematics, did not finish
    within its 25 minutes at tt once the amplifier, regulator and squarer were extracted. A
    40 us slice ran in 208 s with the extracted squarer and 203 s with its schematic, so the
    squarer is not the cause, and the run is just slower with the extracted parasitics. At a
    1 ns step the same slice ran in 138 s, and the xin envelope agreed within 0.05 mV (trap
    keeps the crystal's Q at that step). The bench now runs at 1 ns, with 30 minutes allowed.

Qualifier cut the last clk_out pulse when en fell
    The new logic bench drops en at several phases of clk_raw around a behavioural core that
    keeps its clock running for three cycles. With clk_out = released AND clk_raw, and released
    cleared at once by en, a fall 0.1, 5 or 20 ns into a high phase left a runt on clk_out
    (14 in each simulator). A latch that is open only while clk_raw is low now sits between the
    release flop and the AND gate, as in a clock-gating cell, so the pulse in progress finishes.
    A first version kept the release flop on the falling edge, and the flow then reported a
    worst setup slack of exactly 0 ns, which was the latch borrowing 1.08 ns of its 30.84 ns.
    The release flop now sets on the rising edge that brings the count to its target, so the
    latch sees released half a period before it opens. The release still comes after exactly
    16 << count_select counted cycles, and the flow's worst slack is 0.187 ns (fast hold) with
    16.2 ns of setup slack. The old Icarus testbench expected clk_out low at once when en fell,
    and now expects the pulse in progress to finish.

Model: active learning misses the sinc peaks (the first fit)
    On the two shifted sinc functions of the fitting paper's Figure 4, the sample selection put
    only 5 and 6 of 40 samples within distance 1 of the two peaks at seed 0, against 8 wanted,
    and 2 to 8 over seeds 0 to 5 with the distance weighted 8 to 1 against the output distance.
    Equal weights, up to 16 to 4, 6 to 14 initial samples, single picks, a rational basis and
    another batch rule gave the same picture. The hinge-basis fit does not follow the narrow main
    lobes, so a peak is found late or not at all. The test stays in as a listed miss (strict
    xfail), and the bench uses equal weights, with which the sigmoid test of Figure 3 reaches
    0.34% NMSE after 25 samples.

Model: the bench ran over its 6 minutes a corner
    The model bench took 7.1 minutes at tt. Its folder's time stamps showed 2 minutes for the
    40 samples and 75 seconds for the Q = 1,000 core run, with almost 3 minutes between them,
    where only the fits and the envelope solutions run. The fits take 0.1 s each, but one call
    of a fit takes about 3 ms, and the envelope integrals and the Runge-Kutta solutions called
    it some 40,000 times. Rneg is now tabulated once, at 1000 points in log amplitude, and
    interpolated. On the samples of the last CI run at tt the table gives the same steady
    amplitude within 1 uV and the same growth time to 0.01 us, and one signoff sim of the
    bench at tt (21:08 UTC, with two helpers' runs on the machine) took 5.6 minutes.

CI: over its 30 minutes
    The clean-clone CI runs took 47 and 51 minutes, and one after the model's Rneg table still
    took 40 (22:37 UTC). The folders' time stamps showed that signoff starts a configuration's
    runs in the order of its rows, the locked rows first, so the full-Q restart, the last
    project row, started 22 to 24 minutes in and then ran alone for 17 to 25 minutes. Listing
    its bench first changed nothing. The restart and the late-vref runs, the core's two longest,
    now have configurations of their own (signoff/restart.toml and signoff/vref_late.toml), with
    the same benches and rows, which CI starts at once beside the others. The next clean-clone
    runs took 27 minutes (23:20 UTC) and 31 minutes (23:57 UTC). The restart itself, one ngspice
    run, took 26 and 29 minutes of that under CI's load, so it now sets the CI time, and a
    slower run of it still misses the aim.

    In the 23:57 run the lemxtalclock configuration itself ended only 1.5 minutes before the
    restart. Its three top runs at 1.62 V, project rows after every locked row, started 18
    minutes in and ran 10 minutes, and its ss_cold run at 1.62 V repeated the ss_cold corner,
    which is at 1.62 V already. Up to twelve runs shared the eight cores, so the single restart
    run got less than a core. Those rows now run at tt and ff_hot in signoff/low_supply.toml,
    which CI starts at once, xout_trough holds at every corner's own supply, the other
    configurations run at nice 10 so that the restart keeps a core, and pytest runs beside
    signoff. The clean-clone run of 01:49 UTC on 2026-12-25 took 26.4 minutes, the restart
    23.8 of them, but its flow failed (next entry). With that mended, the run of 02:20 UTC
    passed in 25.0 minutes. The restart's ngspice run took 22.4 of them, and lemxtalclock ended
    last, 25 minutes in. The runs of 02:49 and 03:25 UTC took 25.6 and 24.9 minutes.

Flow: stopped under make -j
    In the clean-clone CI run of 01:49 UTC on 2026-12-25, ORFS stopped at once with no rule for
    2_1_floorplan.sdc, so logic_slack and logic_routing gave no value. make test had run
    pytest and signoff through make -j 2, and run_flow.py passed make's job server on to ORFS.
    With MAKEFLAGS=-j2 in its environment the old script stops the same way. run_flow.py now
    drops make's own variables before it calls ORFS (a known-answer test holds this), and make
    test starts pytest in the background, so no make below signoff sees -j.

Squarer: the extracted stages rang as a loop
    With xin quiet, the extracted squarer's .noise held 98% of its noise in a 28 MHz peak, and
    the new step bench read a second peak of 54.6% of the first at tt. At the stage boundaries
    the second stage's output stub faced the first stage's gate stub, clk_raw's stub faced
    out1's, and out1's track ran over the third stage. The second stage's unit is now mirrored
    and out1 rises straight to a resistor head over the first stage. The couplings fell from
    0.32 and 0.16 fF to about 5 and 4 aF, and the ringing reads 0% at every corner.

Squarer: the noise floor misses -145 dBc/Hz at ss_cold
    With the loop gone and the coupling at 1 pF, the model bench's estimate, the first stage on
    an ideal supply, reads -149.0 dBc/Hz at tt and -146.0 at ff_hot but -137.2 at ss_cold (both
    edges, clean-clone CI run of 08:19 UTC on 2026-12-25). There each first-stage unit
    runs on about 0.3 uA, and the kit's res_high_po model puts half of its body capacitance
    (about 69 fF of 138 fF for 1000 um) on out1, so the first stage's pole sits near 6 MHz and
    its gain at 16 MHz is only 3.5. Three attempts, on the schematic first-stage deck:

    1. Rf of 500 or 250 kOhm with a 22 or 32 um MIM: worse at every corner (250 kOhm and 32 um
       gave -142.9, -131.5 and -140.4 at tt, ss_cold and ff_hot).
    2. The first stage biased from a replica inverter, so that Rf no longer loads out1: the gain
       at ss_cold rose to 16 but the floor fell to -142.0, -132.9 and -139.0, because nothing
       holds the low-frequency noise down any more.
    3. Six or eight first-stage units instead of four: six gave -148.1, -139.2 and -144.5, eight
       -148.4, -140.7 and -144.8 but drew 47.7 uA at ff_hot, over the squarer's 45 uA. Six were
       kept.

    The ss_cold figure stays in the pending list (-137.6 dBc/Hz in the CI run on 830f320).
    Splitting Rf into 4 or 16 series pieces read 0 to 2.5 dB worse, so the kit's lumped resistor
    is slightly optimistic on noise. The macro misses the stretch goal at tt as well: on vdd_sw,
    behind its header, the first stage has less gain at 16 MHz than on the ideal supply of the
    estimate. No repair has been tried, and no bench here gives the macro's own floor.

Regulator: the kick latch set itself at power-up
    The first latch was set by sense nodes whose only pull-down is a mirror of nref. In
    power-down and before the reference runs they float at 0.6 to 1.3 V, so the latch came up
    set, the kick was lost and the bias took 17.5 us at ss_cold (schematic). A long nfet gated by
    vbp, which sits at vdd until the kick, now holds the set node low. A 0.42/20 nfet for it
    stopped the ss operating point (BSIM4 "Pclm is not positive"), so it is 0.42/16. A series
    pfet in the kick's gate (a NOR) cost 25 to 150 ns of start-up at ss_cold, so the latch's
    switch sits in series with the kick's pull-down instead, and its trunk is kept away from
    ksense, whose floating level had moved the kick 60 ns.

Regulator: the kick is not locked out with vref missing at ff_hot
    With vref held at 0 V on a development copy of the law bench, the new regulator kicks once
    and latches at tt and ss_cold, but at ff_hot it kicks twice and kgate then sits partly on
    (0.07 to 0.6 V), because the law's current never reaches the latch's level. The old
    regulator kicked 13 and 22 times there. The late-vref rows still pass. No fix was found yet,
    and the case is in the pending list.

Powerdown: the arm delay spread 37% over the corners
    Compensating only the arm stage brought the spread to 1.21 at best, because the precharge
    stage makes up about 70% of the delay. A trip at an nfet threshold compensated nothing, as
    the threshold falls with temperature as much as it rises with process. Both stages now trip
    about a pfet threshold below vdd (a 16/0.5 pfet against a 0.42/4 nfet), which gave a
    spread of 1.03 on the schematic and 1.055 extracted: 2.676, 2.824 and 2.678 us at tt,
    ss_cold and ff_hot. Extraction lengthens the delay more at ss_cold (+9%) than at ff_hot
    (+7%), so the delay was centred on extracted figures. A single 16 um pfet finger broke
    the well-tap distance rule (LU.3) and is now two 8 um fingers. The planted fault had to
    change with it: 240 drawn as 420 read 3.246 us, only 1.4% over the limit, so the slip is now
    250 drawn as 520 (3.29 to 3.44 us).

Powerdown: arm leaves its window with both passives at one extreme
    At the crossings with typical transistors and both resistors and capacitors at one extreme,
    arm reads 2.057 us (low) and 3.364 us (high) on powerdown_alone, outside the arm_delay
    window, because the delay follows R times C there. The arm margin on the startup bench stays
    above 50% at both, since the bias and detectors speed up and slow down with the same
    passives, but arm_latest misses at the high end. The case is in the pending list.

Sleep bench: twenty times slower with the qualifier's gates
    The first macro sleep bench kicked a Q = 1,000 crystal so that the logic ran, and had not
    finished after 26 minutes at ff_hot. A 0.6 us slice took 23 s with the routed qualifier's
    140 cells against 1.7 s without them, at the same 1300 time points, and the ringing crystal
    held the step near 0.5 ns for the whole run. The crystal now starts at rest, so the step can
    grow to 5 ns once the start-up has passed, and KLU replaces the sparse solver. The bench,
    the stock flow included, takes about 4 minutes at ff_hot. The logic sees its clear released
    but no clock in this run.

Model: the fit followed only shapes that split into x and y parts
    The ffx basis of hinges and pairwise products gave 0.87 NMSE on a diagonal ridge on a slope,
    exp(-(x - y)^2) + 0.25 x, written down with its 1% criterion before the basis changed. ffx's
    factory takes only its own bases, so the fit now runs its own elastic-net path
    (scikit-learn's enet_path) over inputs, squares, products and hinges, Gaussians along each
    input and along x + k y for k of 1/2, 1 and 2 either sign, and Gaussians centred on the
    samples, with the same Pareto set and inverse-test-error weights. The ridge reaches 0.55% at
    seed 0 (0.20 to 0.62% over seeds 0 to 9), and the model bench's Rneg fit error at tt fell
    from 9.3 to 2.9 ohm rms. Two shapes that do not lie along a basis line still miss (listed):
    a ridge along x - 0.6 y stays above 1% at three seeds of ten (19.4, 6.3 and 1.01%), and a
    round bump reads 28.8% at seed 0.

Model: late models of the new path were overfitted
    Models far down the path, and their least-squares refits, matched the six test samples and
    swung between them (ridge, 25 samples, seed 1: NMSE 1.74), and some predicted 400 times the
    output's range just off the samples. The path now stops once a model has more bases than
    0.7 of the training samples, and a Gaussian whose bump reaches no training sample (below 0.1
    on every one) is dropped, since no data sets its coefficient. Tests hold every refit inside
    the sampled range widened by that range, on a box a tenth wider, in two and five inputs.

Model: the sinc test still misses with the new basis (three attempts)
    The Figure 4 test wants 8 of 40 samples within distance 1 of each peak. First, the new basis
    alone with the output distance weighted 8 to 1 passes at seeds 1, 2 and 4 of 0 to 9, and
    seed 0 gives 7 and 3. Second, the weights: alpha 4 passes at no seed, 12 at two, 16 at one,
    and beta 0 or 3 at two and one. Third, a global search for the arg max of D_tot (a seeded
    local search around the ten best candidates) in place of the fixed candidates passes at one
    seed of ten and runs six times slower. More candidates (4000) passed at three seeds, and
    eight bootstrap refits at four but with 4 and 5 at seed 0. After a main lobe is first hit,
    only a quarter to a half of the later samples land within distance 1, because D_tot fills a
    ring at 1 to 1.5 around it first, and a lobe that no sample has touched by about the 25th is
    found too late. The test stays a listed miss (strict xfail) with its figures.

Qualifier: hold between the synchroniser flops at the fast corner
    With the flow forbidden to put a hold buffer between the two flops of a synchroniser, hold
    from en_first to en_sync read -0.04 ns at fast, because the 0.25 ns clock uncertainty on
    hold is more than a flop's clock-to-Q less its hold time, and no resettable flop of the
    library is slow enough. The first flops now take clk_raw through the kit's
    clkdlybuf4s50_1 (about 0.3 ns at fast). Marked dont_touch for the floorplan, that buffer
    stopped CTS (ODB-0370), so the mark is lifted before CTS. CTS then balanced its latency by
    padding every other flop by the same delay (-0.06 and -0.07 ns), which -skip_nets did not
    stop. The delayed branch is now a generated clock of its own. Hold at fast is 0.1495 ns
    and at slow 0.1348 ns, and the routed netlist joins both synchronisers' flops directly.

Faults: two planted patches stopped applying
    The qualifier's count_one_short patch no longer matched the new RTL's context, and the arm
    delay's arm_resistor_short patch no longer matched once the powerdown layout's delay table
    gained a column for the MIM side. Both were regenerated with the same slip and description.

Clean stop bench: the stop phases bunched in half a period
    The first bench let en fall four times a quarter of 62.5 ns apart in its phase, but the
    loaded crystal's period is 62.55 ns, and the stops landed at phases 0.52, 0.71, 0.89 and
    0.07 of a period, leaving a gap of 0.45. en now falls five times, 96.2 measured periods
    apart, which spreads the phases within 0.21 of each other at every corner.

Clean stop bench: out of time in CI
    The first clean-clone CI run with the clean stop bench (commit 089739c) failed the sleep
    configuration, because the bench, about 3.5 minutes a corner alone, passed its 15-minute
    limit with three corners running beside every other configuration, and that run was slower
    as a whole (lemxtalclock still running after 38 minutes). The limit is now 45 minutes. In
    the next run (commit 2999549, 25.1 minutes in all) each corner took about 9 minutes.

Regulator: the bias missed 5 us after a short power-down
    With no clock released, the core stops as soon as en falls. The startup_again bench runs the
    core for 12 us, lowers en and raises it again. At ss_cold lows of 1.0, 1.1 and 1.2 us left
    the bias 16.3, 21.4 and 21.8 us from settling (signoff sim at 01:29 UTC on 2026-12-26,
    extracted blocks). A copy of the bench that saved the regulator's nodes showed the cause.
    ksense, whose only pull-down is a 50 nA mirror of nref, kept its running level through the
    low, so kgate stayed low and the vbp kick fired only once the sink had pulled ksense down,
    about 2 us after en. By then the precharge had ended and the gate was left to the slow Rb
    pole, the failure of the first version of the law. vdd_sw (0.34 V after 1.1 us) and nref
    (0.48 V) still held part of their charge, and after a 0.3 us low the kick latch was not
    cleared either. Powerdown now empties vdd_sw while the core is stopped (a 1/0.5 nfet), and an
    inverter on vdd that sees vdd_sw off holds ksense, nref and the kick latch low, so that each
    enable starts from the state of the first. Copies of the bench with devices added at its top
    level, at ss_cold (01:33 to 01:35 UTC), showed that emptying vdd_sw alone made a 0.3 us low
    fail (22.0 us), that the clear of ksense alone passed every low, and that both together with
    the clears of nref and the latch gave 1.65 to 1.70 us for lows of 0.1 to 1.1 us, against
    1.81 us for the first enable.

    Drawn that way, the macro's power-down current at ff_hot rose from 0.5 to 5.8 nA (powerdown
    bench, 01:56 UTC) and still fell slowly 25 to 75 us after en. Split supplies on a copy of
    the bench put it in the vbp clamp, and the saved nodes showed why: the gain stage's outputs
    kept about 0.3 V with nothing to empty them, so the law pair conducted from vbp to the
    emptied vdd_sw. A fifth clear now holds the gain stage's common node low, and the current
    read 0.39 nA at ff_hot (powerdown bench, 02:19 UTC). With all five clears drawn and
    extracted, the bias after the second enable settles within 1.63 to 1.71 us at ss_cold for
    every low from 0.1 to 10 us (make low-times). The kick now also fires fully at the first
    enable, where ksense had floated to 0.4 to 0.6 V, so the in-rush charge in the first
    microsecond rose from 0.070 to 0.181 nC at tt and from 0.252 to 0.367 nC at ff_hot (startup
    bench, 02:19 UTC), while the bias settles within 0.07 us of its old time. In the CI run of
    02:32 UTC the model bench's 20 us transistor core run at ss_cold, which is still moving at its
    end (2.5%), read 350.1 mV against 357.0 mV before this change, so model_agreement there went
    from 6.49% to 8.60% against its 10%. The cause was not traced further. The top bench, 100 us
    long, reads the same 385.9 mV as before.

CI: 43 minutes, with the top runs near their time limit
    The clean-clone CI run of 02:32 UTC on 2026-12-26 (commit 5b22e0a) passed in 43.3 minutes,
    where the runs of 2026-12-25 took 24.8 to 25.1. Its top runs took up to 37 minutes each
    against a limit of 40 (20 minutes, doubled by patience). The same top bench at tt, run side
    by side on commit 8f0decf and on this design with nothing else on the machine (03:16 UTC),
    took 14.0 and 14.5 minutes, so the design costs about 4% and the rest is the machine. The top
    bench's limit is now 30 minutes, doubled to 60, so that a loaded machine does not void it.
    The specification's aim of 30 minutes for CI is missed in that run.
