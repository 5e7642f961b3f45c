Design review
=============

This table holds every finding of the design review of the architecture,
with its failing case, its severity, the project's fix and the test or
run that covers it. Each row names the step of the misty-rail
architecture, section Order of work, that builds that test or run, says
"Not built yet." until it is built, and names the rows of the pending
list that keep it open. The line bench, the decision run and the
tool's unit tests now cover findings 9 and 19 and parts of findings 4,
7, 12 and 17. The block benches of the controller (Controller blocks)
cover parts of findings 5, 10, 11, 13, 14 and 18 at block level. The
closed-loop benches, run in CI on the schematic in their short form
(Closed-loop benches), cover parts of findings 1, 2, 3, 5, 8, 13, 15, 16 and 17. No
other finding is covered yet by a test or run of this repository. A
review of the controller blocks added findings 22 to 27, the
closed-loop runs findings 28 to 32, the closed-loop cost review and
the block runs at the clock findings 33 to 39, the start-up and
quarter_power_pmos runs findings 40 to 42, the loop model findings
43 to 45, and the review of the closed loop's CI form and this
project's short-form runs findings 46 to 52, and a reading of the pin
tables finding 53, and the CI runs that stopped at the hour finding 54,
at the end. The loop model and its tests now cover parts of
findings 1, 7, 33 and 38.

First review
------------

Three independent reviews read the requirements and the plan side by
side before design work started. Their figures are hand estimates and
simple loop models, not simulations of the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - At ss_hot the 0.9 V reference is about 1.56 MHz. A full-period
       discharge lets the inductor current fall about 123 mA, which gives
       about 12 mV across the ESR and 11 mV on the capacitor, so the
       ripple reaches 20 to 24 mV against the 20 mV limit, and the pulse
       train cannot lower it.
     - high
     - Pulse-train the discharge too in quasi-steady mode, at a PMOS duty
       of about 0.9 Vout/Vg from a second comparator on 9/11 of vsense.
     - In part. The regulate reference runs of commit 7fd5021 on the
       schematic, one pulse a period, gave 3.98 to 7.68 mV of ripple
       over settled spans at six corners, and the heavy ripple at ss_hot
       lies inside a hand figure from the current swing, the ESR and the
       capacitor (Closed-loop benches). The short form in CI gives 5.45
       to 7.46 mV at six corners, inside a hand figure from the ESR and
       the current swing at ss_hot. The tool's
       loop model gives the regulate ripple within 14% of those runs at
       six corners (Loop model, Against the reference runs), and
       orbit-design, period-charge-rise and equation-two-hand in
       tests/loop.test test it. Listed under controller:spec:ripple.
   * - 2
     - A 2 to 20 mA load step stays inside the window, so the tied-window
       fault changes nothing, recovery is zero in both modes, the ratio
       is 0/0, and a crossing measure on a waveform that never leaves the
       band fails the run.
     - high
     - Print zero recovery when the output stays in the band, with no
       failed measure. Compare the modes on a reference step from the
       0.8 V to the 0.9 V frequency, and judge xor_window_tied with the
       project's check that adaptive recovery is shorter than always-on.
     - In part. The step bench prints zero when the output stays in the
       band, and its runs on the schematic did so (Closed-loop benches),
       as does its short form in CI at six corners. The tied-window run
       is not made. Step 5 builds the modes bench
       and the xor_window_tied fault. Listed under
       controller:spec:recovery_rise, controller:spec:recovery_fall,
       plan:modes_bench and controller:faults:xor_window_tied.
   * - 3
     - At ss_hot and 20 mA the first limit cycle after the initial state
       is about 18 us long, so a short window reads an efficiency of 66 to
       68% where the balanced figure is about 91%.
     - high
     - Compute efficiency from the energy balance less the change of
       energy stored in L and C, over whole limit cycles that start after
       the first discharge decision.
     - In part. The heavy bench computes efficiency that way over whole
       limit cycles (Closed-loop benches), in CI over the first two
       cycles from the loop model's orbit, 94.3 to 97.9% at six corners.
       Two placements of the window at ss_hot, over three and two
       settled cycles, give 93.90 and 93.65%, within one point. Listed
       under
       controller:spec:efficiency.
   * - 4
     - A signed output error is negative at every corner and fails a lone
       maximum. Moving the decision to tap 19 shifts the set point by 26
       to 33 mV, so whether a 30 mV row catches it depends on each corner's
       clean error.
     - high
     - Print error magnitudes, with the signed value under another name.
       Predict the mean with the limit-cycle offset and the flop and
       level-shift delay. Judge nineteen_stages on setpoint_mc over 40
       samples after the clean and faulted set points are measured side
       by side, and keep it listed if it is not caught.
     - In part. The line bench prints setpoint_error_mv as a magnitude
       and setpoint_signed_mv beside it, at every corner and over 40
       samples at each tt corner, and the prediction counts the measured
       level shift (Line bench, Delay model). nineteen_stages moved the
       nominal set points down by 22 to 38 mV and is caught by setpoint_mc
       at tt_hot. The prediction now holds the loop model's limit-cycle
       offset, 0.08 to 0.43 mV at 0.9 V and 10 mA (Loop model).
   * - 5
     - Each dead time with negative inductor current lifts lx to about
       1.9 V against the 1.5 V rating, and each dead time with positive
       current pulls lx to about -0.7 V beside the delay line. signoff
       does not check device voltages.
     - medium
     - Shrink the current swing with the pulse-trained discharge, keep the
       dead time near the driver skew, print lx_max_v and lx_min_v as
       stretch rows, give the power stage guard rings and the delay line
       its own ground. A zero-current detector is left for a later
       release.
     - In part. The dead time bench (Controller blocks) shows both dead
       times positive at the six corners, the longer one 1.0 to 1.7 ns,
       from the switch gates themselves. The reference runs on the
       schematic measured lx from -0.81 to 2.11 V, so both stretch rows
       fail at every corner (Closed-loop benches, row 35). Step 6
       reviews the layout. Listed under
       controller:spec:lx_high, controller:spec:lx_low and
       plan:controller_layout.
   * - 6
     - The flop reads the edge as passed whenever t20 mod T lies in
       (0, T/2], so the loop also locks at t20 = 1.5 T. A start from 0 V
       passes through it, and so does a clock step from 1 to 4 MHz. Every
       bench starts from an initial state in regulation, so CI never sees
       it.
     - high
     - Clear the line after every sampling edge as finding 12 describes,
       which removes the false set point in every reference period. Show
       start-up from 0 V without an initial state at tt_cold, ss_hot and
       ff_cold in the start-up runs of finding 11. Until then the
       datasheet limits reference steps to under 2x.
     - Not built yet. Step 2 builds the open-loop run of the cleared
       line, step 4 the start-up runs from 0 V outside CI, and step 5 the
       clock steps across 1 to 4 MHz outside CI. The False set point
       study shows the mechanism open loop with the built line and flop
       at tt and 4 MHz. It covers no fix. Listed under plan:startup,
       plan:line_clear and plan:clock_steps.
   * - 7
     - At 4 MHz the slow corners have no set point below vg and saturate,
       and at 1 MHz the fast corners collapse near 0.5 V. Both meet a
       one-sided row on output voltage.
     - medium
     - State reach as the frequencies that place the set point at 0.75 and
       1.0 V, which must lie in 1 to 4 MHz, and hold the closed loop at
       those frequencies within 30 mV. `predict` reports saturated or
       collapsed and exits non-zero, and the fit sweeps 0.45 to 1.2 V.
     - In part. The unit test predict-ss-hot-saturated in
       tests/model.test asks predict for 4 MHz at ss_hot, which must
       report saturated and exit non-zero, and predict-collapsed does the
       same for 0.3 MHz at ff_cold. The fit sweeps 0.45 to 1.2 V (Delay
       model report). The line bench gives the reach rows as the
       frequencies for 0.75 and 1.0 V at every corner and over the
       mismatch samples, and they pass (Line bench). The closed-loop
       reach reference runs on the schematic settle 23.7 to 29.1 mV
       below 0.75 V, three of them only in runs of 35 us (row 42), and
       7.1 to 24.2 mV below 1.0 V (Closed-loop benches, row 29). The
       loop model refuses a clock that the corner cannot regulate
       (parameters-unregulated-clock in tests/loop.test), and its orbits
       at the 0.75 and 1.0 V clocks lie within 3.3 mV of the settled
       reference means (Loop model). Listed under
       controller:spec:band_low and controller:spec:band_high.
   * - 8
     - A transistor-level closed loop of the whole controller costs about
       15 to 20 s of one core per simulated microsecond, so the first
       plan's 2,600 us would take about 14 core-hours.
     - high
     - Start closed-loop benches from the predicted limit-cycle state, run
       windows of whole limit cycles, give efficiency its own short bench,
       and run the mode comparison at tt_hot only. A behavioural converter
       in place of the transistor-level loop was not taken, because the
       specification is judged on the extracted netlist. The budget is now
       that of finding 15, about 100 core-minutes for both sign-off runs.
     - In part. Each closed-loop bench prints its core-seconds per
       simulated microsecond, 100 to 275 on the schematic under load,
       and the whole set at six corners costs about 11 core-hours, so it
       runs outside CI (Closed-loop benches, finding 30). Listed with the
       closed-loop rows, such as controller:spec:ripple.
   * - 9
     - A supply search for each mismatch sample costs about 105 s a run,
       about 2.5 core-hours for the mismatch rows.
     - high
     - Step vsense through 0.75, 0.9 and 1.0 V in one transient per sample
       with one edge at each level, and take the set points from the tap
       arrivals, about 6 s a sample.
     - Covered by the line bench, one transient of 0.9 to 1.6 us a
       sample, and by its check against a search on the supply at one
       tt_hot sample, which agreed within 0.12 mV (Line bench).
   * - 10
     - With the pulse-trained discharge a quarter-width PMOS still gives
       90 to 92% efficiency, so the 80% row does not fail. A single 4 mm
       device simulates at 2.6 times the fingered resistance and hides
       the real figures.
     - medium
     - Keep the switch sizes and split the switches into fingers of 10 um
       or less. Try the fault on spec:efficiency, and if the tool predicts
       the faulted efficiency above 80% at every corner, list the miss
       with those figures and add an entry that checks switch conduction
       loss against the tool's prediction within 25%.
     - In part. `mistyrail size` picks the narrowest switches that its
       loss estimate gives 90% at every corner and that keep the charge
       headroom of finding 23, in 10 um fingers, and
       the power switch bench checks the predicted on-resistance against
       a kit simulation of the whole switch at every corner (Controller
       blocks). heavy ran clean and with quarter_power_pmos at six
       corners (Closed-loop benches, Fault quarter_power_pmos). The
       faulted runs make no limit cycle at five corners, so the bench
       fails there, and give 84.6% at ff_cold, and 88.9 to 91.3% over
       the same spans at every corner, so the 80% bar alone misses the
       fault. The [[fault]] entry names spec:efficiency, and the goals
       on heavy.conduction_p_error_pct and heavy.conduction_n_error_pct
       hold the loss within 25%. The clean runs give 0.6 to 4.7% and 0.2
       to 7.2%, the faulted ff_cold run 275%. The unit tests are the
       conduction-* tests in tests/converter.test. signoff's fault run is
       outside CI and was not made.

Second review
-------------

A second reading of the plan, by the requirements and the plan alone,
gave four more cases. They were worked from the plan's own figures,
with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 11
     - In always-on mode a charge decision only selects the charge pulse,
       whose duty Vout/Vramp is zero at 0 V, so the PMOS never turns on.
       At a residual 50 mV the net drive is about 5 mV, less than a 10 mA
       load drops in the switch and inductor. Every closed-loop bench
       starts in regulation, so no row sees it.
     - high
     - The soft path. While the edge has not reached tap 12 at the
       sampling edge, the PMOS runs the charge pulse train at a duty of
       max(D_floor, Vout/Vramp) in every mode, with D_floor about 0.15
       from a fixed divider of vdd.
     - In part. The modulator holds the soft path in every mode, and the
       modulator bench checks hs on the soft path in all sixteen states
       of the mode pins, steady and passed20 at six corners. The ramp
       comparator bench measures the floor duty at 0.15 to 0.19 with the
       ramp at 16 MHz (Controller blocks). Finding 22 shows that the
       soft path still stalls between about 0.2 and 0.45 V at four
       corners, which is not fixed yet. The start-up runs from 0 V in
       each mode at tt_cold, ss_hot and ff_cold, outside CI, show the
       PMOS starting on the soft path in every mode, and the output
       stalling at 0.124 to 0.158 V (Start-up runs). Listed under
       plan:soft_path and plan:startup.
   * - 12
     - Settled at 1 MHz at tt (t20 = 500 ns), the clock steps to 2.6 MHz
       to ask for 1.0 V, so T is 385 ns and 1.5 T is 577 ns. At the
       sampling edge tap 20 still shows the previous pulse, q = 0, and the
       output falls until t20 = 577 ns and stays there. A guard that acts
       only at start-up does not prevent it.
     - high
     - Clear the line through one NMOS per stage from shortly after each
       sampling edge, once the flops' hold time has passed, to the next
       rising edge. No edge of an earlier period is then ever in the
       line. This changes dl_stage, so the clear is designed with the
       line.
     - In part. The step case of the decision run (Line bench) steps
       vsense once a period at 2 MHz from 1.2 down to 0.45 V and back up
       on the extracted sensor, so that t20 spans 0.26 T to 2.7 T at
       tt_cold and 0.42 T to 1.8 T at tt_hot, and the decision is right
       at every level, with no false set point near 1.5 T. The 0.2 T and
       3 T ends are not reached within the sweep's 0.45 to 1.2 V. Step 5
       runs clock steps from 1 to 4 MHz and back outside CI. Listed under
       plan:clock_steps.
   * - 13
     - At 0.9 V the discharge duty lies 0.075 below the balance duty,
       which is 48 ns at 1.56 MHz but 3.75 ns at 20 MHz. A comparator that
       turns the PMOS off 5 ns later than on adds 0.1 to the duty at
       20 MHz, and the always-on mode can no longer discharge. A bench
       with a slow ramp passes every row.
     - high
     - The ramp first ran at four times the clock. It now runs at the
       clock and resets at every falling clock edge (architecture, The
       converter), so the margin is 19 ns or more at 4 MHz. The skew of
       the path from ramp crossing to PMOS gate, rising against
       falling, is held under 1.5 ns at every corner.
     - In part. The ramp comparator bench runs the ramp at the 1 and
       4 MHz clocks through the comparators, modulator, dead time and
       drivers to pg at six corners and 0.75, 0.9 and 1.0 V. Every
       discharge duty lies below the balance duty, but the skew misses
       1.5 ns at 27 of the 36 points (row 39, Controller blocks). The
       closed-loop benches run the ramp at their own clock (Closed-loop
       benches). Listed under controller:spec:ripple.
   * - 14
     - From 0 V in normal mode the window reports transient mode and the
       PMOS stays on period after period. With sqrt(L/C) of 0.69 ohm and
       0.6 to 0.9 ohm in series the current peaks near 0.85 to 1 A, the
       output overshoots to about 1.05 V, the NMOS then drives the current
       hundreds of mA negative, and the next dead time lifts lx to about
       2 V against the 1.5 V rating.
     - high
     - The soft path of finding 11 also carries start-up in normal mode,
       so the drive above the output stays under about 0.18 V and the
       peak current near 0.15 A. A reference step down still discharges
       on whole periods, so its negative current and lx are printed in
       the reference-step runs.
     - In part. The soft path is built and checked at block level as in
       finding 11 (Controller blocks). The start-up runs from 0 V peak at
       83.8 to 93.0 mA with lx within 1.36 V and -0.81 V, but stall
       below 0.16 V (Start-up runs), and step 5 runs the reference
       steps. Listed under plan:soft_path, plan:startup and
       plan:clock_steps.

Simulation cost probe
---------------------

Two probe runs of a bare power stage checked the plan's cost budget
against a 2-core machine.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 15
     - Magic extracts one device per finger. A bare power stage with 400
       and 200 separate 10 um switch instances took 57 core-s per
       simulated microsecond with a 0.1 ns step, against 0.3 for two
       instances with ng. The earlier budget of 230 core-minutes takes
       about two hours on 2 cores, and CI must end within 60 minutes.
     - high
     - The closed-loop decks set a step of about 5 ns and let ngspice
       shorten it at the edges, which gave 3.9 core-s per microsecond in
       the same probe, after one window is checked against a 0.1 ns cap.
       Switches are no wider than efficiency needs. Both sign-off runs
       get about 100 core-minutes, and the whole CI run is timed on 2
       cores before a closed-loop bench joins CI.
     - In part. The closed-loop decks cap the step at 5 ns. The 0.1 ns
       check at tt_hot over settled cycles agreed within 0.93 mV on the
       mean and 0.47 points on efficiency, but the ripple differed by
       1.55 mV against 1 mV, and the benches cost 28 to 61 core-s per
       simulated microsecond, far above the probe's 3.9, so they run
       outside CI (Closed-loop benches, findings 30 and 31). The 2-core
       CI run of commit 3b5c07d without them ended in 3294 s. Listed with the closed-loop rows,
       such as controller:spec:ripple.

Third review
------------

One reviewer with no part in the plan read the revised plan against the
requirements, fitted the delay model to the measured stage delays and
ran a small averaged loop model. Its figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 16
     - Without uic, ngspice ignores the inductor's initial current and
       solves an operating point with the inductor as a short. The ramp
       starts below vsense, so the PMOS is on and the window starts with
       0.39 to 0.61 A instead of 10 mA. The model then gives 71 to 173 mV
       peak to peak in the first 12 us, and the output enters the 2% band
       only after 11 to 20 us, so a sound design would fail the ripple and
       Vout rows.
     - high
     - Closed-loop benches start with uic. The bench sets the inductor
       current, the output and the ESR node, and on-chip nodes start at
       0 V. Each bench prints the inductor current at the start of its
       window beside the prediction.
     - In part. The closed-loop benches start with uic and print the
       inductor current at the window's start beside the prediction
       (Closed-loop benches). A regulate run at tt_hot started at twice
       the load current gave the ripple of a run started at the load
       current within 0.16 mV (Closed-loop benches). Listed under controller:spec:ripple and
       controller:spec:vout.
   * - 17
     - At 3.9 core-s per simulated microsecond the clean closed-loop set
       takes about 29 core-minutes and the three converter faults about
       12. The 80 mismatch line runs and their repeat under
       nineteen_stages, on the extracted top with its 600 switch fingers,
       add about 52. That is 93 of the 100 core-minutes before DRC, LVS,
       extraction and the bitcell.
     - high
     - The line bench and its mismatch samples run on the extracted sensor
       cell (line, shifters, flops and clear), never on the controller
       top. The budget counts every corner, sample and fault, and the
       whole CI run is timed on 2 cores before a closed-loop bench joins
       CI.
     - In part. The line bench runs on the extracted sensor and prints
       core_s_per_us (Line bench). The whole CI run on 2 cores took
       3294 s on commit 3b5c07d with the other six cores loaded, without
       the closed-loop benches, which no 2-core run can hold yet
       (Closed-loop benches).
   * - 18
     - Tap 12 is reached 190 to 320 mV below a 0.9 V target. If the soft
       path ends there, the adaptive mode charges on whole periods over
       about 170 mV until tap 18. The model peaks at 0.147 A on the soft
       path but at 0.37 to 0.44 A after the handover, and overshoots to
       0.94 V at a 0.9 V target and 1.04 V at a 1.0 V target, past the
       window.
     - medium
     - A flop clocked by clk_ref keeps the soft path on until the edge
       reaches tap 18. It needs no power-on reset.
     - In part. The soft flop is in the modulator, and the modulator
       bench checks its entry below tap 12, its hold until tap 18 and its
       exit, from either power-up state, at six corners (Controller
       blocks). The start-up runs from 0 V never reach tap 12, so the
       hold is not yet shown in the closed loop (Start-up runs). Listed
       under plan:soft_path and plan:startup.
   * - 19
     - At power-up vsense is 0 V. The clear holds each tap at 0 V and its
       complement is also near 0 V, so a cross-coupled level shifter keeps
       the state it woke in. If the shifters of taps 12 and 18 to 21 wake
       high, the window reads transient with q = 0, the NMOS stays on, and
       the converter never starts.
     - medium
     - The clear also resets the shifters' outputs in the vdd domain, so a
       tap reads 1 only if it drove its shifter in the current period.
     - Covered by the dead case of the decision run (Line bench). With
       every shifter preset high and vsense at 0, 0.3 and 0.5 V, every
       passed output read low at each of three sampling edges at tt_cold
       and tt_hot. Start-up from 0 V, which needs the whole controller,
       stays under plan:startup.
   * - 20
     - At tt_hot a step from the 0.8 V to the 0.9 V clock charges on whole
       periods until tap 18 (0.83 V) and builds about 0.17 A. The
       pulse-trained discharge removes it at 19 mA/us, so the output rises
       a further 76 mV, past the window and the 2% band. The model gives
       13.2 us adaptive against 11.5 us always-on, so the xor_window_tied
       check would fail on the clean design.
     - medium
     - Add a brake after each run of whole-period charging or discharging,
       sized by the tool from its loop model, and record the model's
       recovery at all six corners before the brake is drawn. Finding 21
       shows that the first brake tried is not enough, so the transient
       logic is now settled as that finding describes.
     - Not built yet. Step 5 builds the tool's loop model, the modes bench
       at tt_hot and the xor_window_tied fault. Listed under
       plan:modes_bench, controller:spec:recovery_ratio and
       controller:faults:xor_window_tied.

Loop model probe
----------------

After the third review an averaged-switching loop model was run outside
the project, with the delay fitted to the measured stage delays at each
corner and the ramp at four times the clock. Its figures are model
estimates, not circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 21
     - With the pulse-trained discharge the always-on mode already
       recovers from the 0.8 to 0.9 V clock step in 11 to 21 us, and the
       paper's adaptive scheme overshoots by 32 to 39 mV and takes 9 to
       22 us, a ratio of 0.73 to 1.11. The xor_window_tied check would
       fail on the clean design at tt_hot and ss_hot, and the 0.6 stretch
       row would be missed. A brake at window entry made it worse, because
       the window's lower edge is about 58 mV below the target.
     - medium
     - Settle the adaptive mode's transient logic with the tool's loop
       model before it is drawn, judged on steps up and down at all six
       corners with the peak currents printed. Holding whole-period
       charging to the crossing and then braking gave 0.23 of the
       always-on time at tt_hot but 0.90 at ss_hot and 1.16 at tt_cold,
       and the same brake after discharge runs drove -0.5 to -0.8 A, so
       that variant is only a starting point. Until then the modulator
       holds the paper's scheme and the soft path.
     - Not built yet. Step 5 builds the loop model's step table in the
       tool's report and the modes bench at tt_hot. Listed under
       plan:modes_bench, plan:stretch:recovery_ratio and
       plan:stretch:reference_recovery. The loop model of step 5 is
       built (Loop model), and its step table is the next issue's.

Review of the controller blocks
-------------------------------

One reviewer with no part in the work read the block schematics, the
switch sizing, the block benches and the block report after step 3 was
built, and ran six small decks of its own on the built netlists: the
path at low vsense, a start from 0.3 V with the inductor and capacitor
at tt_cold, switches of 4 mm and 2 mm beside the sized ones, the ramp
source, and the controller top open loop at ff_cold. It ran no
closed-loop bench and no mismatch, and did not review the sensor or
the layouts. Its figures below are from those decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 22
     - The soft path runs max(charge, floor), but the NMOS-pair charge
       comparator starts to work only at 0.3 to 0.45 V, above the
       0.15 to 0.22 V that the floor pulse alone lifts the output to.
       Between them the mean of lx lies below the output in every mode
       and the line is dead, so the soft path never ends. From 0.30 V at
       tt_cold with the inductor and capacitor the output fell to
       0.267 V in 8 us with the charge output at 0. The gap is there at
       tt_cold, ss_cold, ff_cold and ss_hot.
     - high
     - Not fixed yet. Give the soft path a charge comparator whose range
       reaches the floor level, such as a PMOS-pair copy on vsense ORed
       into the soft pulse and resting low when starved, and add ramp
       comparator points from 0.15 to 0.85 V that ask max(charge, floor)
       to lift lx above the output. Raising D_floor would need about
       0.4 and undo the soft start.
     - The start-up runs from 0 V bear it out. In all three modes the
       output stalls at 0.1296 V at tt_cold and 0.124 V at ff_cold, and
       reaches 0.158 V at ss_hot after 60 us, with the mean of lx equal
       to the output (Start-up runs). Listed under plan:soft_path and
       plan:startup.
   * - 23
     - With switches of 890 and 280 um, picked on efficiency alone, the
       pulse train's charge drive at ss_hot, 0.75 V and 20 mA is
       12.6 mV over the switches' and inductor's drop, against 61 mV
       with 4 mm and 2 mm. About 11 mV of comparator offset or 0.6 ohm
       of wiring removes it, and then the always-on mode cannot carry
       20 mA and the adaptive mode falls back to whole periods.
     - medium
     - ``mistyrail size`` now also keeps half of 0.1 Vout at 0.75 V over
       the drop at 20 mA at every corner. It picks 1480 um and 470 um,
       195 fingers against the 600 of finding 15, and leaves 37.7 mV at
       ss_hot. This replaces the switch sizes of finding 10, which the
       issue that built the switches asked to keep no wider than the
       target needs.
     - The unit tests of the headroom in tests/switch.test, and the
       sizes in the block report (Controller blocks). The closed-loop
       benches of step 4 measure the real drive.
   * - 24
     - The soft flop takes the rising clk_ref edge, half a period after
       the samples change. When the edge first fails to reach tap 12,
       the adaptive and bang-bang modes run whole-period charging for
       T/2 before the soft path starts, about 128 mA from 0 V at 1 MHz,
       and up to about 1.5 T if the flops wake in adverse states. The
       modulator bench reads static states and would not see it.
     - medium
     - Fixed. The modulator runs the soft path while soft OR NOT
       passed12 (a NAND2 and an inverter, soft_active and soft_idle),
       which is glitch-free because passed12 is a flop output, and keeps
       the flop for the hold until tap 18. The layout passes DRC, LVS
       and extraction with 98 devices.
     - The modulator bench's sixteen readings in the bang-bang mode
       after a sample that misses tap 12 and before the flop's edge, at
       six corners from both power-up states (Controller blocks), and
       modulator-soft-entry in tests/blocks.test. Every closed-loop run
       starts on that path (Closed-loop benches). The start-up runs from
       0 V start on it too and peak at 93.0 mA at most (Start-up runs).
       Start-up is not shown, listed under plan:startup.
   * - 25
     - The tool's loss estimate at the heavy bench's own ramp gives
       80.9% at ss_hot with a quarter-width PMOS, so spec:efficiency is
       not a dependable catch for quarter_power_pmos. Tying the window
       high makes the adaptive mode equal to the always-on one, a ratio
       of exactly 1, which the paper's scheme held now does not beat.
     - medium
     - None in this step. Both faults are built with the closed loop
       and the transient logic, and finding 10's second entry checks
       switch conduction loss against the prediction within 25%.
     - In part. The heavy runs with quarter_power_pmos at six corners
       bear the first case out (row 10). Step 5 builds xor_window_tied.
       Listed under plan:fault:xor_window_tied.
   * - 26
     - The ramp comparator bench's ramp held its top for 1 ns and reset
       in about 10 ps at the period's end, because ngspice's PULSE with
       a width of zero does so. Its balance-duty check uses Vout/Vg
       without the load's drop, so it passes a path with no net drive.
       The power switch bench compares an instance of many fingers with
       one finger of the same model. The dead time bench judges overlap
       from the gates with positive current only.
     - low
     - The ramp now has a 1 ps top and a 1 ns reset, which moved the
       skews by up to 0.2 ns, all inside 1.5 ns. The block report names
       what the other two benches cannot see. The closed-loop benches
       measure the drive and the shoot-through.
     - The ramp comparator bench (Controller blocks). The closed-loop
       benches measure the drive (Closed-loop benches), outside CI.
   * - 27
     - The dead times are 0.24 to 0.38 ns from PMOS off to NMOS on and
       1.0 to 1.6 ns from NMOS off to PMOS on, where the architecture's
       block table gives about 1 ns each way. The short one is measured
       at the driver output, and the far fingers of a drawn gate bus lag
       it.
     - low
     - None needed now. The long edge cancels the comparators' slower
       answer to the slow crossing, and the short one is the NMOS
       driver's own delay. Rerun the ramp comparator and dead time
       benches whenever the drivers change, and measure the short edge
       at the far end once the switches are drawn.
     - The dead time bench on the schematic and on the extracted dead
       time and driver (Controller blocks). Step 6 for the drawn
       switches.

Closed-loop benches on the schematic
------------------------------------

These cases came up while the closed-loop benches were built and run on
the controller's schematic. They were found by the project's own runs,
with no separate reviewer, because the benches change no part of the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 28
     - ngspice stops on a too-small time step about once in 7 us of the
       closed loop at the default tolerances, at a switching edge, and
       the stop repeats on a rerun of the same deck. A bench of 15 us
       then fails at most corners.
     - high
     - Worked round, not removed. The runs go in segments, and a stop
       ends its segment at the last good time point, from which the next
       segment goes on with a shorter cap (row 38). The reference runs
       of commit 7fd5021 stopped 54 times in 870 us at reltol 1e-4 and
       the 5 ns cap, and not in 30 us at the 0.1 ns cap (Closed-loop
       benches).
     - The reference runs (Closed-loop benches, Simulator stops) and
       state-read, deck-from-state and stitch-operating-point in
       tests/converter.test.
   * - 29
     - The mean output of the schematic loop lies 24 to 29 mV below the
       prediction at every finished corner, against the 30 mV limit,
       because the tool predicts from the extracted sensor. The runs
       also start 20 to 30 mV above the loop's own level, so the window
       holds the end of that transient.
     - high
     - None on the schematic. The row is judged on the extracted top,
       where the line carries the parasitics that the prediction has.
       The cycle statistics now start at the settled onset, so the start
       transient is out of every reference figure.
     - The reference runs over settled whole cycles (Closed-loop
       benches) still give 19.7 to 29.2 mV below the prediction at
       0.9 V, 23.7 to 29.1 mV below the rail at the 0.75 V clock and
       7.1 to 24.2 mV at 1.0 V. The benches' own
       window still holds the start transient, up to 42.9 mV of ripple
       in regulate. Listed under controller:spec:vout,
       controller:spec:band_low, controller:spec:band_high and
       plan:controller_layout.
   * - 30
     - The closed-loop benches cost 100 to 275 core-s per simulated
       microsecond on the schematic, not the 3.9 of finding 15, because
       the about 500 PSP devices of the controller are evaluated at every
       step and the tighter reltol of finding 28 adds steps. One run of
       all four benches at six corners costs about 11 core-hours.
     - high
     - One pulse per period, the ramp at the clock, brings the reference
       runs to about 28 to 61 core-s per us with six to nine runs
       sharing six to eight cores. The benches stay outside CI, and the bill
       (Closed-loop benches, Cost bill) shows that they do not fit a
       60-minute CI on 2 cores.
     - The core_s_per_us of every reference run and the cost bill
       (Closed-loop benches). Listed with the closed-loop rows.
   * - 31
     - The 0.1 ns check at tt_hot agreed on the mean within 0.65 mV but
       differed by 2.0 mV of ripple and 1.55 points of efficiency, over
       a span that held no whole limit cycle and the end of the start
       transient.
     - medium
     - Replaced by the check over whole settled cycles. Run again on
       the hand-over of row 40, it agrees on mean and efficiency but
       misses on ripple by 0.55 mV.
     - Closed-loop benches, Tolerance study. Listed under
       controller:spec:ripple.
   * - 32
     - The runner's first retry list mapped every retry from the 5 ns
       cap, so the second retry did not apply to the deck that the first
       had changed, and regulate at ss_cold failed on it. The step run
       at ss_hot failed on a stop time that the deck had rounded below
       the last time point.
     - medium
     - Replaced. A stop now ends its segment at the last good time
       point, and the next segment starts there with a shorter cap
       (row 38). The last window ends at the last time point.
     - window-ends-clamped, state-read and deck-from-state in
       tests/converter.test.

Closed-loop cost review
-----------------------

The shared design review's findings 33 to 38 came from one reviewer
with no part in the change to one pulse per period. Row 39 came up in
this project's block runs at the clock, with no separate reviewer,
because it changes no part of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 33
     - At ss_hot the limit cycle is irregular, 1.9 to 8.2 us between
       discharge onsets in the reviewer's model, so a window of a few
       microseconds rarely shows a settled cycle.
     - high
     - Every reference figure is a statistic over whole cycles from the
       settled onset, where successive onset voltages agree within
       2 mV, and each run prints the window need. Runs start from the
       predicted output with the inductor at the load, until the tool
       predicts the orbit.
     - The reference runs at six corners and their window needs
       (Closed-loop benches), cycle-statistics-hand, settled-from and
       window-need-uneven in tests/converter.test. Every run now starts
       from the loop model's state one period before an onset. A
       regulate run at ss_hot from it settled from its first onset, and
       over 14.0 us, more than the 13.3 us that the reference runs call
       for, gave a mean 0.24 mV and a ripple 1.2% from the reference
       run's (Loop model, A run from the predicted state).
       deck-orbit-start, orbit-start-read, orbit-start-pulses,
       orbit-lead-onset and soft-path-start in tests/converter.test and
       tests/loop.test.
   * - 34
     - The closed-loop budget was undercounted and left out the faults,
       the modes bench and retries.
     - high
     - The cost bill counts every bench, corner, fault and the modes
       bench from measured costs and window needs. It does not fit a
       60-minute CI on 2 cores, so the benches stay outside CI.
     - Closed-loop benches, Cost bill. Listed with the closed-loop rows.
   * - 35
     - With the ramp at the clock the inductor current is negative at
       half the PMOS turn-ons, so lx clamps above vg in the dead time.
     - medium
     - Not fixed yet. The zero-voltage PMOS turn-on is step 6 of the
       architecture. The reference runs print the share of turn-ons at
       negative current and lx at 2 mA.
     - The reference runs of commit 7fd5021: up to every turn-on at
       negative current at 2 mA, and a greatest lx of 1.70 to 2.16 V at
       each corner (Closed-loop benches). Listed under
       plan:stretch:lx_high and plan:stretch:lx_low.
   * - 36
     - The C-only fallback for the drawn top would leave the RC
       re-simulation unmet while calling the top signed off.
     - medium
     - The top is to be extracted with RC, with strap segments where
       the budget needs them. Nothing in this step changes it.
     - Not built yet. Step 6. Listed under plan:controller_layout.
   * - 37
     - Loose tolerances simulate a different loop, so neither a
       waveform comparison nor a cheap setting can be trusted.
     - high
     - A setting is accepted only when mean output and ripple agree
       within 1 mV, and peak current and cycle lengths within 5%, with
       a reference run at reltol 1e-4 and a 0.1 ns cap, over at least
       ten cycles in both (converter::agree).
     - The agree-* tests in tests/converter.test. The study's runs used
       the old hand-over of row 40 and are withdrawn, and only the
       0.1 ns check was run again (Closed-loop benches, Tolerance
       study).
   * - 38
     - Every tolerance stops now and then, and ngspice cannot resume, so
       long runs cannot finish.
     - high
     - Runs go in segments of 5 us that hand every node voltage and the
       inductor current on, and a stop goes on from its last good time
       point with a shorter cap. A 1.2 us run in four segments ended
       within 1 uV of the output and 5 uA of the inductor current of an
       unbroken one.
     - The reference runs, none of which failed on a stop (Closed-loop
       benches), and the segment tests in tests/converter.test. The
       1.2 us probe started from 0 V, where the dividers had not yet
       charged, so it could not show that uic reset them at every
       boundary (row 40). The run from the predicted state at ss_hot
       went through four segments without a stop, and its first
       segment also starts from an operating point (Loop model).
   * - 39
     - With the ramp at the clock the comparators answer the slow ramp
       crossing later, and the skew from ramp crossing to pg reaches 2.2
       to 5.0 ns at 1 MHz and 1.52 to 1.98 ns at the hot corners at
       4 MHz, against the 1.5 ns limit of the architecture.
     - medium
     - Not fixed yet. The fixed delay of the dead time cannot centre a
       spread of 1.5 to 3.1 ns between the clocks at one corner, so the
       comparators must answer a slow crossing faster, with more gain
       in the first stage or a latch, within the 60 uW budget. The skew
       is 0.5% of the period at 1 MHz and 0.8% at 4 MHz, against the
       7.5% by which the discharge pulse lies below the balance duty.
     - The ramp comparator bench lists the 27 points that miss, prints
       their skew at every run and fails on a miss at any other point
       (Controller blocks), and ramp-skew-listed and
       ramp-skew-list-names in tests/blocks.test.

Start-up runs and the segment hand-over
---------------------------------------

These cases came up in the start-up runs and the quarter_power_pmos
runs, with no separate reviewer for rows 41 and 42. The hand-over fix
of row 40 was read by one reviewer with no part in it, who ran three
short decks cut in the middle of a PMOS turn-off and found no failing
case in the simulation, and whose other findings are in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 40
     - Every segment after the first started with uic, so the kit's
       devices started their internal nodes (GP, SI and NOI of each of
       517 devices) at 0 V while .ic held the external ones, and the
       gate charge pulled high-impedance nodes off at the first time
       point. In a heavy segment at tt_cold the discharge reference tap9
       started at -0.19 V against its 0.687 V, and was 0.48 V after
       1 us, and the floor reference level1 started at -0.64 V against
       0.178 V. Every closed-loop run therefore reset both dividers every
       5 us, and the reference runs, the tolerance study and the
       pulse-count trade of commit 718ea79 measured that loop. In the
       start-up runs of commit a4b9116 at tt_cold the floor pulse
       stopped at the first boundary, and the output fell back from
       36 mV to -10.7 mV in all three modes.
     - high
     - Fixed. The deck models the inductor as a gyrator whose node il
       holds the current, and every later segment starts without uic
       from an operating point with .ic on all 246 nodes, so ngspice
       solves the internal nodes. ngspice cannot take .ic on them
       directly, because it lowercases their names and then finds no
       node. A later segment's first point, the operating point, is
       dropped when stitching. Not done: a retry with uic when that
       operating point fails to converge, which no run has shown, and
       node il converges to vntol, 1 uA, where an inductor's current
       converged to abstol.
     - A start-up run at tt_cold in four segments of 2.5 us against one
       of 10 us agreed within 2 uV on the output and 0.6 uA on the final
       inductor current, and heavy at tt_cold within 1.1 uV and 2.4 uA.
       The reviewer's cut in the middle of a turn-off continued within
       0.8 uV and 5.1 uA of the unbroken segment, against 3.2 uV and
       23 uA under uic (Closed-loop benches). deck-from-state,
       deck-from-zero, node-names-no-inductor and stitch-operating-point
       in tests/converter.test.
   * - 41
     - The tool's loss estimate in ``mistyrail size`` takes the load's DC
       current through each switch, but the inductor's ripple current
       raises the RMS value. Over 10 to 30 us of the clean heavy runs
       the estimate gives 0.52 to 0.69 of the simulated PMOS loss, and
       the switches are sized on it.
     - medium
     - Not fixed yet. The loop model now writes each orbit's RMS
       current through each switch, but its orbit swings less than the
       simulated one at 20 mA (row 45), so the sizing does not take it
       yet. The settled heavy spans still give 93.8 to 96.7%, against
       the 80% of the row.
     - The fault runs' span figures (Closed-loop benches, Fault
       quarter_power_pmos). The RMS currents were not compared with the
       simulated loss. The locked pending list has no row for the
       sizing's own estimate, so this row and the issue's closing note
       keep it open.
   * - 42
     - The reach runs at the 0.75 V clock start from 0.75 V, about
       25 mV above the loop's own level, and at tt_hot, ss_cold and
       ff_cold the start drove the inductor current to -171 to -184 mA,
       after which 20 us held only one or two cycles of up to 15 us and
       no settled span. band_low is then not measured at those corners,
       and the means over those cycles lie 30.8 to 41.5 mV below 0.75 V.
     - medium
     - The 0.75 V run at those corners ran again for 35 us and settled
       17.7 to 19.9 us in, 23.7 to 29.1 mV below 0.75 V. The bench's own
       window of 8 us after 2 us would hold the start transient, so the
       start on the loop's own orbit from the tool's loop model (step 5)
       is still needed.
     - The reach reference runs and the three 35 us runs of commit
       7fd5021 (Closed-loop benches). Listed under
       controller:spec:band_low.


Loop model
----------

These cases came up while the tool's loop model was built and held
against the reference runs (Loop model).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 43
     - The reference runs settle 19.7 to 29.2 mV below 0.9 V. They
       simulate the controller's schematic, whose line is 3 to 5%
       faster than the extracted one, while the prediction takes the
       extracted sensor. The gap is the netlist's, not the loop's.
     - medium
     - ``make schematic-predict`` runs the loop model on a fit of the
       schematic sensor at the product's clocks. The reference runs and
       the sign-off closed-loop benches start from it, and the reference
       runs are compared with it. The vout row stays pending
       until the extracted top runs the bench, since against the
       product's prediction the schematic runs print 20.1 to 24.4 mV.
     - The comparison table and the vout budget (Loop model).
       predict-clocks in tests/loop.test. Listed under
       controller:spec:vout.
   * - 44
     - On the schematic, the fit of one stage over 0.45 to 1.2 V lies
       0.4 to 1.5% off the sweep at 0.9 V and up to 4.2% at the rails,
       so the fitted set point was 1.7 to 8.4 mV off at 0.9 V and up to
       15 mV at the rails, and the model on the fit alone lay 4.5 to
       10.5 mV above the regulate means.
     - medium
     - The loop model scales the fit to the sensor's measured arrival at
       tap 20 at 0.75, 0.9 and 1.0 V, which the fit step measures, and
       then lies within 3.3 mV of every settled mean. The frequency plan
       still takes the fit alone, because the line bench measures the
       set point it gives and passes.
     - line-setpoint-slower, line-scales-read and line-scales-far in
       tests/loop.test, and the comparison table (Loop model).
   * - 45
     - The model's orbit repeats a few cycle lengths, while the
       simulated cycles vary and now and then hold one or two more
       charge periods. The model gives the peak current 20 to 44% low
       at nine of 24 runs and the ripple 22 to 27% low at three.
     - low
     - None yet. The misses stay listed in the report, and no factor
       was fitted on the runs. The model leaves out a flop that
       resolves late near the threshold, the duty's change within a
       ramp cycle and lx's capacitance, any of which may spread the
       cycles.
     - The comparison table (Loop model).

Review of the closed loop's CI form and the start-up mend
---------------------------------------------------------

Findings 46 to 50 are those of the shared design review record, section
Review of the closed loop's CI form and the start-up mend, where one
reviewer with no part in the change read the requirements and the plan.
Rows 48 and 49 are covered by the runs of the closed-loop benches in
CI. Rows 46, 47 and 50 wait for the start-up mend (Order of work,
step 7). Rows 51 and 52 came up in this project's runs of the short
form, with no separate reviewer, because they change no part of the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 46
     - The soft path's duty is max(D_floor, Vout/Vramp), and the two
       terms meet at 0.164 V. At the stall levels of the start-up runs
       (0.124 to 0.158 V) the duty is the floor's whether the charge
       comparator works or not, and a drive of 0.1 Vout beats the 22 to
       56 mV of loss only above about 0.56 V, so a mended comparator
       alone would stall at the same levels.
     - high
     - Not built yet. The soft path's duty is to be a fixed step above
       the balance duty, (Vout + dV)/Vg, with dV above the measured
       loss with margin, checked on the loop model at six corners for
       a peak of at most 0.2 A before the circuit is drawn.
     - Not built yet (Order of work, step 7). Listed under plan:startup
       and plan:soft_path.
   * - 47
     - No single comparator input works from 0 V to 1.0 V on a 1.2 V
       supply. An NMOS pair fails below about 0.3 to 0.45 V, and a PMOS
       pair above about 0.75 to 0.9 V, where a PMOS-input charge
       comparator would lower the output at every charge pulse.
     - high
     - Not built yet. The regulation comparators stay as built, and a
       separate soft-path comparator whose inputs stay inside its range
       from 0 V to the handover sets the soft path's duty, ORed into the
       charge command only while the soft path is active.
     - Not built yet (Order of work, step 7). Listed under
       plan:soft_path.
   * - 48
     - The closed loop's CI bill was priced at 19 core-s per us, the
       trapezoidal cost, a setting that had not passed its acceptance,
       and it left out the fault re-runs and the top's sign-off steps,
       so it reached 220 to 290 core-minutes against the 220 stated.
     - high
     - Fixed for the schematic. The benches run the reference setting,
       Gear with a 0.5 ns cap at reltol 1e-4, since no cheaper setting
       has passed the acceptance (Closed-loop benches, Integration
       setting). The README's bill is priced from the measured times
       of the short-form runs, the quarter_power_pmos re-run and every
       other CI step, about 370 core-minutes, which is over the 200
       aimed for and fits in an hour on 8 cores but not on 4. The top's
       own sign-off steps join it when the top is drawn.
     - The CI bill in the README and the timed runs of .ci/run.
   * - 49
     - A 110-minute allowance on 2 cores would ease the 60-minute CI
       limit, so every landing on such a machine would pass after a run
       that the limit forbids.
     - high
     - Fixed. .ci/run stops make and everything under it 60 minutes
       after its own start, and fails with a message that names the
       bill. The README gives the bill in core-minutes and the fewest
       cores on which it fits in an hour.
     - The timed run of .ci/run on all 8 cores (README, CI bill). A
       copy of .ci/run with the limit cut to 8 s, over a Makefile whose
       test ran two sleeps, stopped at 8 s, left no sleep running and
       failed with the bill's message. That probe is not committed. The
       run on 4 cores, which the bill says would reach the stop, was not
       made.
   * - 50
     - In bang-bang mode the soft path hands over at tap 18, about
       56 mV below the target with the inductor near 0.15 A, to whole
       charge periods, and half a period of decision delay brings the
       peak near 0.25 A at ss_hot and 0.27 A at ff_cold, over the 0.2 A
       that start-up must hold.
     - medium
     - Not built yet. In bang-bang mode the soft path is to hold until
       the decision first reverses (tap 20), and the pulse-train modes
       keep tap 18.
     - Not built yet (Order of work, step 7). Listed under plan:startup.
   * - 51
     - Moving the characterise step to the rails' own clocks changed
       the duties by at most 0.0014 of the period, and the loop model's
       orbits moved by at most 0.46 mV of mean but by up to 11.4% of
       ripple, over 2% at 19 of 54 orbits, regulate's own at ss_hot by
       2.55%.
     - low
     - None. The new duties are measured at the clock itself, where the
       old ones were read between 1 and 4 MHz. The model's ripple rests
       on a repeated pattern of a few cycle lengths, which a duty change
       of 0.1% moves (row 45), and the 2% bound of the closed-loop issue
       is missed. The ripple row is judged on the simulated loop.
     - The orbit comparison in Closed-loop benches, Characterise step
       at the rails' clocks. duties-rails-read and
       duties-rails-at-clock in tests/loop.test.
   * - 52
     - signoff's goals check reads only the run's row and cell figures,
       so the goals on the closed-loop benches' own figures (the whole
       cycles of every window and the conduction errors in heavy) fail
       with "this run measured no figure". A run that reached its cap
       with fewer cycles would then pass the rows on a window shorter
       than asked.
     - medium
     - The goals stay in controller.toml and on the pending list as
       tool rows, and bench/cycle_check.tcl, run by make test after the
       sign-off run, fails when any window holds fewer whole cycles than
       its bench asks for or a conduction error passes 25%.
     - tests/cycle_check.test (one cycle where two are due, a short
       phase in either order, 25.01% against 25%, a missing or garbled
       log).
   * - 53
     - A 45% clk_ref duty put vout 44 mV over its prediction at tt_hot.
       The pin table named no duty or mode and a ramp at four times
       clk_ref.
     - medium
     - Stated in the pin, port and Modes tables.
     - None, documents only.
   * - 54
     - CI on a clean clone of commit 02bb481 stopped at its 60-minute
       limit on 8 cores twice, in the quarter_power_pmos re-run, after
       a spec stage of 2,367 and 2,468 s. Its segments ran 40.6 of 320
       simulated us past the onsets that ended the phases, and the
       faulted heavy ran in two rounds.
     - high
     - Segments end where the phase's last onset is expected, the node
       listing skips its operating point, the side tests run beside the
       controller's sign-off, 18 slots run the faulted heavy in one
       round, and the line bench runs at nice 10. Trapezoidal
       integration failed its acceptance.
     - horizon-* and deck-listing in tests/converter.test, and the CI
       runs of commits 7b67d84 and a77259f, 3,078 and 3,368 s (README,
       CI bill).
