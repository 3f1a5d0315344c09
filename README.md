# godwit-tripwire

godwit-tripwire is a self-calibrating supply-transient detector for SKY130 (nfet_01v8 and
pfet_01v8, 1.62 to 1.98 V, -40 to 125 C). It sits on the rail it watches and latches fast
ringing on VDD or VSS, such as the upsets that a system-level ESD zap couples onto a board, into
a sticky active-low flag. A start-up search in SystemVerilog trims the dual-latch cell by adding
binary legs until the cell fails to hold its armed state, and then backs off two codes; the
processor reads the flag and re-arms the detector. The core with its legs is drawn in Magic and
is simulated extracted in the whole circuit. A real-number SystemVerilog model, fitted in CI from
core-alone runs, stands in for the analog top in the search logic's own bench, and the search
logic goes through the kit's stock OpenROAD flow. The reference manual is doc/datasheet.md.

The cell is the dual latch of "Area-Efficient On-Chip Transient Detection Circuit for
System-Level ESD Protection Against Transient-Induced Malfunction" (Chen and Ker, IEEE Trans.
Device and Materials Reliability, 2019), section II, at the published n widths and three times the
published p widths, with lengths chosen per device. Not every row is met yet: the results table
below shows which, and signoff/pending gives the reasons.

## Block diagram

```
 bench: clk rst_n rearm              VDD (watched) --+--------------+--------------+
          |    |    |                                |              |              |
        +-+----+----+--+ det_rst -[buf]- RST -> +----+-------+ A, D +-+-----------+ B +-+----------+
        |  tw_search   |                        |  tw_reset  +----->|   tw_core   +-->| tw_schmitt +-> FLAG_N
        |  (SV, RTL)   | code[3:0] -[buf]- T[3:0] ---------------->| dual latch  |   +------------+   |
        |              | <-- flag (2-FF sync, masked by done) ----+-------------+------------------+
        +--------------+ done, code, event_n    VSS (watched) ----+-------------+
```

## Blocks

| block | file | ports | function |
|---|---|---|---|
| tw_core | spice/tw_core.spice, layout/tw_core.tcl | VDD VSS A B C D T0 T1 T2 T3 | dual latch of four n and four p stacks; 4-bit binary legs of minimum-width units beside MN1, MN4, MP1 and MP4, each leg with one series switch (node side for MN1, rail side for the others) |
| tw_reset | spice/tw_reset.spice | VDD VSS RST A D | diode-connected MP5 (RST to A) and MN5 (RSTB to D), inverter RST to RSTB |
| tw_schmitt | spice/tw_schmitt.spice | VDD VSS IN OUT | inverting Schmitt trigger on B, drives FLAG_N |
| tripwire | spice/tripwire.spice | VDD VSS RST T0 T1 T2 T3 FLAG_N | analog top, wires only |
| tw_search | rtl/tw_search.sv | clk rst_n rearm flag_n, det_rst code[3:0] done armed armed_valid event_n | start-up search, rearm and the armed verdict |
| tw_model | model/tw_model.sv | real vdd vss, rst code[3:0], flag_n | real-number model of the analog top: a high-pass state on vdd - k vss, a threshold and a time constant for each sign, trimmed thresholds, a hold failure at high codes, sticky flag |

## Interface of the search

| signal | direction | meaning |
|---|---|---|
| clk | in | bench clock, 100 kHz; it must run at every rst_n reset and for a rearm and its verdict, and may stop once armed_valid is high |
| rst_n | in | active-low reset through two flip-flops; it counts only once it has read low at two successive rising edges (a single low sample does nothing), then clears every register synchronously; its rise starts the search |
| rearm | in | through two flip-flops; it counts once it has read high at two successive edges, and only while armed_valid is high; it runs one clearing reset and reapplies the kept code |
| flag_n | in | raw detector flag (FLAG_N through a kit buffer), through two flip-flops; read only while armed_valid is low |
| det_rst | out | reset pulse to the cell: four cycles for the search's clearing resets (first, final) and one for a search step; for a rearm it rises at the third edge after the rearm is first read high and lasts at least four, ending at the first edge where the flag has read high at two edges in a row; when the flag read low just before det_rst rose (the cell was tripped) that waits until 128 cycles have passed since the flag first read high (REARM_HOLD), and 256 for a rearm issued while armed is 0 (RETRY_HOLD); at most 512 (5.12 ms) |
| code[3:0] | out | trim code; 0 is the bare cell, 15 the most sensitive. It is 0 while det_rst is high and for the half cycle after each release, and changes on the falling clock edge |
| done | out | rises on the falling edge that applies the kept code and stays high until a qualified rst_n |
| armed | out | 1 when the flag read high at the second and fourth rising edges after the falling edge that applied the kept code; 0 after a reset that ended at its cap or a cell that tripped again at release, and 0 while armed_valid is low |
| armed_valid | out | low from the qualified reset and from the edge that accepts each rearm (one cycle before det_rst rises) until the verdict, taken at the sixth rising edge after the release; then high |
| event_n | out | the processor's flag, flag_n OR NOT done: held high during the search; combinational, so it works with the clock stopped (the benches build it from a kit or2b gate on the watched rails) |

After rst_n rises the search runs a clearing reset (det_rst high for four cycles at code 0), then
steps the code from 0 to 15. Each step is a one-cycle reset at code 0, the step's code applied on
the falling edge half a cycle after release, and a hold window to the sampling edge 1.5 cycles
later. The flag of step k is sampled at the edge that starts step k+1, so a failure aborts step
k+1. The first code whose flag fell, less two and clamped at zero, is kept; if none fell, code 0
is kept. A final clearing reset follows, and the kept code is applied on the falling edge after
its release, together with done. A first failure at code k takes 17 + 3k rising clock edges after
rst_n rises, and no failure 62, the worst case.

## Results

The table is spec/table.md of a clean-clone run of .ci/run (signoff 1.6c) on 2026-12-24, on
commit 481dc45: the core with its leg units drawn as runs on a shared diffusion and MP3 at 16
um, the reset unit with MN5 at 3/0.15 um, and the recatch bench. It ended SIGNOFF OPEN with exit
0 in 1,715 s (28.6 minutes; CI aims at 30), the whole run's wall time that .ci/run prints last:
pytest 49 s, signoff/tw_core.toml 16 s and signoff/tripwire.toml 1,645 s (1,284 s for the rows,
360 s for the faults). The wall time of each bench is printed at the end of the CI log; recatch
took 2,382 s of its runs' time over five runs, 541 s the longest. The core is simulated
extracted from its layout, and the reset unit, the Schmitt trigger and the kit cells as
schematic transistors, with the search logic in Icarus through ngspice's d_cosim. The standby
cell of the table adds when its figure was taken, which the table itself does not say. signoff
words the status of every row with a transistor block in it as "on the schematic"; the model
bench's rows (model_agree, core_catch_60) ran with the core extracted too. The logic rows come
from Icarus and the OpenROAD flow. catch_typ, catch_margin and recatch read missed with a
figure: the ring and recatch benches print a miss as the time from the first peak to the end of
its window, a lower bound on the delay. The same run gave `signoff run signoff/tw_core.toml`
SIGNOFF PASS (DRC, LVS and the core row on the extracted core, 2,415 um2, both planted faults
caught), and the two planted faults of signoff/tripwire.toml were caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated, typical: 1.0 V peak ringing of either polarity caught, flag low within 20 ns of the first peak | at most 20 | 395.9 | ns | tt amp=1.0 pol=1 | 395.9 | 395.9 | missed on the schematic |
| Calibrated, extracted core, every corner: 1.5 V peak ringing of either polarity caught, flag low within 30 ns of the first peak | at most 30 | 15.464 | ns | fs_cold amp=1.5 pol=1 | 0 | 15.464 | met on the schematic |
| No trip on 250 mV peak ringing, both polarities, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| No trip on a 10 us supply ramp across 1.62 to 1.98 V, both directions, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| No trip on 250 mV peak ringing in 10 fixed-seed mismatch samples, each with its own search | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| No trip on the 10 us supply ramp in 10 fixed-seed mismatch samples, each with its own search | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| The start-up search settles within 64 clock cycles, every corner | at most 64 | 62.4 | cycles | tt | 23.4 | 62.4 | met on the schematic |
| The start-up search settles within 64 clock cycles in 10 fixed-seed mismatch samples | at most 64 | 62.4 | cycles | tt sample 1 | 62.4 | 62.4 | met on the schematic |
| After reset release the flag is high within 50 ns | at most 50 | 0 | ns | tt | 0 | 0 | met on the schematic |
| After re-arming, the flag holds high through the hold run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| A power-up ramp comes up re-armed: flag over VDD after the search | at least 0.9 | 1 |  | sf_hot | 1 | 1 | met on the schematic |
| Standby current of the analog blocks, search finished and clock stopped, 1.8 V, 27 C | at most 100 | 0.94212, 1 ms after a rearm (not settled) | nA | tt | 0.94212 | 0.94212 | met on the schematic |
| Stretch: standby current at 125 C, fast corner | at most 2000 | 5723.5 | nA | ff_hot | 5723.5 | 5723.5 | missed on the schematic (stretch) |
| Model against transistors at typical, with the code the search found: minimum detected amplitude at 20, 60 and 200 MHz, worst error | at most 15 | 8.15 | % | tt | 8.15 | 8.15 | met on the schematic |
| Search logic: failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Search logic: unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Search logic through the kit's stock OpenROAD flow: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Search logic: worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 2.397 | ns | tt | 2.397 | 2.397 | met |
| Search logic: worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1465 | ns | tt | 0.1465 | 0.1465 | met |
| Schmitt trigger rising threshold below B's tripped level at every corner | at most 0.65 | 0.56799 | V | fs_cold | 0.39458 | 0.56799 | met on the schematic |
| Schmitt trigger falling threshold above the noise on an armed B | at least 0.15 | 0.25147 | V | ss_cold | 0.25147 | 0.46315 | met on the schematic |
| No trip while idle after the ramp, rearmed at the corner supply | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The cell kept quiet still catches a 1.5 V control burst after its standby window, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Core alone, aged, kept code, typical: minimum detected amplitude at 60 MHz, worse polarity, within the 1.5 V of catch_all | at most 1.5 | 1.358 | V | tt | 1.358 | 1.358 | met on the schematic |
| The 1.5 V catch with 3 % of margin at fs_cold, the corner of least margin: 1.455 V peak ringing of either polarity caught, flag low within 30 ns of the first peak (calibrated, extracted core) | at most 30 | 395.9 | ns | fs_cold amp=1.455 pol=1 | 395.9 | 395.9 | missed on the schematic |
| The cell kept quiet still catches a 1.5 V control burst in 10 fixed-seed mismatch samples | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The processor's flag, a kit gate on the watched rails: high before a 1.5 V burst and low after its catch, every corner | at least 1 | 1 |  | tt amp=1.5 pol=1 | 1 | 1 | met on the schematic |
| The processor's flag stays high through the 250 mV bursts and the ramp and falls after the control burst, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| After a 1.5 V trip and each rearm by the processor, 1.5 V peak ringing caught at the rearm's verdict and 1 ms after its release, each in both polarities, flag low within 30 ns of the first peak, every corner (calibrated, extracted core) | at most 30 | 390.9 | ns | fs_cold amp=1.5 | 6.4259 | 390.9 | missed on the schematic |
| After a 3 V burst of either polarity the rearmed cell neither trips again at release nor drops in its hold | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| After a 3 V burst of either polarity the rearm's reset clears the cell: the flag reads high during it | at most 0 | 2 |  | ss_cold | 0 | 2 | missed on the schematic |
| After a 3 V burst of either polarity and its rearm the logic reads the cell armed | at least 1 | 0 |  | ss_cold | 0 | 1 | missed on the schematic |
| A 3 V burst of either polarity leaves done high, and event_n low after it | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Catch delays from the same run, in ns (first peak to the flag's last fall; 0 where the flag was
already low at the first peak), 1 ms after the search. Every corner kept code 0.

| corner | 1.0 V + | 1.0 V - | 1.455 V + | 1.455 V - | 1.5 V + | 1.5 V - |
|---|---|---|---|---|---|---|
| tt | no trip (over 395.9) | no trip (over 395.9) | | | 0 | 6.8 |
| ss_cold | | | | | 0 | 7.3 |
| ff_hot | | | | | 0 | 6.4 |
| sf_hot | | | | | 0 | 6.1 |
| fs_cold | | | no trip (over 395.9) | no trip (over 395.9) | 15.5 | 7.4 |

The catch after a rearm (recatch: a 1.5 V trip, then four 1.5 V bursts, each after the
processor's rearm of the trip before it, negative and positive at the rearm's verdict, positive
and negative 1 ms after its release) is met at tt (worst 15.1 ns), ss_cold (7.4), ff_hot (14.8)
and sf_hot (6.4) and missed at fs_cold: the positive burst at the first verdict, 66 us after a
1.32 ms reset, leaves the flag high (a 390.9 ns lower bound), with D at 0.373 V. A positive
burst 1 ms after such a release is missed too (the analog top then catches from 1.509 V, D at
0.393 V, extracted core: the recatch attempt record's core deck). The bench's third burst at
fs_cold follows the missed second one and a four-cycle rearm of an armed cell, so it is no catch
after a trip's rearm. The rearm of a tripped cell is held 128 cycles after the flag first reads
high so that C recovers, and MN5 pulls D down through that hold; the recatch attempt record
gives three attempts on MN5, none kept. So the 1.5 V catch is met at every corner after the
search, but not at fs_cold after a rearm.

The fs_cold margin budget (a threshold of at most 1.455 V there, code 0, 1 ms after a reset) is
not met: the core alone catches from 1.472 / 1.468 V (extracted, the catch attempt record), and
the sizes that reached 1.446 V lost the locked rearm at ss_cold. In ten fixed-seed mismatch
samples at fs_cold (`make mismatch-catch`, work tree, the same cell) 1.5 V was caught in every
sample and polarity, at most 24.3 ns after the first peak.

Recovery in the same run. After the rearm bench's 1.5 V trip, held 10 ms, the rearm's reset
lasted 1.32 ms at tt, ff_hot, sf_hot and fs_cold, where the flag read high within 1 us, and
3.42 ms at ss_cold, where it read high 2.10 ms into the reset; the logic read armed 1 at every
corner. Standby (quiet bench) is 0.94 nA at tt 1 ms after the last rearm, which is not the settled
current: it rises as A and D settle after a reset. After 3 V of either polarity (overdrive bench) the cell was re-armed at tt (resets of
1.37 ms), fs_cold, ff_hot and sf_hot (1.32 to 1.33 ms), with no re-trip and done held; at ss_cold
neither reset cleared the cell in its 5.12 ms and armed read 0, which stands in signoff/pending.
The model bench at tt (extracted core, code 0) fitted vth_pos 1.58 V, vth_neg 1.72 V, tau_pos
30.7 ns, tau_neg 2000 ns (its upper bound) and k 0.96, and the SV model's thresholds at 20, 60
and 200 MHz lie within 8.2 % of the core's. The code map (doc/codemap.md, from an earlier commit,
before the compact drawing) gives the thresholds before and after calibration at every corner.
The rows that are not met, and the parts not built yet, stand in signoff/pending with their
reasons; CI prints that list after every run.

## Tools

The project needs ngspice 45 with d_cosim and the ivlng shim, Icarus Verilog, Magic with the
kit's device generators, the OpenROAD flow scripts with OpenROAD and Yosys (read_slang) at
$FLOW_HOME, Python 3 with pytest, NumPy, SciPy and spicelib (matplotlib and KLayout's Python
module for the plots only), GNU make, and `signoff`, the project's tested sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make sim` | runs the whole circuit at the typical corner (ring, quiet, rearm and overdrive benches) and prints their figures |
| `make test` | what CI runs: the pytest cases, then `signoff run` whole on signoff/tw_core.toml and signoff/tripwire.toml, then the pending list |
| `make layout` | draws the core (build/layout/tw_core.gds) from layout/tw_core.tcl |
| `make codemap` | the code map at every corner into doc/codemap.md (tens of minutes, not in CI) |
| `make logic-bench` | the search logic's self-checking bench around the model, in Icarus |
| `make flow` | the search logic through the stock OpenROAD flow (sky130hd, slow and fast corners), printing violations and slack |
| `make overdrive` | the overdrive bench at 2 V and 2.5 V, both polarities in each run, at every corner (tens of minutes, not in CI) |
| `make mismatch-catch` | the 1.5 V catch at fs_cold in ten fixed-seed mismatch samples, both polarities (twenty ring runs, not in CI; signoff/catch_mc.toml) |
| `make age-sweep` | the core's 60 MHz threshold at arming ages of 100 ns, 10 us and 1 ms after the search, at tt (not in CI) |
| `make settled-catch` | the core's 60 MHz threshold from the settled armed state against the 1 ms aged one, at ss_cold, fs_cold and tt (not in CI) |
| `make datasheet-record` | the model bench at tt with more frequencies, recorded in doc/data/model_tt.json (not in CI) |
| `make plots` | the datasheet's threshold plot and the layout picture from the recorded runs |

## Documents

- doc/datasheet.md: the reference manual of the IP (pins, interface, conditions, results).
- doc/design_review.rst: the review findings of the architecture and what covers each.
- doc/design_notes.md: design failures met, with cause and fix, the coarse-step qualification, the half-step check and the crossings.
- doc/attempts/: the recorded attempts on rows that are still unmet.
- doc/codemap.md: first failing code, kept code and thresholds before and after calibration at every corner.
- doc/layout/tw_core.png: the drawn core, made by tools/layout_png.py.
