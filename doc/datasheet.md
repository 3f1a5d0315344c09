# godwit-tripwire datasheet

godwit-tripwire is a supply-transient detector for SKY130 that sits on the rail it watches. Fast
ringing on VDD or VSS, such as the upset that a system-level ESD zap couples onto a board, trips
a dual-latch cell, and the trip is held as a sticky active-low flag until the processor re-arms
the detector. A start-up search in the companion logic trims the cell with a 4-bit code: it adds
binary legs until the cell no longer holds its armed state, then backs off two codes. The cell is
the dual latch of "Area-Efficient On-Chip Transient Detection Circuit for System-Level ESD
Protection Against Transient-Induced Malfunction" (Chen and Ker, IEEE Trans. Device and Materials
Reliability, 2019), section II, built from nfet_01v8 and pfet_01v8 only, with no resistor or
coupling capacitor.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout. In the whole-circuit runs the core is extracted from its layout, and the
reset unit, the Schmitt trigger and the kit buffers are schematic transistors.

## Operation

When the supply is up, the processor releases rst_n with the 100 kHz search clock running. The
search clears the cell with a four-cycle reset, steps the code from 0 to 15 with a one-cycle reset
and a hold window at each code, and keeps the first failing code less two, or code 0 if no code
fails. It then clears the cell again, applies the kept code and raises done. The clock may stop
once done is high.

While armed, node B of the cell is held at VSS and FLAG_N is high. Ringing on VDD lifts node D
through the wide p devices, MN1 pulls B up, and the cell regenerates into its detected state. The
Schmitt trigger on B then pulls FLAG_N low, and it stays low until the next reset. The processor
sees the event on event_n, re-runs its own reset procedure and pulses rearm, which clears the cell
and reapplies the kept code. After every clearing reset the logic reads the flag twice and gives
its verdict on armed, with armed_valid high once the verdict is taken; armed 0 means that the
reset reached its cap or that the cell tripped again at release.

The rearm's reset lasts until the flag has read high at two clock edges, from four cycles up to
512 (5.12 ms). When the cell was tripped as the rearm came, the reset is held 128 cycles more
after the flag first reads high. A burst beyond the catch rows strands C about 1 V below VSS and
B above VDD; the reset restores the n side at once, but C recovers through MP3 only, in 0.5 to
0.6 ms at tt and fs_cold, and a release before that trips the cell again. An armed cell keeps the
four-cycle rearm, since a long reset leaves D low and costs the catch at fs_cold for a while after
it. The hold after a trip costs the same: MN5 keeps pulling D down through it, and at fs_cold a
1.5 V burst of positive polarity is missed from the verdict of such a rearm until D has
recovered, over tens of milliseconds (the recatch row, not met). A rearm issued while armed is 0
holds 256 cycles after the flag reads high. At ss_cold a burst
of 2 V or more is not cleared by any rearm (armed reads 0): MN4, with B pumped above VDD on its
gate, holds A under MN2's threshold. rst_n counts only after it has read low at two clock edges
and rearm only after it has read high at two, so a burst that crosses one sample of either changes
nothing.

## Pins

Analog top (tripwire):

| pin | direction | function |
|---|---|---|
| VDD | supply | watched supply, 1.62 to 1.98 V |
| VSS | supply | watched ground |
| RST | in | reset of the cell, active high, from det_rst through a kit buffer (sky130_fd_sc_hd__buf_16); MP5 draws its current from it while a tripped cell clears, and its sag comes off A |
| T0 to T3 | in | trim code, T0 the least significant bit, from code[3:0] through kit buffers (sky130_fd_sc_hd__buf_2) |
| FLAG_N | out | detector flag, low after a trip; drives one kit buffer input and 20 fF |

Search logic (tw_search):

| signal | direction | function |
|---|---|---|
| clk | in | search clock, 100 kHz; it must run at every rst_n reset and for a rearm and its verdict, and may stop once armed_valid is high |
| rst_n | in | active-low reset through two flip-flops; it counts once it has read low at two successive edges, and its release starts the search |
| rearm | in | counts once it has read high at two successive edges, while armed_valid is high: one clearing reset and the kept code again |
| flag_n | in | FLAG_N through a kit buffer, through two flip-flops; read only while armed_valid is low |
| det_rst | out | to RST: four cycles for the search's clearing resets, one cycle for a search step, 4 to 512 cycles for a rearm |
| code[3:0] | out | to T0 to T3: 0 while det_rst is high and for half a cycle after each release, then the step's or the kept code, changed on the falling clock edge |
| done | out | high from the falling edge that applies the kept code until a qualified rst_n |
| armed | out | 1 when the flag read high at the second and fourth rising edges after the kept code was applied |
| armed_valid | out | low from rst_n and from the acceptance of each rearm until the verdict at the sixth rising edge after the release |
| event_n | out | the processor's flag, flag_n OR NOT done; combinational, so it works with the clock stopped |

## Search timing

| item | value |
|---|---|
| clock | 100 kHz (10 us) |
| clearing reset (first, final) | det_rst high for 4 cycles at code 0 |
| rearm's clearing reset | det_rst high at code 0 from the third edge after the rearm is first read high, for at least 4 cycles, until the flag has read high at two clock edges; 128 cycles more after the flag first reads high when the cell was tripped at the rearm, 256 for a rearm issued while armed is 0; at most 512 cycles (5.12 ms) |
| search step | det_rst high for 1 cycle at code 0, the code half a cycle after release, sampled 1.5 cycles later |
| first failure at code k | done after 17 + 3k rising clock edges from rst_n |
| no failing code | done after 62 rising clock edges (the worst case; the limit is 64) |
| rearm | for an armed cell the kept code is back 80 us after a rearm that rises between two clock edges, and the verdict 135 us after it; a tripped cell that clears at once gets its code back about 1.4 ms after the rearm, and the cap ends any rearm 5.2 ms after it |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| VDD | 1.62 | 1.98 | V |
| temperature | -40 | 125 | C |
| search clock | 100 | 100 | kHz |

The corners of the sign-off runs are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V,
125 C), sf_hot (1.62 V, 125 C) and fs_cold (1.98 V, -40 C). Ringing is specified as a damped sine
of 60 MHz and 1e7 /s on VDD, with a quarter of it 10 ns later on VSS, through 1 ohm and 1 nH; the
amplitude is the first peak on VDD.

## Results

The table summarises `signoff run signoff/tripwire.toml` run in the work tree on 2026-12-24
(signoff 1.6c) on the cell with the compact drawing and MP3 at 16 um (the design of the commit
that sets MN4 back to 0.6 um), with the core extracted from its layout and the other blocks as
schematic transistors; the clean-clone CI run of the README repeats it. The recatch row comes
from `signoff sim signoff/tripwire.toml recatch --at amp=1.5` on the same design (work tree,
2026-12-24), which the same clean-clone run repeats. A row marked not met stands in
signoff/pending with its reason.

| row | limit | result | where | from | status |
|---|---|---|---|---|---|
| catch_typ: 1.0 V caught within 20 ns, tt | 20 ns | no trip at 1.0 V, either polarity (delay over 395.9 ns, the end of the window) | tt | extracted core | not met, out of reach |
| catch_all: 1.5 V caught within 30 ns, every corner, 1 ms after the search | 30 ns | 15.5 ns (+) and 7.4 ns (-) at fs_cold; 0 and 6.8 ns at tt; 0 and 7.3 ns at ss_cold; 0 and 6.4 ns at ff_hot; 0 and 6.1 ns at sf_hot | every corner | extracted core | met |
| recatch (own): 1.5 V caught within 30 ns after a trip and each rearm, at the rearm's verdict and 1 ms after its release, both polarities | 30 ns | missed at fs_cold for a positive burst after a rearm of a tripped cell, at the verdict (over 390.9 ns, D at 0.373 V) and still 1 ms after the release (the analog top then catches from 1.509 V, D at 0.393 V: the recatch attempt record's core deck); 15.1 ns at tt, 7.4 ns at ss_cold, 14.8 ns at ff_hot, 6.4 ns at sf_hot | every corner | extracted core | not met, pending |
| catch_margin (own): 1.455 V caught within 30 ns at fs_cold | 30 ns | no trip in either polarity (over 395.9 ns) | fs_cold | extracted core | not met, pending |
| no_trip_ring: 250 mV, both polarities | 0 trips | 0 | every corner | extracted core | met |
| no_trip_ramp: 10 us ramp, 1.62 to 1.98 V | 0 trips | 0 | every corner | extracted core | met |
| no_trip_ring_mc, no_trip_ramp_mc | 0 trips | 0 in each of 10 samples | tt | extracted core | met |
| settle, settle_mc | 64 cycles | 62.4 (23.4 at ff_hot) | every corner, 10 samples | extracted core | met |
| rearm: flag high within 50 ns of release | 50 ns | 0 ns; the rearm's reset after the 1.5 V trip lasted 1.32 ms at tt, ff_hot, sf_hot and fs_cold and 3.42 ms at ss_cold (flag high 2.10 ms into it) | every corner | extracted core | met |
| rearm_hold: no drop after a rearm | 0 | 0 | every corner | extracted core | met |
| powerup: flag over VDD after the search | 0.9 | 1 | every corner | extracted core | met |
| standby: 1.8 V, 27 C | 100 nA | 0.94 nA, 1 ms after a rearm (not settled) | tt | extracted core | met |
| standby_hot (stretch) | 2 uA | 5.7 uA | ff_hot | extracted core | not met, stretch |
| model_agree: 20, 60, 200 MHz | 15 % | 8.2 % | tt | model against extracted core | met |
| logic_bench: failures | 0 | 0 | | Icarus | met |
| logic_reset: unknown outputs | 0 | 0 | | Icarus | met |
| flow_route: routing and antenna violations | 0 | 0 | slow, fast | OpenROAD flow | met |
| flow_setup: worst setup slack, 5 % derate | 0 ns | 2.40 ns | slow, fast | OpenROAD flow | met |
| flow_hold: worst hold slack, 5 % derate | 0 ns | 0.147 ns | slow, fast | OpenROAD flow | met |

Recovery after 3 V of either polarity, held tripped 1 ms (overdrive bench, same run): re-armed at
tt (resets of 1.37 ms), fs_cold, ff_hot and sf_hot (1.32 to 1.33 ms) with no re-trip at release,
no drop in the hold, armed 1 and done held; at ss_cold the cell is not cleared and armed reads 0
(not met, pending). At 2 V and 2.5 V (`make overdrive`, outside CI, run on the cell before the
compact drawing) the same held, ss_cold included. The processor's flag event_n, a kit gate on
the watched rails, is high before each 1.5 V burst and low after its catch at every corner, and
stays high through the 250 mV bursts and the ramp.

The design's own rows in the same run: the Schmitt trigger's rising threshold is at most 0.568 V
(fs_cold, against 0.65 V) and its falling threshold at least 0.251 V (ss_cold, against 0.15 V);
no trip while idle after the ramp at any corner; the 1.5 V control burst after the standby window
is caught at every corner and in every mismatch sample (control_catch); the core alone catches at
60 MHz from 1.358 V (+) and 1.338 V (-) at tt (core_catch_60, within 1.5 V). The fs_cold catch
margin: the core alone, code 0, 1 ms after a reset, catches from 1.472 V (+) and 1.468 V (-) at
fs_cold (code map's core deck, extracted; the catch attempt record), against the 1.455 V of the
margin budget, which is not met.
## Threshold before and after calibration

The minimum detected amplitude is the lowest first peak of the specified 60 MHz ringing that
leaves the flag low, bisected to 2 % by tools/amp_search.py, 1 ms after the clearing reset. Before
calibration is code 0, the bare cell; after calibration is the code the search keeps. The figures
come from `make codemap` (doc/codemap.md, 2026-12-23 17:04 UTC, the cell of that day, before the
compact drawing and MP3 at 16 um; not rerun since), which runs the schematic netlists of all three
blocks. Every corner keeps code 0, so the two columns agree.
At ff_hot the first failing code is 2; at the other corners no code fails its hold window, so the
search keeps the bare cell (the specification's rule). The kept code holds its armed state
settled for 10 ms at every corner.

| corner | first failing code | kept code | before, + / - (V) | after, + / - (V) | code 15, + / - (V) |
|---|---|---|---|---|---|
| tt | none | 0 | 1.302 / 1.277 | 1.302 / 1.277 | 1.159 / 1.159 |
| ss_cold | none | 0 | 1.327 / 1.327 | 1.327 / 1.327 | 1.228 / 1.205 |
| ff_hot | 2 | 0 | 1.012 / 1.031 | 1.012 / 1.031 | not armed |
| sf_hot | none | 0 | 0.973 / 0.992 | 0.973 / 0.992 | not armed |
| fs_cold | none | 0 | 1.407 / 1.435 | 1.407 / 1.435 | 1.302 / 1.302 |

With the core extracted, the threshold at tt is higher, 1.358 V (+) and 1.345 V (-) at 60 MHz
(datasheet record below), because the wiring of the drawn core loads every cell node.
## Threshold against damping frequency

![threshold against damping frequency](plots/threshold.png)

The plot is made by tools/datasheet_plots.py (`make plots`) from doc/data/model_tt.json, the
record of `make datasheet-record`: the model bench at tt with the core extracted, code 0 and a
1 ms arming age, run on 2026-12-23 on the cell of that day (MP5 20/0.16 um, before the compact
drawing and MP3 at 16 um; not rerun since) with six
frequencies more than CI's. The dots are the core's
minimum detected amplitudes, bisected to 0.5 % with the whole analog top started from its aged
node levels. The lines are the model's equations with the parameters fitted at 10, 40, 100 and
300 MHz, and the crosses are the SV model bisected in Icarus.

The threshold is lowest near 50 MHz and again near 150 and 250 MHz. The quarter-amplitude ringing
on VSS arrives 10 ns after that on VDD, so it adds to the disturbance where 10 ns is half a period
and takes from it where it is a whole one. The model predicted the dips at 150 and 250 MHz from
the points at 10, 40, 100 and 300 MHz, and the core shows them (1.321 to 1.328 V, as low as the
dip near 50 MHz).

The model (model/tw_model.sv) takes u = vdd - k vss and a high-pass state x with dx/dt = du/dt -
x/tau, where tau is tau_pos while x is not negative and tau_neg while it is; the cell trips when x
passes vth_pos or falls past -vth_neg, and each threshold shrinks by TRIM_STEP (0.8 %) a code.
Fitted at tt (same record):

| parameter | value |
|---|---|
| vth_pos | 1.59 V |
| vth_neg | 1.71 V |
| tau_pos | 32.1 ns |
| tau_neg | 2000 ns, the fit's upper bound: a negative x hardly decays within the 500 ns burst |
| k | 0.94 |

Against the core at 20, 60 and 200 MHz the SV model's worst error in this record is 8.3 %
(model_agree, limit 15 %); over the nine frequencies of the record where both ran it is 12.3 %,
at 30 MHz (-).
TRIM_STEP comes from the code map of the earlier cell at tt (code 15 caught 1.137 V against 1.302 V at code 0) and
is not fitted in CI, because tt keeps code 0.

## Standby and area

Standby is the supply current of the analog blocks with the search finished and its clock
stopped, averaged over a 100 us window that starts 1 ms after the last rearm applies the kept code (quiet bench, gmin 1e-15, same
run as the results): 0.94 nA at tt (limit 100 nA; 0.62 to 1.41 nA over the 10 mismatch samples).
This is the current 1 ms after the rearm. It rises as A and D settle after a reset, and the
settled current is higher. It is set by the levels of A and D, which bias MP4 and MN1 with their
legs below threshold; MP5 at 0.16 um keeps A up (1.51 V at tt 1 ms after the rearm, not
settled), where at 0.15 um its leakage into RST pulled A down to
1.29 V and standby was 67.6 nA (the clean-clone run with MP5 at 12/0.15 um). At the hot corners leakage takes over: 5.7 uA at ff_hot (the
stretch limit is 2 uA) and 0.79 uA at sf_hot; at the cold corners it is under 0.4 nA.

The core with its legs is drawn in Magic from the kit's device generators and occupies 2,415 um2
(48.5 x 49.7 um; layout/tw_core.tcl, DRC clean and LVS matched by `signoff run
signoff/tw_core.toml`). Each side's leg units of a row are one run on a shared diffusion with
one gate contact, which keeps the cell nodes' wiring at 25 to 42 fF each (extracted). The reset
unit and the Schmitt trigger are not drawn.

![drawn core](layout/tw_core.png)

## Limits not met

| row | best figure | cause |
|---|---|---|
| catch_typ | the core alone catches 1.358 V at tt with the core extracted (model bench); no trip at 1.0 V | tt keeps code 0, since no code fails its hold window there, and every bare cell that caught lower lost the armed state at ff_hot or the reset at ss_cold (the catch_typ attempt records) |
| overdrive_stranded, overdrive_armed | at ss_cold no rearm clears the cell after 2 V or more of either polarity; a reset that clears B (MN4 at L = 2 um) still leaves C at -0.02 V and the cell trips again at release | MN4, with B pumped above VDD on its gate, holds A under MN2's threshold against the diode-connected MP5 at -40 C (the rearm record) |
| catch_margin and the fs_cold margin budget | the core alone catches from 1.472 / 1.468 V at fs_cold (budget 1.455 V); the ring bench misses 1.455 V | the sizes that reach the budget (MN4 0.4 um, MN3 4 um: 1.446 V) leave a trip held at ss_cold unrearmed within 5.12 ms (the catch attempt record, attempts 9 to 11) |
| recatch | at fs_cold the positive 1.5 V burst after a rearm of a tripped cell is missed at the verdict and still 1 ms after the release (over 390.9 ns at the verdict); met at the other four corners; 24.2 ns at fs_cold with MN5 as 48 minimum-width fingers and a 32-cycle hold, a design not kept because it lost the 1.5 V catch after the search in three of ten mismatch samples | the 128-cycle hold that C needs after a trip lets MN5 pull D down, and at -40 C D recovers over tens of milliseconds (the recatch attempt record) |
| standby_hot (stretch) | 5.7 uA at ff_hot | subthreshold leakage of the cell at 125 C |
