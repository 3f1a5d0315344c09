Design review of the architecture
=================================

The architecture was reviewed once before any circuit existed, by hand calculation, against the
specification. A second list of cases from a later reading of the plan was worked through with
the first circuits. Each row gives the failing case, its severity, the fix and what covers it
today. Where no test or run covers a row yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Through the two-flip-flop synchroniser the search read the reset-time flag of each step,
       so every code passed and the final code was always 0.
     - high
     - Pipelined steps: the flag of step k is sampled at the edge that starts step k+1 and a
       failure aborts step k+1 (55 cycles worst case).
     - Search smoke test in ngspice (self-trip codes 0, 1, 2, 9, 15 and never, a trip 4 ns
       before the sampling edge, done within 64 cycles); quiet prints settle_cycles and code.
       The self-checking logic bench with the model is not built yet.
   * - R2
     - At ss, 1.62 V, -40 C the detected state may not hold with minimum-length devices.
     - high
     - Channel length per stack as the headroom knob (long n stacks, short p stacks).
     - Headroom probe on the core at ss_cold, sf_hot and fs_cold (design notes). catch_all at
       the corners is not yet run in CI.
   * - R3
     - Sensitivity falls with arming age; catch rows must be judged aged and no-trip rows fresh.
     - high
     - Arming age defined; ring runs 1 ms after the search with the clock stopped, quiet places
       each 250 mV burst 100 ns after a release.
     - ring and quiet, both printing v(A) and v(D). The age sweep make target is not built yet.
   * - R4
     - Standby is set by the armed node levels: MN1 and MP4 sit near threshold.
     - high
     - Budget by node levels; standby judged aged.
     - quiet prints idd_na beside a_v and d_v; met at tt on the schematic. The 1 ms run at tt
       outside CI is the same quiet bench.
   * - R5
     - The model's closed-form envelope is not the model's own response to a damped sine.
     - high
     - Fit the model's parameters to its own bisected response.
     - Not yet: comes with the model.
   * - R6
     - The flag rides on a ringing VDD; a fixed threshold reads false falls.
     - medium
     - Flag judged against the instantaneous pin rails; delay to the last fall after which the
       flag stays low.
     - Known-answer cases of the flag measurements (rail dip then a late fall, fall-rise-fall,
       no fall); ring at both polarities.
   * - R7
     - high_ns had no crossing to time, since the flag rises before release.
     - medium
     - high_ns is the time after release when the flag was last low, 0 if never; drops count
       falls after release.
     - Known-answer cases (high at release, low 20 ns after release, a late re-trip); rearm
       bench. Rearm with the code forced to 15 is not yet run.
   * - R8
     - A non-inverting buffer on B gives FLAG_N low when armed.
     - medium
     - Inverting Schmitt trigger on B.
     - Schmitt DC deck; quiet and ring print the flag through the flag measurements.
   * - R9
     - CI was budgeted at 50 transients instead of about 300.
     - medium
     - Coarse time steps with fine steps only around events; runs in parallel.
     - The CI log.
   * - S1
     - A trip cleared by the next rearm was not counted, and a cell that tripped by itself
       during the idle time passed the delay row with a negative delay.
     - high
     - A trip counts whenever the flag is low between a release and the next rearm or the end
       of the run; delay_ns is printed only if the flag stayed high from release to the burst.
     - Known-answer cases (a trip cleared by a rearm, a self-trip before the event); quiet and
       ring.
   * - S2
     - Every start-up search pulls the processor's flag low, which reads as an event.
     - medium
     - The search logic gives the processor event_n, held high until done.
     - Search smoke test checks event_n high through the whole search and following the flag
       after done, with the clock stopped.
   * - S3
     - At -40 C the 1 ms arming age does not reach the least sensitive state.
     - medium
     - Catch bursts from settled armed levels at each corner.
     - Not yet: comes with the corner closure (pending).
   * - S4
     - The code is never tried at a temperature or supply other than the one it was found at.
     - high
     - Replay each corner's code at the opposite extremes.
     - Not yet: comes with the corner closure (pending).
   * - S5
     - Rearm reuses a code held in flip-flops on the watched rail, which the event may upset.
     - medium
     - Recovery after a detected event goes through rst_n, which reruns the search; rearm is
       for a flag cleared without a supply upset.
     - Stated in the interface; the corrupted-register test comes with the logic bench
       (pending).
   * - S6
     - Standby was measured at 1.62 V after a ramp that turns MP4 off harder.
     - medium
     - After the ramp the supply returns to the corner's value and the cell is rearmed there
       before the idle time and the standby window.
     - quiet.
