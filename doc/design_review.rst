Design review of the architecture
=================================

The architecture was reviewed once before any circuit existed, by hand calculation, against the
specification (R1 to R9). A second list of cases from a later reading of the plan was worked
through with the first circuits (S1 to S6). After the first circuit landed, its netlists, decks
and CI logs were reviewed together with a study of the published cell on this kit (C1 to C12),
and the revised plan was read twice more (V1 to V5, W1 to W5). Runs of the landed design beyond
its rows and a reading of the third revision gave X1 to X9 and Y1 to Y5, and a rearm after a trip
gave Z1. Each row gives the failing case,
its severity, the fix and what covers it today. Where no test or run covers a row yet, the row
says so.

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
     - The logic bench (logic_bench row): tw_search around tw_model with self-trips at codes
       0, 1, 2, 9, 15 and never (kept 0, 0, 0, 7, 13, 0), a trip 5 ns before a sampling edge,
       done within 64 cycles; its planted fault (a back-off of one code). The search smoke test
       in ngspice; quiet prints settle_cycles and code.
   * - R2
     - At ss, 1.62 V, -40 C the detected state may not hold with minimum-length devices.
     - high
     - Channel length per stack as the headroom knob (long n stacks, short p stacks).
     - Headroom probe on the first cut (design notes); the core bench of the drawn core at every
       corner and at the crossings; catch_all at every corner in CI.
   * - R3
     - Sensitivity falls with arming age; catch rows must be judged aged and no-trip rows fresh.
     - high
     - Arming age defined; ring runs 1 ms after the search with the clock stopped, quiet places
       each 250 mV burst 100 ns after a release.
     - ring and quiet, both printing v(A) and v(D); `make age-sweep` (design notes: 1.414,
       1.414 and 1.393 V at 60 MHz, 100 ns, 10 us and 1 ms after the search at tt).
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
     - The fit's tests (known parameters recovered within 2 % from data the equations made,
       scaled and swapped data, the VSS term's sign and delay); model_agree, with the SV
       model bisected in Icarus at 20, 60 and 200 MHz.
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
       at every corner after 10 ms tripped. A forced code 15 was dropped (V3).
   * - R8
     - A non-inverting buffer on B gives FLAG_N low when armed.
     - medium
     - Inverting Schmitt trigger on B.
     - Schmitt DC deck; quiet and ring print the flag through the flag measurements.
   * - R9
     - CI was budgeted at 50 transients instead of about 300.
     - medium
     - Coarse time steps with fine steps only around events; runs in parallel; the model
       bench ages the cell once and starts its core trials from the aged levels.
     - The CI log, which prints each bench's wall time.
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
     - `make settled-catch` (design notes), run on the cell before its p stacks were widened:
       from the settled state the core caught at 60 MHz 1 to 4 % lower than 1 ms after the
       search at ss_cold and fs_cold, so the aged judgement is the harder one.
   * - S4
     - The code is never tried at a temperature or supply other than the one it was found at.
     - high
     - Replay each corner's code at the opposite extremes.
     - ring and quiet at each corner's opposite temperature and supply extreme (design notes,
       crossings); every corner keeps code 0.
   * - S5
     - Rearm reuses a code held in flip-flops on the watched rail, which the event may upset.
     - medium
     - Recovery after a detected event goes through rst_n, which reruns the search; rearm is
       for a flag cleared without a supply upset.
     - Stated in the interface; the logic bench corrupts the code and state registers (x and
       arbitrary values) and recovers through rst_n (logic_bench, logic_reset).
   * - S6
     - Standby was measured at 1.62 V after a ramp that turns MP4 off harder.
     - medium
     - After the ramp the supply returns to the corner's value and the cell is rearmed there
       before the idle time and the standby window.
     - quiet.
   * - C1
     - The cell had left the published ratios and caught nothing at any code.
     - high
     - Re-based on the published widths: n stacks at the published widths (MN1 and MN4 2 um, MN2 and MN3 1 um), p stacks three times the published widths, lengths per device, each size with its reason beside it.
     - ring at every corner (catch_typ, catch_all); the code map.
   * - C2
     - Steps of 10 ns through the bursts made false trips and hid trips.
     - high
     - Breakpoints every 0.25 ns through each burst from a pulse source on a dummy node; a coarse step elsewhere. The first pulse had zero width, which gives ngspice no breakpoints after its first period; it now has a width (design notes).
     - Each bench repeated once at half its steps after that repair (design notes).
   * - C3
     - A cell found tripped before its burst was read as a miss.
     - high
     - ring prints armed_before; a cell not armed before the burst prints no delay, so the row fails with that reason.
     - Known-answer flag decks (low from release: flag_release, flag_clean); ring at every corner.
   * - C4
     - The no-trip rows passed only because the cell was blind.
     - high
     - quiet ends with a 1.5 V control burst after its standby window, printed as control_caught.
     - Rows control_catch (every corner) and control_catch_mc (10 samples).
   * - C5
     - The calibration edge assumed by the plan does not exist in a short hold window.
     - high
     - Where no code fails, code 0 keeps the catch rows; code 0 holds at every corner with the legs fitted; the kept code is replayed over the supply range.
     - The code map (make codemap, doc/codemap.md); ring and quiet print the code at every corner and sample.
   * - C6
     - A tripped cell is not cleared with the code applied.
     - high
     - The search drives code 0 while det_rst is high and applies the code on the falling edge half a cycle after release; rearm does the same; the leg switches are on the rail side except the MN1 legs (design notes).
     - Search smoke test (code lines at 0 through every pulse and the half cycle after); rearm at every corner.
   * - C7
     - rearm at ss_cold stopped with a time step too small.
     - medium
     - Gear integration, reltol 1e-4 and fine steps through the burst and the release.
     - rearm at ss_cold.
   * - C8
     - CI was at its budget with three benches.
     - medium
     - A qualified 500 ns coarse step with fine steps only at bursts and clock edges; minutes set per bench.
     - The CI log (each bench's wall time).
   * - C9
     - The re-based cell's standby at minimum lengths is over the limit.
     - medium
     - Long inner devices (MN2, MN3 8 um, MP3 12 um) and MP1 at 2 um; standby and catch judged together on the same cell.
     - standby and catch_typ rows.
   * - C10
     - The diode reset arms the cell at ss_cold only slowly.
     - high
     - The search's clearing resets last four cycles (40 us); a rearm's lasts until the flag has read high at two clock edges, from four up to 512 cycles (5.12 ms); MP1 at 2 um; MP5 at 20/0.16 um and det_rst from a buf_16, so that a 1.5 V trip held 10 ms at ss_cold, which pumps B to about VDD, arms in about 2 ms (doc/attempts/rearm.md). A larger burst is covered by X1 and X2.
     - rearm at every corner after 10 ms tripped.
   * - C11
     - The default gmin sets the settled armed levels.
     - medium
     - gmin 1e-15 in every simulation of the project (signoff's [spice] options).
     - standby; the coarse-step qualification.
   * - C12
     - A 20 MHz clock is too fast for the search's own test.
     - high
     - Bench clock 100 kHz: a step's reset one cycle, a clearing reset four, the hold window 15 us; 62 cycles worst case.
     - settle and settle_mc; search smoke test.
   * - V1
     - CI time was not recomputed for a slow search.
     - high
     - 100 kHz clock, fine steps only at bursts and clock edges, a 500 ns step between.
     - The CI log.
   * - V2
     - The locked standby rows read quiet.idd_na.
     - high
     - quiet keeps its standby window (clock stopped, 1 ms idle, 100 us window).
     - standby, standby_hot.
   * - V3
     - Code 15 forced into a rearm fails at the hot corners.
     - high
     - No forced code; the rearm runs code 0 during reset and the kept code after.
     - rearm at every corner.
   * - V4
     - A burst 100 ns after a rearm meets the bare cell.
     - medium
     - Bursts are timed from the falling edge that applies the kept code; every event's code is read and a code other than the kept one stops the run with an error.
     - quiet's and rearm's code checks.
   * - V5
     - Swapped leg weights do not move the model at tt.
     - medium
     - The model's planted fault changes the bare cell.
     - The planted fault hold_length (MN2 drawn and netlisted 0.5 um long instead of 8 um),
       caught by the model bench's row core_catch_60; the bench prints its fitted parameters.
   * - W1
     - The delay budget assumed a trip on the first peak.
     - high
     - The bisection tool reports the lowest amplitude that trips and the lowest whose delay meets the row; the cell is judged on the second.
     - tools/amp_search.py tests (a trip on the third peak); ring at every corner.
   * - W2
     - tt keeps code 0 whatever the unit.
     - high
     - catch_typ rests on the bare cell and is recorded unmet with its best figure after the recorded attempts.
     - The catch_typ attempt records (one a file); the code map at tt; catch_typ prints its miss as a lower bound on the delay.
   * - W3
     - A 40 us clearing reset may not arm a settled trip at ss_cold with legs fitted.
     - high
     - The rearm's reset sized from arming a cell tripped by the 1.5 V burst and held 10 ms at ss_cold with the legs fitted: about 2 ms measured; the reset ends once the flag reads high, at most 5.12 ms.
     - rearm at ss_cold.
   * - W4
     - No unit meets a hot-corner edge at code 2 or above together with the ramp at sf.
     - high
     - Code 0 holds at every corner with the legs fitted and the kept code is checked on the ramp.
     - quiet's ramp at every corner; the code map.
   * - W5
     - The CI budget rested on an unqualified coarse step.
     - high
     - The armed cell held 2 ms at every corner with steps of 2, 20, 100 and 500 ns; 500 ns agreed within 0.1 mV. The model bench ages the cell once and starts its core trials from the aged node levels.
     - The qualification in the design notes; the aged start against a straight run at 60 MHz (design notes); the CI log.
   * - X1
     - After a 2 V or 3 V burst the cell trips again at release at tt and fs_cold: the burst
       leaves C about 1 V below VSS, and MP1 takes D back to VDD at release.
     - high
     - A rearm of a cell that was tripped when the rearm came holds its reset 128 cycles after
       the flag first reads high (REARM_HOLD), so C recovers through MP3 before release; an
       armed cell keeps the four-cycle rearm.
     - The overdrive rows (3 V of each polarity at every corner, bench/overdrive.sp);
       `make overdrive` at 2 V and 2.5 V; the recovery attempts of the rearm record.
   * - X2
     - At ss_cold a 2 V or 3 V burst is never cleared: MN4, with B above 3 V on its gate, holds
       A at 0.28 V against MP5.
     - high
     - None within the technique's levers after three recorded attempts (reset held longer,
       wider MN5, MP5, MN4's length, the code during reset, repeated pulses); the logic reports
       it (armed 0). A new device in the reset unit is proposed in the design notes.
     - overdrive_stranded and overdrive_armed at ss_cold, listed in the pending list.
   * - X3
     - The rearm bench cannot tell a re-trip from a cell that never cleared.
     - medium
     - The rearm and overdrive benches print whether the flag read high during the reset, a
       re-trip within 1 us of release, and the logic's armed verdict.
     - rearm (high_in_reset, retrip, never_cleared, armed) and the overdrive rows.
   * - X4
     - The 1.5 V catch at fs_cold misses in mismatch.
     - high
     - Partly: the leg units drawn as runs on one diffusion (cell-node wiring 152 to 129 fF)
       and MP3 at 16 um bring the fs_cold threshold (extracted, code 0, 1 ms after a reset) from
       1.487 / 1.482 to 1.472 / 1.468 V. The 1.455 V budget is not met: MN4 at 0.4 um and MN3 at
       4 um reached 1.446 V but lost the locked rearm at ss_cold (the catch attempt record,
       attempts 9 to 11; a low-threshold MP5 is proposed in the design notes).
     - catch_margin (ring at fs_cold, 1.455 V, both polarities, in CI; pending while the budget
       is unmet); `make mismatch-catch`
       (ten fixed-seed samples at 1.5 V, recorded in the design notes with each miss).
   * - X5
     - Ground-referenced logic bridges hand the cell a false reset under a VSS bounce.
     - high
     - The logic's bridges read and drive against the pin rails, through a 1 ns filter that
       stands for the flip-flops' decoupling; every bench carries the n-well junction.
     - Every whole-circuit bench; the VSS-alone run at 1.5 V in the design notes.
   * - X6
     - Times passed through ``$&`` keep six significant digits.
     - low
     - Window edges near a burst are kept in vectors: ring's peak window through an include
       that takes the largest value between two vector times, and the flag windows of ring,
       quiet and rearm set from vectors.
     - pytest (tests/test_peak.py: a known-answer case that the rounded window reads wrong).
   * - X7
     - CI takes over 30 minutes on a clean clone.
     - medium
     - The whole-circuit benches run at reltol 1e-3 (their points sit at the output edges of the
       logic, where the pin rails ring through the bond wires), qualified against 1e-4 at every
       corner and at half steps at tt and fs_cold; the model bench's core bisections run one
       polarity a job, the SV model's bisections enter at the fit's bracket, and its aging run
       stops 10 ns after the burst time.
     - The CI log's wall times (README).
   * - X8
     - catch_typ prints no figure for a miss.
     - medium
     - A miss prints the time from the first peak to the end of the window as delay_ns, a
       lower bound, and says so.
     - The ring bench at tt; `signoff run --release`.
   * - X9
     - tools/bisect.py shadows the standard library's module.
     - low
     - The tool is tools/amp_search.py; the path guards in tools/ are removed and the scripts
       and tests import the tools by name.
     - pytest (tests/test_amp_search.py, tests/test_codemap.py import the tools by name).
   * - Y1
     - The harness masked the flag after done, so armed would read 0 and event_n was never
       judged.
     - high
     - The logic's flag input is open only while armed_valid is low (each clearing reset and
       its armed samples, with no burst inside); event_n is a kit or2b gate on the watched rails,
       flag_n OR NOT done.
     - event_catch (ring) and event_quiet (quiet) at every corner; quiet checks that each fresh
       burst comes after the verdict; armed printed by ring, quiet, rearm and overdrive.
   * - Y2
     - A large burst can reset the search through rst_n.
     - high
     - rst_n counts only after reading low at two successive edges; rearm only after reading high
       at two; the bridges are pin-referenced.
     - The logic bench (reset_once, rearm_glitch, burst_glitch); overdrive_done at every corner.
   * - Y3
     - rst_n cannot clear a cell that a rearm could not clear.
     - medium
     - No rst_n remedy; a rearm issued while armed is 0 holds 256 cycles after the flag reads
       high (RETRY_HOLD), within the 512-cycle cap. The datasheet offers no power cycle.
     - The logic bench (rearm_retry, retry_cap).
   * - Y4
     - tw_irq cannot tell a stuck domain from one starting up.
     - medium
     - armed_valid is built in tw_search; tw_irq is not built yet.
     - The logic bench (valid_timing); tw_irq not built yet.
   * - Y5
     - With the new rows CI would take about 43 minutes.
     - medium
     - The overdrive rows run both polarities in one run per corner; the 2 V and 2.5 V cases and
       the ten fs_cold samples are make targets; the cost per run is cut as in X7.
     - The CI log's wall times (README).
   * - Z1
     - At fs_cold a positive 1.5 V burst after a rearm of a tripped cell is missed at the verdict
       and still 1 ms after the release: MN5 holds D low through the 128-cycle hold.
     - high
     - None kept after three recorded attempts on MN5; a pull on C in the reset unit is
       proposed for review.
     - recatch at every corner, in the pending list, covers the verdict; no bench covers the
       burst 1 ms after a trip's rearm at fs_cold, only the recatch attempt record's core deck
       (1.509 V).
