Design review
=============

This table keeps the findings of the design review of the plan and the
project's answer to each. The first ten rows are the findings of the
three independent reviews of the plan (the review that accompanies the
architecture, sections 1 to 10). The rows marked "second review" are the
cases of the second review of the plan, which was made by reading and
without simulation.

A finding whose test or run is not built yet says so, and names the step
of the order of work (architecture, Order of work) that builds it. No
row below is covered yet by a test or run of this repository unless its
last column names one.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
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
     - Not built yet. Step 3 builds the regulate bench at ss_hot and
       tt_hot on the schematic, and step 4 a unit test of the tool's
       ripple for a 640 ns full-period discharge against 12.3 mV plus
       11 mV.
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
     - Not built yet. Step 3 builds the step bench at tt_hot, clean and
       with the tied window, and step 4 the modes bench.
   * - 3
     - At ss_hot and 20 mA the first limit cycle after the initial state
       is about 18 us long, so a short window reads an efficiency of 66 to
       68% where the balanced figure is about 91%.
     - high
     - Compute efficiency from the energy balance less the change of
       energy stored in L and C, over whole limit cycles that start after
       the first discharge decision.
     - Not built yet. Step 3 runs the heavy bench at ss_hot with two
       window placements, which must agree within one point.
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
     - Not built yet. Step 2 builds the line bench at every corner, clean
       and faulted.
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
     - Not built yet. Step 3 runs the regulate bench at ff_cold and
       ss_hot, and step 5 reviews the layout.
   * - 6
     - The flop reads the edge as passed whenever t20 mod T lies in
       (0, T/2], so the loop also locks at t20 = 1.5 T. A start from 0 V
       passes through it, and every bench starts from an initial state in
       regulation, so CI never sees it.
     - high
     - Add a capture guard, and show start-up from 0 V without an initial
       state at tt_cold, ss_hot and ff_cold. Until then the datasheet
       limits reference steps to under 2x and plan:startup stays pending.
     - Not built yet. Step 6 builds the start-up bench, which runs outside
       CI. The False set point study shows the mechanism open loop with
       the built cells at tt and 4 MHz. It covers no fix.
   * - 7
     - At 4 MHz the slow corners have no set point below vg and saturate,
       and at 1 MHz the fast corners collapse near 0.5 V. Both meet a
       one-sided row on output voltage.
     - medium
     - State reach as the frequencies that place the set point at 0.75 and
       1.0 V, which must lie in 1 to 4 MHz, and hold the closed loop at
       those frequencies within 30 mV. `predict` reports saturated or
       collapsed and exits non-zero, and the fit sweeps 0.45 to 1.2 V.
     - Not built yet. Step 2 builds a unit test in which 4 MHz at ss_hot
       returns saturated, and step 3 the reach bench at ff_cold and
       ss_hot.
   * - 8
     - A transistor-level closed loop of the whole controller costs about
       15 to 20 s of one core per simulated microsecond, so the first
       plan's 2,600 us would take about 14 core-hours.
     - high
     - Start closed-loop benches from the predicted limit-cycle state, run
       windows of 10 to 12 us, give efficiency its own short bench, run
       the mode comparison at tt_hot only, and print each bench's wall
       time. The budget is 230 core-minutes. On a 2-core machine it would
       take about two hours, which stays a listed risk.
     - Not built yet. Step 3 measures the cost per simulated microsecond
       and times a run of both configurations. CI prints the wall time of
       each sign-off run from this step on.
   * - 9
     - A supply search for each mismatch sample costs about 105 s a run,
       about 2.5 core-hours for the mismatch rows.
     - high
     - Step vsense through 0.75, 0.9 and 1.0 V in one transient per sample
       with one edge at each level, and take the set points from the tap
       arrivals, about 6 s a sample.
     - Not built yet. Step 2 compares the three-point set points at one tt
       sample with a full search, within 2 mV.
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
     - Not built yet. Step 3 runs the heavy bench at every corner, clean
       and faulted, and a unit test of the tool's switch resistance
       against a kit simulation.

Cases of the second review
--------------------------

None of the parts that these cases concern is built yet. Case 2 was
simulated open loop with the built delay stage and flop (False set
point study), and the others were not simulated. Each rule below is the
one that the part must follow when it is built, and each case stands on
the pending list under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Test or run that covers it
   * - 1
     - In always-on pulse-train mode, q = 1 only selects the charge pulse,
       whose duty is Vout/Vramp. From 0 V that duty is zero, so the PMOS
       never turns on and the output never rises, whatever the capture
       guard does.
     - high
     - Until the guard has seen a valid edge, drive the PMOS with a
       start-up pattern that depends neither on vsense nor on the mode
       pins, and run start-up from 0 V in all three modes.
     - Not built yet. Step 6 (start-up bench, all three modes). Listed
       under plan:startup.
   * - 2
     - A guard that acts only at start-up lets a later clock step lock the
       loop at t20 = 1.5 T. Settled at 1 MHz at tt (t20 = 500 ns), a step
       to 2.6 MHz gives T = 385 ns, tap 20 still shows the previous pulse
       at the sampling edge, q = 0, and the output falls to t20 = 577 ns
       and stays there.
     - high
     - Make the guard work in every reference period, and design it with
       the delay line, before the controller is laid out. Lift the 2x
       limit on reference steps only after steps across the whole clock
       range pass.
     - Not built yet. Step 2 (guard with the line) and step 6 (clock
       steps across 1 to 4 MHz). Listed under plan:startup. The False set
       point study shows that the built line and flop read a too-early
       period as passed, as the case describes.
   * - 3
     - The ramp's frequency is not stated. At 0.9 V the discharge duty
       lies 0.075 below the balance duty, which is 48 ns at 1.56 MHz but
       3.75 ns at 20 MHz. A comparator that turns the PMOS off 5 ns later
       than on adds 0.1 to the duty at 20 MHz, and the always-on mode can
       no longer discharge.
     - medium
     - State the ramp's frequency range and its relation to clk_ref in the
       pin table, budget comparator and driver delay mismatch against the
       0.075 duty margin, and run the closed-loop benches at the highest
       ramp frequency.
     - Not built yet. Step 3 (comparator bench and closed-loop benches).
       Listed under controller:spec:ripple.
   * - 4
     - Start-up has no current limit. With sqrt(L/C) of 0.69 ohm and 0.6
       to 0.9 ohm in series, the switches carry 0.85 to 1 A, the output
       overshoots to about 1.05 V, the NMOS then drives the current
       hundreds of mA negative, and the next dead time lifts lx to about
       2 V against the 1.5 V rating.
     - high
     - Add a soft start or a current limit to the controller blocks and
       design it before layout. Check peak switch current and lx in the
       start-up runs.
     - Not built yet. Step 3 (block) and step 6 (start-up runs). Listed
       under plan:startup.
