# Design notes

Failures met while designing, each with its cause and fix. Figures name the run that made them.
Unless a figure says extracted, it is schematic: ngspice on the kit's continuous models through
`signoff sim`, or a core-alone deck with the same model files. The core-alone deck holds the
analog top (core, reset unit, Schmitt trigger) with supplies through 1 ohm and 1 nH, an ideal
reset pulse, the code on ideal sources applied 5 us after release, one burst 1 ms after release,
0.25 ns breakpoints through the burst, a 50 ns maximum step elsewhere, gmin 1e-15 and gear
integration. It is a design aid and not a bench of the project; every row is judged by the
benches in bench/.

## Legs switched on the rail side drained B

With the study's bare cell and minimum-width legs switched on the rail side, 1.5 V at fs_cold no
longer tripped the cell, while the cell without legs caught it in 16 ns. Removing one leg group
at a time showed the MN1 legs alone did it. The node between an MN1 leg's rail-side switch and
its units hangs on B through the units whenever D rises. In the waveform that node gave its
charge to B on the first peak (1.68 V to 0.4 V) and then drained B on the second peak, where the
trip is decided. Fix: the MN1 legs switch on the node side, with their units' drains at VDD, so
that node only ever holds D less a threshold and never sees B while the leg is off. The other
three legs stay rail-side, where the same node helps the trip (MN4, MP4) or did no harm (MP1).

## Leg leakage lost the armed state at ff_hot

With the legs fitted at code 0 the cell tripped by itself within 1 ms at ff_hot (D at VDD),
while the bare cell held with B at 36 mV. The off switches at 0.15 um leak at 125 C enough to
lift D. Fix: every leg switch at L = 0.5 um, after which ff_hot held with B at 38 mV and the
legs' gate load was the only cost left.

## A settled trip deadlocks the reset

In the whole circuit at tt the search never armed the cell: during every det_rst pulse A sat at
1.37 V, B at 0.49 V and D at 1.30 V, and the cell fell back tripped at each release. The
operating point at power-up was the tripped state with C near 0 V, which is also where a trip
settles within milliseconds at tt and at the hot corners: MP4 keeps discharging C below |Vtp|
in weak inversion. With C low, MP1 (then 12/0.22 um) is fully on and holds D above MN5's pull,
and with D high MP3 stays off, so nothing lifts C. A core-alone check started at C = 0.5 VDD had
armed, which hid it. Fix: MP1 at L = 2 um, five times weaker when fully on while its wide drain
still carries D with VDD, and the reset checked from C = 0 V at tt, sf_hot, ff_hot and fs_cold.
At ss_cold a trip held 10 ms keeps C near |Vtp|, and the reset is checked from that state, as the
rearm bench makes it. From C = 0 V at ss_cold the reset still fails, because MN5's diode leaves D
at Vtn (0.72 V) and MP3 (|Vtp| 1.08 V at L = 4 um) stays off; the power-up ramp of the benches
does not reach that state.

## Reset strength against the cold catch

Every reset that armed a cell tripped for 10 ms at ss_cold within the 40 us clearing reset cost
the 1.5 V catch at ss_cold and fs_cold on the study's cell: MP5's drain junction ties A to VDD
and MN5's ties D to VSS. Fix: wider p devices (12/6 um, twice the published widths) carry D and C
with VDD harder, which bought the catch back with MP5 at 5 um; with both n stacks at the
published widths MP5 went to 8 um. The cell arms a 10 ms trip at ss_cold in 28 us (core alone).

## Model bins of the drawn fingers

The layout draws each outer device as two halves around its inner device. The extracted core
then tripped by itself at ff_hot code 0 while the schematic held: 3 um fingers of the 12 um p
devices sit in a leakier model bin. Fingers of up to 6 um fixed it. After that, 0.5 um fingers
of MN1 (then 1 um in all) lost the 1.5 V catch at fs_cold in both polarities in the whole circuit
(`signoff sim signoff/tripwire.toml ring --corner fs_cold --at amp=1.5 --schematic`), because
their narrow-width bin has a higher threshold. Fix: the schematic splits its wide devices into
the fingers that the layout draws, and both n stacks went to the published widths (MN1 and MN4
as two 1 um fingers, MN2 and MN3 1/8 um, the inner length doubled to keep the hold side weak).

## The reset driver sagged at ss_cold

In the whole circuit at ss_cold the first clearing reset after power-up left A at 0.35 V and the
search stopped at code 0 with a cell that never armed. det_rst, from a kit buf_2, sat at 1.43 V:
MP5 (8 um) conducts from RST into A while MN4 still holds A down, and the buffer's pull-up could
not carry that current. With A at 0.35 V MN2 stays off and B cannot fall. Fix: det_rst is driven
by a kit buf_8; the search then arms the cell at ss_cold (done after 62.4 cycles, code 0). The
rearm of a burst's trip later needed RST higher still, and det_rst now comes from a buf_16
(below); the datasheet states the driver.

## Wiring capacitance of the drawn core

The first drawing put 42 to 46 fF of wiring on each cell node (B to VSS 18 fF, A to D 7 fF), and
the whole circuit with the extracted core missed 1.5 V at fs_cold, which the schematic caught in
16 and 8 ns. Shorter, minimum-width metal-2 tracks, the switch rows moved outside the core rows
and dummy gates tied locally brought the nodes to 29 to 36 fF (A 32.9, B 30.9, C 36.1, D 29.1 fF,
summed from `signoff extract`), and the fs_cold threshold moved to between 1.5 and 1.6 V on the
core-alone deck with the extracted core. Further changes tried on the extracted netlist (MP4 at
0.18 um, MP3 at 6 um, MP3 and MP4 a third wider) did not move it.

Scaling the extracted wiring capacitors showed that a better drawing alone could not close the
gap: with none at all the fs_cold threshold is still 1.442 / 1.466 V (doc/attempts/catch.md,
attempt 8). Fix: MP3's gate, whose area couples D to VDD, at 4.5/12 um per half, the other p
devices half as wide again (p stacks at three times the published widths) and MN4 at 0.6 um. On
the same wiring the core alone then catches from 1.464 V at fs_cold and 1.366 V at ss_cold, and
the whole circuit with the redrawn, extracted core meets catch_all and control_catch at every
corner (clean-clone CI run, README).

## The catch margin at fs_cold

With 1 % of margin at fs_cold one of ten fixed-seed samples missed the 1.5 V catch (design review,
X4). The budget is a threshold of at most 1.455 V there (code 0, 1 ms after a reset, extracted
core). Scaling the drawn core's extracted wiring showed that halving it would just meet the
budget and that A's and D's wiring count most; about 60 of its 152 fF sit in the devices' own
contacts, so a drawing alone could not halve it. The leg units are now drawn as one run per side
on a shared diffusion with one gate contact (128.6 fF on the four nodes), and MP3 is 16 um long:
the threshold is 1.472 / 1.468 V on the code map's core deck, from 1.487 / 1.482 V. The budget is
not met (the catch attempt record, attempts 9 to 11, with each lever's figure): MN4 at 0.4 um and
MN3 at 4 um reached 1.446 / 1.443 V, but the 1.5 V trip held at ss_cold was then no longer
rearmed (below). The own row catch_margin holds the ring bench at 1.455 V at fs_cold in CI and
stands in the pending list. The drawn core grew from 2,351 to 2,415 um2 and its n-well from 1,470
to 1,646 um2; the benches' well junction is scaled with that area.

## The 1.5 V catch at fs_cold in mismatch

`make mismatch-catch` (`signoff sim signoff/catch_mc.toml ring --corner fs_cold --at amp=1.5
--samples 10`, the ring bench with the extracted core, signoff's fixed seeds, run in the work tree
on 2026-12-24 on the kept cell: the compact drawing and MP3 at 16 um) caught 1.5 V in all ten
samples in both polarities; no sample missed. Delays in ns from the first peak (0 where the flag
was already low at it):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | nominal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| + | 15.45 | 15.58 | 15.38 | 15.56 | 15.53 | 0 | 15.39 | 15.48 | 15.38 | 0 | 15.46 |
| - | 7.42 | 24.27 | 7.46 | 7.47 | 7.49 | 7.36 | 7.39 | 7.41 | 7.40 | 7.37 | 7.43 |

Before this work sample 4 missed at positive polarity (the flag fell twice and came back high)
and the nominal run at negative polarity caught only on the third peak (24.0 ns); now the
nominal negative run and nine samples catch on the first peak, and sample 2 on the third
(24.27 ns). The margin budget itself stays unmet (above), so these samples are no proof of a
3 % margin.

## A shorter MN4 lost the rearm at ss_cold

With MN4 at 0.4 um (and MN3 at 4 um) the rearm bench's 1.5 V trip, held 10 ms at ss_cold, was
never cleared in the 5.12 ms reset: MN4, with B at its tripped level on its gate, holds A under
MN2's threshold against the diode-connected MP5, and before this change the flag read high only
2.04 ms into the reset. MP5 at 24 and 28 um did not help (A cannot rise above RST less MP5's
threshold); MN4 at 0.5 um did not either; MN4 at 0.6 um with MN3 at 4 um cleared B after 3.1 to
3.2 ms but left C unrecovered at release, and the cell tripped again. Fix: MN4 stays at 0.6 um and
MN3 at 8 um, and the fs_cold margin budget stays unmet. Proposed, not built: MP5 as the kit's
low-threshold pfet (20/0.35 um), which read the flag high 115 us into the same reset with MN4 at
0.4 um; C then still needs its own recovery before release (MN5 or the hold after the flag reads
high). It changes the reset unit's technique and wants the architecture's review first.

## A wider p side lost the kept code at ff_hot

All four p devices a third wider caught from 1.437 V at fs_cold, but at ff_hot the search's
first failing code moved from 2 to 3 and it kept code 1, at which D drifted up for 43 us after
the final clearing reset and the cell tripped before the logic's verdict; the quiet bench stopped
on its missing armed windows. Widening only MP3 and MP4 did the same. A wider MP3 holds C up
harder and slows D's drift, so a code whose drift trips the cell in tens of microseconds passes
the search's 15 us hold window, and two codes of back-off no longer reach a code that holds.
Fix: the p widths stay at three times the published ones.

## Schmitt trigger

The first trigger's rising threshold was 0.71 V at ss_cold and 0.77 V at fs_cold, and its
feedback device (nfet 0.42/20) sits in a model bin whose Pclm turns negative at ss, -40 C, so
ngspice stopped with a fatal error there. Any p device from VDD gated by IN put the threshold at
0.66 to 0.8 V at fs_cold. Fix: the input stage runs from a replica supply P1, one NMOS threshold
below VDD like B's tripped level, with its p devices in their own n-well tied to P1, and two
inverters restore full swing. `signoff sim signoff/tripwire.toml schmitt_dc` gives a rising
threshold of 0.39 to 0.57 V and a falling one of 0.25 to 0.46 V over the five corners, with the
flag falling in 0.7 to 1.5 ns. After IN returns to 0 V the output rises in 47 ns at ss_cold
(2 ns or less elsewhere); the rearm row is met there only because B has already fallen during
the reset pulse.

## A large burst at ss_cold leaves a cell that cannot be rearmed

With the rearm bench's trip burst at 2 V (negative polarity) the cell at ss_cold sat for the
whole 10 ms with B at 2.36 V, above the 1.62 V supply, and C at -0.35 V: the burst pumped
charge onto both nodes, and at -40 C no leakage takes it off again. During the rearm MN4, with
2.5 V on its gate, held A at 0.26 V against MP5, MN2 stayed off and B never fell, so the flag
stayed low after the release (`signoff sim signoff/tripwire.toml rearm --corner ss_cold`, extracted
core, node levels from the same deck with the cell nodes saved). The bench trips the cell at the
1.5 V of the architecture instead. A cell tripped by a larger burst at the cold corners still
needs a way to clear B; it stands in the pending list.

Since the p stacks were widened, the rearm bench's 1.5 V burst itself leaves this state at
ss_cold: the trip is now held, and after 10 ms B sits at 1.68 V against the 1.62 V supply, C at
0.22 V and D at VDD. During the rearm's clearing reset det_rst sags to 1.46 V, MP5 lifts A only
to 0.23 V against MN4, D falls to 0.87 V, and after the release the cell is back in the same
state; the flag stays low to the end of the run (high_ns 205,000, node levels from the signoff
rearm deck at ss_cold with the cell nodes saved, MP5 then 8 um). MP5 at 12 um, as committed,
leaves B at 1.63 V and lifts A to 0.27 V in the reset; 16 um and MN5 at 4.5 um gave the same
result: a diode-connected MP5 cannot lift A above RST less its own threshold, about 0.5 V
at ss_cold, where MN2 still does not conduct. The reset unit of the architecture acts on A and D
only, so nothing clears a B pumped above the supply at -40 C; rearm stays unmet at ss_cold and
the case stood in the pending list. The bench no longer prints drops when the
flag never rose after the release, since there is no hold to judge.

Fix, for the row's 1.5 V burst: MN2 does conduct, below its threshold, once A reaches about
0.45 V, so B can be taken off slowly, and the rearm's reset is not bound by the search's cycle
count. MP5 went to 20/0.16 um, det_rst to a buf_16, and a rearm's reset lasts until the flag
has read high at two clock edges, at most 512 cycles (5.12 ms), where the search's clearing
resets keep four. A scratch copy of the rearm schedule on the analog top alone (extracted core,
not committed) armed the cell 2.0 ms into the reset with MP5 at 20/0.16 um, and 0.54 ms with
32/0.16 um, with C at 1.51 V when B crossed half the supply and every node settled 2 us later,
so a release two synchronised flag samples after that is safe. The RST level decides as much as MP5's width: with a buf_8 (RST 1.43 V) a 24 um MP5
never armed the cell in 2 ms, with a buf_12 (1.50 V) it took 1.26 ms and with a buf_16 0.50 ms.
The scan and its costs are in doc/attempts/rearm.md. A larger burst pumps B further (1.80 V
after 1.6 V); the note on recovery after a burst beyond the catch rows takes it up.

## A fixed long rearm cost the catch at fs_cold

With every rearm held for 128 cycles, a clean-clone run of .ci/run missed control_catch at
fs_cold: the quiet bench's 1.5 V control burst, 1 ms after the third rearm, left the flag high
(A 1.81 V and D 0.37 V at the end of the standby window, against 1.74 V and 0.47 V in the ring
bench after the search's four-cycle reset). Through a long reset MN5 keeps pulling D down and MP5
keeps lifting A, both in weak inversion, and at -40 C the levels stay. On the code-map core deck
at fs_cold (extracted core, 1.28 ms clearing reset) the cell caught from 1.533 / 1.515 V against
1.495 / 1.490 V after 40 us; MN5 at 1 um gave 1.524 / 1.515 V and at 0.42 um 1.497 / 1.497 V.
Fix: the rearm's reset ends once the flag has read high at two clock edges, so a cell that
clears at once gets the four cycles of the search and only a slow clear at the cold corners
gets the long reset. In the benches the flag reaches the logic after done only while det_rst is
high, which keeps burst edges away from the co-simulator; a rearm still sees the flag there.

## Standby was MP5's leakage

MP5 at 0.15 um leaks from A into RST, which sits at 0 V between resets, and so discharges A in
the millisecond before the standby window; the lower A opens MP4, whose current is most of the
standby figure. Widening MP5 to 32 um at 0.15 um raised standby at tt from 67.6 to 105.2 nA
(`signoff sim signoff/tripwire.toml quiet --corner tt --samples 0`, extracted core). At 0.16 um
MP5 leaks about a tenth as much (2.8 pA against 19 pA for 12 um at A = 1.28 V, tt, from a
kit-model operating point) and keeps 70 % of its current at ss, -40 C; the same run then read
0.60 nA, with A at 1.50 V instead of 1.29 V at the end of the window.

## The widened cell at power-up at ss_cold

With the p stacks widened and MN4 at 0.6 um, the code map's quiet run at ss_cold (schematic)
never armed the cell: the first clearing reset after power-up left it tripped, the search saw
code 0 fail (settle_cycles 17.4), and the cell stayed tripped through the no-trip bursts, which
counted as trips. With the core extracted the final clearing reset armed it, late. Fix: MP5 at
12 um instead of 8. The schematic search still sees code 0 fail (settle_cycles 17.4), but the
final clearing reset arms the cell and quiet counts no trip; extracted, no code fails
(settle_cycles 62.4). It keeps the 1.5 V catch at both cold corners (doc/attempts/catch.md,
attempt 8). MP5 draws its current from RST, so the det_rst driver (a buf_8 in the benches then,
a buf_16 now) carries more while the cell arms.

## Coarse step between bursts

The armed cell (committed core with MP1 12/2 and single-finger devices, reset released at 10 us)
was held 2 ms at each corner with maximum steps of 2, 20, 100 and 500 ns. A and D at the end:

| corner | A (V) | D (V) | B (V) | 2 ns run | 500 ns run |
|---|---|---|---|---|---|
| tt | 1.3102 | 0.2598 | 0.0000 | 670 s | 3 s |
| ss_cold | 1.4354 | 0.2821 | 0.0000 | 664 s | 3 s |
| ff_hot | 1.1402 | 0.3985 | 0.0111 | 675 s | 3 s |
| sf_hot | 1.1051 | 0.4561 | 0.0276 | 676 s | 3 s |
| fs_cold | 1.7699 | 0.4343 | 0.0000 | 453 s | 3 s |

All four steps agreed to 0.1 mV at every corner, so the benches run a 500 ns maximum step with
0.25 ns breakpoints through each burst and the clock's own edges. The qualification has not been
rerun on the final sizes.

## Half steps

Each bench was run once at tt with every step halved (breakpoints every 0.125 ns through the
bursts and a 250 ns maximum step), by `signoff sim` with the extracted core and no mismatch
samples, against the same runs at the committed steps (breakpoints every 0.25 ns, 500 ns). Both
sets ran after the breakpoint repair below.

| bench | committed steps | half steps |
|---|---|---|
| ring, 1.5 V, + / - | delay_ns 15.314 / 7.124 | 15.315 / 7.124 |
| quiet | no trips, settle 62.4 cycles, idd_na 46.355, control caught | no trips, 62.4, 46.357, caught |
| rearm | high_ns 0, drops 0, powerup_frac 1 | high_ns 0, drops 0, powerup_frac 1 |

Wall times on a shared machine: ring 149 s and 190 to 197 s, quiet 242 s and 254 s, rearm 238 s
and 267 s.

On the widened cell (MP5 12 um) ring was rerun at half steps at the two cold corners, where the
margin is least (`signoff sim signoff/tripwire.toml ring --corner fs_cold,ss_cold --at amp=1.5
--at pol=1,-1` on a copy with the halved steps): 15.600 / 7.493 ns at fs_cold and 0 / 7.390 ns at
ss_cold, the same as the clean-clone CI run at the committed steps. quiet and rearm were not
rerun at half steps on this cell.

The overdrive bench was run at half steps at tt and fs_cold (breakpoints every 0.125 ns through
both bursts, a 250 ns maximum step, on a copy, `signoff sim signoff/tripwire.toml overdrive
--corner tt,fs_cold`) against `signoff sim` at the committed steps: the same verdicts (no re-trip,
armed 1, done held, both polarities) and reset lengths (1.36 / 1.37 ms at tt, 1.32 / 1.33 ms at
fs_cold), and the flag's first high reading in the reset within 0.4 us (tt 48.43 / 55.99 us
against 48.41 / 55.97 us, fs_cold 9.01 / 10.16 us against 8.97 / 10.14 us).
On the physical rails (the n-well junction and the pin-referenced bridges) ring at 1.5 V and
quiet were rerun at half steps at tt on a copy: ring 0 / 6.864 ns against 0 / 6.864 ns at the
committed steps (clean-clone CI run), and quiet with no trips, settle 62.4 cycles, idd_na 0.88117
against 0.88114, control burst caught and event_ok 1 in both. The rearm bench was not rerun at half
steps on the physical rails.

On the kept cell of the fs_cold margin work (the compact drawing and MP3 at 16 um, reltol 1e-3)
ring at 1.5 V was rerun at half steps at fs_cold and tt on a copy (`signoff sim
signoff/tripwire.toml ring --corner fs_cold,tt --at amp=1.5 --at pol=1,-1 --samples 0`, extracted
core): 15.463 / 7.427 ns at fs_cold and 0 / 6.822 ns at tt, against 15.464 / 7.427 and 0 / 6.822 ns
at the committed steps (clean-clone CI run of the README). quiet, rearm and overdrive were rerun
at half steps at tt and fs_cold on a copy (`signoff sim signoff/tripwire.toml quiet rearm
overdrive --corner tt,fs_cold --samples 0`, extracted core) against the clean-clone CI run of the
final commit at the committed steps: the same verdicts (no trips, settle 62.4 cycles, control
burst caught, event_ok 1; rearm 0 ns, no drop, armed, resets of 1.32 ms; overdrive no re-trip,
not stranded, armed, done held, resets of 1.37 ms at tt and 1.32 ms at fs_cold); standby 0.9429 /
0.3844 nA at half steps against 0.9421 / 0.3901 nA; the rearm's first high reading 0.591 / 0.406 us
against 0.590 / 0.406 us; overdrive's 53.2 / 59.7 us at tt and 8.52 / 9.74 us at fs_cold against
52.6 / 59.6 and 8.12 / 9.26 us.

## Breakpoints of a zero-width pulse

The fine steps through each burst come from a pulse source on a dummy node, whose corners are
breakpoints. The benches first used `pulse(0 1 TD 0.25n 0.25n 0 0.5n N)`, a pulse of zero width.
ngspice honours the breakpoints of its first period only: on an RC test deck the steps through a
60 MHz burst were 1.7 to 3.2 ns, set by the truncation-error control, and every run before this
note had no 0.25 ns steps through its bursts. The half-step runs made before the repair carried the
same fault, so they compared two runs of equal steps; the table above was made after it. The benches now use `pulse(0 1 TD 0.25n 0.25n 0.25n
1n N)`, whose corners fall every 0.25 ns; on the same test deck the largest step through the
burst is 0.13 ns. Each breakpoint restarts the step at a tenth of the interval, so a burst costs
about 18 points a nanosecond.

ring at tt, 1.5 V, extracted core (`signoff sim signoff/tripwire.toml ring --corner tt --at
amp=1.5`): delay_ns 15.314 (+) and 7.124 (-) with the working breakpoints, against 15.31 and 7.12
without them, and 15.315 and 7.124 with breakpoints every 0.125 ns and a 250 ns maximum step.
The whole sign-off run after the repair (`make test` in the work tree, extracted core) gave
the same delays at tt, ff_hot and sf_hot as before it, but at ss_cold the positive 1.5 V burst
now flips the cell and lets it fall back (trips 1, flag high at the end), where the run before
the repair had reported a catch at 0 ns. That catch was made by the coarse steps, and catch_all
is now missed at ss_cold in both polarities.
`make codemap` (schematic) was run again after the repair: every threshold at code 0 came out as
before, and of those at code 15 only ss_cold's negative one moved, from 1.252 to 1.277 V.

The model bench's core trials last 650 ns, so they use a 0.25 ns maximum step throughout instead.
One trial at 100 MHz, 1.35 V, took 2,762 points and 3.4 s of analysis that way, against 10,581
points and 13.1 s with breakpoints every 0.25 ns, and neither tripped (B's peak 0.7135 V against
0.7145 V).

## Aged start of the model bench

The model bench runs the search and a 1 ms age once (bench/model_age.sp, about 150 s of the
whole circuit), and starts each core trial (bench/model_core.sp, 650 ns) from the node levels of
the analog top at the end of that age, set by `.ic`. The aged start was checked once against the
straight run, the age deck itself with a 60 MHz burst at its end, at tt with the extracted core.
The aged start put the threshold between 1.3825 and 1.3965 V for both polarities; the straight
run at 1.3825 V did not trip, and at 1.3965 V it tripped with delays of 15.79 ns (+) and 7.59 ns
(-), against 15.78 and 7.59 ns from the aged start.

## The model bench's planted fault

The trials below ran on the cell before its p stacks were widened (attempt 8). With the
committed cell (MP5 12 um) the fault gives core_60mhz_v 1.541 V against 1.331 V clean, still
over the row's 1.5 V (clean-clone CI run, README).

The fault that must move a figure of the model bench changes the bare cell, since tt keeps code
0. Three slips of one length were tried on copies of the project, each through `signoff sim
signoff/tripwire.toml model --corner tt` with the core drawn and extracted from the patched
layout. Against the clean cell (core_60mhz_v 1.393 V, err_pct 6.1):

| slip | core_60mhz_v (V) | err_pct | vth_pos_v, vth_neg_v, tau_neg_ns, k_vss |
|---|---|---|---|
| none | 1.393 | 6.1 | 1.69, 1.66, 43.4, 0.92 |
| MN3 at 0.8 um, not 8 um | 1.411 | 5.6 | 1.73, 1.64, 41.9, 0.97 |
| MN2 at 0.8 um, not 8 um | 1.514 | 6.5 | 1.86, 1.76, 71.1, 1.17 |
| MN2 at 0.5 um, not 8 um | 1.667 | 10.1 | 1.83, 2.42, 101, 1.19 (tau_pos_ns 13.4) |

MN3 barely matters at tt. MN2 at 0.8 um crosses the row's 1.5 V by under 1 %, so the planted
fault is MN2 at 0.5 um, the length of the leg switches, which core_catch_60 misses by 11 %.

## Serial time of the model bench

The planted circuit fault (MN2 at 0.5 um) reruns the whole model bench, the longest serial step
of CI: 574 s in the clean-clone CI run before this change (aging 203 s, core bisections 142 s,
fit and SV-model bisections 229 s, as the design review's X7 gives them). Four changes, none of
which moves a figure:

- The SV model's bisections enter at the bracket the fit's equations put them in. At the fitted
  parameters, trimmed by the kept code as the SV model trims them, the equations give each
  threshold; the bench takes the bracket in which its log bisection of 0.03 to 40 V would end
  from there, and runs the SV model at both ends: the low end must not trip, the high end must.
  Every midpoint of the bisection's path lies outside that bracket, so a model that trips from
  some amplitude up (the assumption of every bisection here) gives the whole bisection's answer
  to the last digit. Where an end disagrees, the whole bisection runs and the bench's log names
  the point. 2 runs a threshold instead of about 15.
- Each polarity of the core bisections is a job of its own, highest frequencies first. A 300 MHz
  trial takes about twice the time points of a 10 to 100 MHz one (its step is set by the
  truncation error, about 0.1 ns through the burst, not by the 0.25 ns maximum), so a job holding
  both polarities of 300 MHz (24 trials) was the longest path of the core phase. The trials and
  their amplitudes are the ones the bench ran before.
- The age stops 10 ns after the burst time instead of 500 ns: with no burst (amp 0) those 500 ns
  of 0.25 ns breakpoints held 8,616 of the run's 56,435 time points (counted on a copy of the
  deck that keeps the whole run) and nothing the bench reads. The deck keeps 500 ns for the
  straight run with a burst (its span parameter).
- MODEL_BENCH_JOBS sets the jobs on a shared machine, and the bench's progress lines carry the
  seconds since it started.

Runs, each `signoff sim signoff/tripwire.toml model --corner tt` with MODEL_BENCH_JOBS=3 on a
machine shared with two other workers (load 4 to 9 on 8 cores), extracted core (tw_reset and
tw_schmitt schematic), code 0; the fault runs on a copy with the planted patch applied and the
layout rebuilt. Phase times from the bench's log (s):

| run | age | core bisections | fit | SV model | whole bench |
|---|---|---|---|---|---|
| clean, before | 132 | 425 | 4 | 7 | 568 |
| clean, after | 123 | 409 | 3 | 1 | 537 |
| fault, before | 178 | 455 | 3 | 4 | 640 |
| fault, after | 116 | 454 | 4 | 1 | 575 |

The fault's before-run aged alongside the two copies of the age deck named in this note, so its
age time is not a fair comparison; the clean pair is. Every printed figure of the after-runs equals the
before-run's to the last digit, and so do the core thresholds, the fit's parameters and the SV
model's thresholds in the bench's record at full precision. Clean: model_agree 8.31 %,
core_catch_60 1.358 V, vth_pos_v 1.59, vth_neg_v 1.7101, tau_pos_ns 32.077, tau_neg_ns 2000 (at
its bound), k_vss 0.93831. Fault: 5.15 % and 1.617 V (the row missed, as it must), vth_pos_v
1.9765, vth_neg_v 1.8702, tau_pos_ns 238.18, tau_neg_ns 61, k_vss 1.1224. In both after-runs the
SV model's bisections took 12 runs for 6 thresholds, and the fit's bracket held at every one.
The age's levels at the burst time were compared node by node between the clean before-run and
a copy of its age deck stopped 5 ns after tb: no difference. No run failed. The age sweep's mode
(MODEL_BENCH_AGES_US of 10 and 1000 us, same command) also ran after the change, as a check of
its path only: 1.372 / 1.348 V at 10 us and 1.362 / 1.345 V at 1 ms after done (+ / -).

At three jobs the core phase stays bound by its total of trials (1,058 to 1,286 s of ngspice
time). At CI's seven jobs the longest path is what shortens: laying the measured trial times of
each run on seven workers gives 305 to 342 s for one job a frequency and 165 to 205 s for one a
polarity (a schedule computed from these runs, not a run at seven jobs). The fit took 3 to 4 s
and the SV model's bisections 1 to 7 s in every run here; the 229 s of the CI record was not
repeated.

Weighed and left:
- The idle stretch of the age, at its 500 ns maximum step from the clock's stop at 810 us to
  the burst time, holds 1,796 of the 56,435 points; the search (21 to 645 us) holds 42,196, set
  by the harness's edges under the truncation error. A longer idle step would save little.
- A 0.5 ns maximum step in the core trials, on copies of the clean before-run's decks: 300 and
  200 MHz and 100 MHz negative gave the same thresholds, 100 MHz positive moved one bisection
  step (1.7714 to 1.7669 V), so the half-step standard does not clear it; the 300 MHz trials kept
  97 % of their points, so the core phase's longest path would not shorten. 60 to 10 MHz were
  not run.
- Starting the fit while the check frequencies still bisect: the fit and the SV model together
  now take about 5 s.

## A co-simulator that did not load

In the first fault trials the copy of the project had no build/logic/tw_search.vvp. ngspice
printed only a warning (mismatched XSPICE/co-simulator input counts: 4/0), ran the whole
circuit with the search logic dead, and the cell was never reset. The model bench now checks
that the logic is built and fails on that warning.

## Arming age at tt

Run on the cell before its p stacks were widened (attempt 8); not repeated since.

`make age-sweep` runs the model bench's search once with the whole run kept, takes the node levels
of the analog top at 100 ns, 10 us and 1 ms after done rises, and bisects the core at 60 MHz from
each (tt, extracted core, code 0, resolution 0.5 %; `signoff sim signoff/tripwire.toml model
--corner tt` with MODEL_BENCH_AGES_US set):

| age after done | A (V) | D (V) | threshold + / - (V) |
|---|---|---|---|
| 0.14 us | 1.655 | 0.273 | 1.414 / 1.411 |
| 10 us | 1.636 | 0.275 | 1.414 / 1.411 |
| 1 ms | 1.312 | 0.318 | 1.393 / 1.393 |

A falls by 0.34 V over the first millisecond and D rises by 45 mV, and the threshold falls by
1.5 %. On this cell the aged state is the slightly more sensitive one, unlike the study's cell,
so the catch rows judged 1 ms after the search sit 1.5 % below the threshold right after it.
The first sample is the first time point 100 ns or more after done, 138 ns.

## Logic bench and flow

In Icarus 13, `$deposit` writes 0 where it is given x, so the logic bench corrupts registers by
plain hierarchical assignment; the enum `state` takes no whole-vector assignment without a cast
and is written bit by bit. Writing 10 into the reset synchroniser made the search reset itself a
cycle later and wiped the corruption before rst_n, so the arbitrary-value case keeps it at 11.
Writing x into it is a falling edge of ready, so the bench writes it first, waits 1 ps, and then
writes the other registers.

The flow script first checked for $FLOW_HOME/Makefile; with FLOW_HOME unset that is the project's
own Makefile, and make printed its help. The script now needs a FLOW_HOME that holds
scripts/flow.sh. Before clock tree synthesis, with ideal clocks and a 0 ns minimum input delay,
rst_n into the reset synchroniser showed -0.72 ns removal slack at the slow corner; the flow's
hold repair mends it (0.20 ns slow, 0.11 ns fast after the route), and the constraint stands. Both
notes describe the asynchronous reset that rst_n drove until it became a reset qualified at two
clock edges; every register now clears synchronously and no removal path is left.

A `.if (amp > 0)` around the fine-step source of the model bench's age deck stopped ngspice with
"Undefined parameter rrdl" in the kit's resistor models, which the command bench's header
includes. The age deck keeps its fine steps unconditionally, about 10 s of a run.

## Settled armed state against the 1 ms age

Run on the cell before its p stacks were widened (attempt 8).

`make settled-catch` runs the model bench's search and 1 ms age at a corner and bisects the core
at 60 MHz twice: from the aged node levels, and from the settled armed state, an operating point
found from the armed guess (A and C high, B and D low) at gmin 1e-15, as the code map's settled
hold does (extracted core, code 0, resolution 0.5 %; `signoff sim signoff/tripwire.toml model
--corner C` with MODEL_BENCH_SETTLED set):

| corner | aged A, D (V) | aged + / - (V) | settled A, D (V) | settled + / - (V) |
|---|---|---|---|---|
| tt | 1.310, 0.319 | 1.393 / 1.389 | 1.298, 0.395 | 1.383 / 1.389 |
| ss_cold | 1.264, 0.442 | 1.503 / 1.507 | 1.187, 0.512 | 1.469 / 1.450 |
| fs_cold | 1.740, 0.485 | 1.557 / 1.569 | 1.438, 0.518 | 1.526 / 1.545 |

At the cold corners A is still 0.08 to 0.3 V above its settled level 1 ms after the search, and
the settled cell is 1 to 4 % more sensitive. The catch rows, judged 1 ms after the search, are
therefore judged at the less sensitive state. At ss_cold and fs_cold the core alone needs just
over 1.5 V when aged, which is where catch_all is missed. At ss_cold the age deck's first
operating point, at the 50 mV start of the power-up ramp, comes only from ngspice's transient
fallback; the model bench accepts that for the age deck alone, because the search's clearing
reset sets the cell before any level is read.

## Bench schedule

The bursts of the quiet bench come 100 ns after a rearm applies the kept code, not 100 ns after
the search: the search ends at a time that depends on the first failing code, and a burst
scheduled before the run cannot follow it with fine steps. A rearm ends with the same four-cycle
clearing reset and the same falling-edge code as the search's final step, so the cell meets the
burst in the state the search leaves. Every bench starts with a 10 us power-up ramp from 50 mV
and runs the search from there, so the cell starts from the state that power-up gives it.

Since the logic reads the flag only while armed_valid is low, which takes in each clearing reset
and the two armed samples after it, no burst may fall in that window: a receiver that toggles
during a burst voids the co-simulation. The quiet bench's two 250 mV bursts therefore come 100 ns
after the rearm's verdict, 55.1 us after the kept code was applied, the earliest that the
processor sees the cell armed; the bench stops with an error if the verdict comes later than
50 ns before a burst. The earlier schedule met the cell 100 ns after the kept code.

At ff_hot and sf_hot a positive 1.5 V burst trips the cell on its first rising edge, and the
flag falls up to 1.4 ns before the first peak. ring reports such a catch as 0 ns after the
first peak, since the flag is low at the peak; a negative delay read like a sign error.

In an ngspice `let`, a bare `>` is a redirection: `let caught = x > 0` wrote a file named 0 and
set caught to x. The benches use `gt`.

## Crossings

The core bench (extracted core, reset unit, code 0) at the crossings that the ranges allow beyond
the five corners, `signoff sim signoff/tw_core.toml core --corner C --at vdd=V --at temp=T`
(B's highest level 1.5 to 10 us after release, A and D at the end):

| process, supply, temperature | B (V) | A (V) | D (V) |
|---|---|---|---|
| ff, 1.62 V, 125 C | 1.3e-4 | 0.875 | 0.066 |
| ss, 1.98 V, -40 C | 1.3e-6 | 1.795 | 0.356 |
| fs, 1.62 V, 125 C | 3.4e-5 | 0.847 | 0.111 |
| sf, 1.98 V, -40 C | 3.3e-6 | 1.785 | 0.283 |

The core holds its armed state at every crossing. The IP
has no resistor or capacitor, so there is no passive crossing.

Every corner keeps code 0, so each corner's code was replayed at the opposite temperature and
supply extreme by running ring (1.5 V, both polarities) and quiet there, `signoff sim
signoff/tripwire.toml BENCH --corner C --at vdd=V --at temp=T` (quiet with `--samples 0`),
extracted core. Each search there kept code 0 as well, so the benches met the replayed code:

| process, supply, temperature | kept code | 1.5 V delay + / - (ns) | 250 mV, ramp, idle trips | control caught | idd_na |
|---|---|---|---|---|---|
| ss, 1.98 V, 125 C | 0 | 14.8 / 6.9 | 0, 0, 0 | yes | 2575 |
| ff, 1.62 V, -40 C | 0 | 0 / 7.2 | 0, 0, 0 | yes | 0.31 |
| sf, 1.98 V, -40 C | 0 | 0 / 7.1 | 0, 0, 0 | yes | 2.9 |
| fs, 1.62 V, 125 C | 0 (first failing code 1) | 15.3 / 7.2 | 0, 0, 0 | yes | 6999 |

The Schmitt trigger's DC bench at the same four crossings (`signoff sim signoff/tripwire.toml
schmitt_dc --corner C --at vdd=V --at temp=T`):

| process, supply, temperature | rising threshold (V) | falling threshold (V) | fall (ns) |
|---|---|---|---|
| ff, 1.62 V, 125 C | 0.445 | 0.400 | 0.79 |
| ss, 1.98 V, -40 C | 0.523 | 0.385 | 1.31 |
| fs, 1.62 V, 125 C | 0.492 | 0.441 | 0.98 |
| sf, 1.98 V, -40 C | 0.467 | 0.362 | 0.87 |

Both thresholds stay inside their rows at every crossing. Not run at the crossings: the rearm
bench.

## A tool named like a standard module

Python puts a script's own folder first on its module path, so tools/bisect.py stood in for the
standard library's bisect in every script run from tools/. The scripts ran under the Python 3.11
that earlier runs used. In a clean clone whose python3 refused pip (an externally managed system
Python, 3.13), the packages went into a venv, and there SciPy's import of random stopped
tools/model_fit.py; why 3.11 never reached the module was not looked into. Every script in tools/ then
dropped its own folder from the front of the path before its imports, and .ci/run makes a venv
where pip is refused. Fix, since: the tool is tools/amp_search.py, a name no standard module has,
and the path guards are gone; the scripts import each other by name from their own folder.

## Recovery after a burst beyond the catch rows

A burst of 2 V or more strands the cell beyond the rails (B 3.1 to 3.7 V, C 1.0 to 1.2 V below
VSS after 3 V). The rearm's reset restores A and B within 5 to 50 us, but at tt and fs_cold the
cell tripped again at release, because C recovers only through MP3 under a D that MN5's diode
holds at 1.2 to 1.3 V, which takes 0.5 to 0.6 ms; at ss_cold MN4, with B above 3 V on its gate,
holds A at 0.28 V and the flag never rises. The recovery attempts of the rearm record give the
runs. Fix: a rearm of a cell that was tripped when the rearm came holds its reset 128 cycles after
the flag first reads high, twice the least hold that recovered fs_cold; an armed cell keeps the
four-cycle rearm, since a 650 us reset moved the fs_cold catch 1 ms later to 1.514 / 1.499 V on the
code-map core deck. The hold follows every trip, a 1.5 V one too, and its cost at fs_cold is the
next note. The logic takes the trip from
the flag read with its window open one cycle before det_rst rises. ss_cold stays unmended.

## A long rearm leaves D low at fs_cold

The recatch bench (a 1.5 V trip, then four bursts, each after the processor's rearm of the trip
before it) misses the positive 1.5 V burst at the verdict of a rearm at fs_cold: a 390.9 ns lower
bound, 66 us after a 1.32 ms reset, with D at 0.373 V against 0.47 V after the search's
four-cycle resets (`signoff sim signoff/tripwire.toml recatch --at amp=1.5`, extracted core).
Through the 128-cycle hold MN5 keeps pulling D down in weak inversion, about 60 mV a decade of
time at -40 C, and after the release only leakage lifts D again, over tens of milliseconds. The
hold cannot simply go: after the trip C is still low when a four-cycle reset ends, and the cell
trips again at release. Three attempts on MN5 (the recatch attempt record) found no size that
meets the row and keeps the rest. Minimum-width fingers of MN5 pull a tripped D hard while their
narrow-width threshold cuts the subthreshold tail, which let C recover within 0.2 ms and the hold
shrink to 32 cycles, and 48 of them met the row in every nominal run; but in mismatch their
lowest-threshold fingers lead, D sat 30 to 70 mV under the nominal run's in every sample, and
the 1.5 V catch after the search at fs_cold failed in three of ten samples that the 3 um device
catches. Fix: none kept; the row stands in the pending list.

Proposed for review, not built: a reset device on B, an NMOS from B to VSS with RST on its gate,
sized like MN5 (3/0.15 um). At ss_cold after 3 V it would discharge B whatever A is, so MN4
releases A and MP5 can lift it; with the cell's other levers it still needs the p side to recover,
which at ss_cold took longer than the 5.12 ms cap even once B was cleared (MN4 at L = 2 um: C at
-0.19 V at the cap), so a second device from VDD to C, a PMOS with RSTB on its gate, belongs to the
same proposal. Both load cell nodes that set the fs_cold catch (B and C carry 29 to 36 fF of
wiring today) and add leakage paths to standby; the measured case they must meet is the overdrive
bench at ss_cold, both polarities, with the 1.5 V catch at fs_cold and standby kept. The
PMOS on C would also let a rearm after a trip end once B has cleared, a few cycles at fs_cold,
instead of holding 128 cycles for MP3, and so could remove the cost of the hold to the catch after a
rearm (recatch).

## Events placed during the run

A rearm of a tripped cell lasts from 1.3 ms to over 3 ms by corner, so the recatch bench cannot
place its bursts before the run: it pauses with `stop when` at each rearm's release and verdict,
writes the next burst, its fine steps and the next rearm into sources with `alter`, and resumes.
Four traps were met, the first two on a small test deck. A pulse source altered in a pause kept
only part of its 0.25 ns breakpoints (steps of up to 0.51 ns through a burst, against 0.13 ns
with the same pulse written before the run), so the fine steps are piecewise-linear sources with
a point every 0.25 ns (steps of at most 0.26 ns on the same deck). An altered source sets its next breakpoint only once the run
passes the one it set before, so each written source first carries a point at every clock edge.
`stop when` reads only saved vectors, so the two levels it watches are saved. And a vector made
with `let` under the name of a node hides that node from later lines: a vector named armed made
the recovery include read armed 0 at every rearm, so the bench's vectors carry other names.
The bench was run once at half its steps (breakpoints every 0.125 ns through every burst, a
250 ns maximum step, on a copy, `signoff sim signoff/tripwire.toml recatch --corner tt,fs_cold
--at amp=1.5`, extracted core): the four delays read 6.833, 14.996, 15.108 and 6.876 ns at tt
against 6.835, 14.995, 15.106 and 6.876 ns at the committed steps, and at fs_cold 24.452 ns,
the same miss, 15.470 and 24.421 ns against 24.447 ns, the miss, 15.470 and 24.418 ns. The
bench's third burst at fs_cold follows the missed second one and a four-cycle rearm of an armed
cell, so it is no catch after a trip's rearm.

## Overdrive at 2 V and 2.5 V

`make overdrive` runs the overdrive bench at 2 V and 2.5 V, each run a burst upwards and then one
downwards, each held tripped 1 ms, rearmed and held (whole circuit, extracted core, code 0 kept
at every corner). The time is from det_rst's rise to the flag's first high reading in the reset.

| corner | 2 V + / - | 2.5 V + / - |
|---|---|---|
| tt | re-armed, flag high after 2.2 / 2.3 us | re-armed, 13.7 / 29.3 us |
| fs_cold | re-armed, 3.3 / 3.3 us | re-armed, 6.1 / 7.1 us |
| ff_hot | re-armed, 0.04 / 0.04 us | re-armed, 0.06 / 0.06 us |
| sf_hot | re-armed, 0.14 / 0.14 us | re-armed, 0.23 / 0.29 us |
| ss_cold | never cleared (5.12 ms reset each), armed 0 | never cleared, armed 0 |

Every re-armed case held the 1.28 ms hold to its end (resets of 1.32 to 1.34 ms), with no re-trip
within 1 us of release and no drop in the hold, and done stayed high through every burst. At
ss_cold the second burst met a cell still tripped from the first, so event_n was already low
before it.

## The n-well junction in the benches

The MOSFET models carry source and drain junctions but no n-well to substrate diode, so the
troughs after a burst above the supply reversed the rails without limit (VDD - VSS down to -1.3 V
at fs_cold and -1.6 V at ss_cold after 3 V). Every bench that holds the analog top with its
supplies now carries the junction of the drawn core's n-well (1,470 um2, 153 um of edge) from VSS
to VDD. The kit's own model of it did not run: in the combined library that signoff loads, its
current at this area comes out in coarse steps at an operating point (0 A at 0.7 V, 0.12 mA at
0.6 V), and its depletion capacitance has no forward-bias limit, so the overdrive bench stopped
10 ns into the 3 V burst with "timestep too small" at the junction's node, with gear and
trapezoidal integration alike and with 100 ohm or 1 kohm in series (overdrive deck at tt, run in
ngspice from the signoff run folder). The junction is written as a diode from the kit model's
current at 0.8 V (13 to 15 mA at 30 C for this area) with its emission coefficient, energy gap and
temperature exponent, 100 ohm of estimated spreading resistance, and no capacitance (about
0.13 pF at -1.8 V, measured on the kit model). With it the lowest VDD - VSS after 3 V is -0.9 to
-1.0 V (scratch deck of the recovery attempts). It does not limit B above VDD or C below VSS. The
compact drawing of the fs_cold margin has 1,646 um2 of well (165 um of edge); its saturation
current is the first one scaled with the area, the edge's share not taken apart.

## Logic bridges on the pin rails

The search logic stands for flip-flops on the watched rails, so its XSPICE bridges now read each
input against the middle of the pin rails and drive each output as VSS plus a share of VDD - VSS,
before the kit buffers as before. Read directly from the pins, the output reference closed a loop
through det_rst's buf_16 and the bond wire on VSS, and the time step collapsed at the first output
edge, 1.8 ns after the clock edge at 20 us (VSS at -100 V in the failing step); a 1 ns filter on
the reference, standing for the flip-flops' decoupling, removed it. The input threshold stays at
least 0.4 V over VSS: on the power-up ramp a gate output at half a 0.2 V supply made a bridge
chatter until the step collapsed at 0.94 us. The registers are unknown until rst_n has read low at
two edges; the output bridges take unknown as low, since an unknown at half the rail put the
and2b mask and the or2b event gate at their threshold (ring bench at tt, `signoff sim`).

## What moved with the physical rails

The whole CI was rerun on a clean clone after the benches took the n-well junction and the
pin-referenced bridges (with the new logic and the overdrive rows in the same commit), against
the clean-clone run of the commit before (both `make test` through .ci/run, extracted core).
The 1.5 V catch delays did not move beyond 0.1 ns (fs_cold 15.6 / 24.0 ns, tt 0 / 6.9 ns, ss_cold
0 / 7.4 ns, ff_hot 0 / 6.4 ns, sf_hot 0 / 6.1 ns), nor did settle (62.4 cycles, 23.4 at ff_hot),
the Schmitt thresholds, model_agree (8.31 %) or core_catch_60 (1.358 V). Standby at tt went from
0.859 to 0.881 nA, with the junction's leakage now in the IP's current, and at ff_hot from 7,008.8
to 7,009.2 nA. The flow's slack moved with the logic (setup 2.452 to 2.397 ns, hold 0.122 to
0.147 ns). The rearm after the 1.5 V trip now lasts 1.32 ms at tt, ff_hot, sf_hot and fs_cold
(the 128-cycle hold for a tripped cell) instead of four cycles, and 3.35 ms at ss_cold instead of
2.13 ms; every row it feeds stayed met. catch_typ now reads missed at 395.9 ns, the lower bound
that the ring bench prints for a miss, instead of not measured.

## Ground bounce: VSS alone at 1.5 V

With the bridges on the pin rails, VSS alone rang at 1.5 V of either polarity at tt (ring bench,
`signoff sim signoff/tripwire.toml ring --corner tt --at amp=1.5 --at pol=1,-1 --at vdd_share=0
--at vss_share=1`, extracted core, code 0, 1 ms after the search). The cell did not trip in
either polarity (the flag high at the end of the run), the last release of det_rst read against
vss_pin was the search's own at 0.64 ms, so the bounce made no reset pulse, and done, armed and
event_n were high before the bounce and at the end. The flag read low twice within the bounce,
while the rails were reversed and no level reads against them, and came back high. Before the
bridges moved, a 1.5 V bounce on VSS alone had made det_rst, read against the pins, cross half
the supply (design review X5). The ring bench's release time is now measured against vss_pin as
well, since a bounce on VSS alone lifted the ground-referenced reading of a low det_rst through
half the supply and the bench took it for a release during the burst.

## Where the whole-circuit benches spend their time points

One run of each whole-circuit bench at tt was counted from its raw file: the deck that `signoff
sim` wrote into its run folder, rerun in ngspice with the clock saved and the vectors written after
the transient (extracted core, code 0). A clock edge's points are those within 200 ns after it,
and an edge switches when det_rst, a code line, done, armed or armed_valid changes level there.
Bursts are the windows of fine steps. Before, at reltol 1e-4 (runs `signoff sim
signoff/tripwire.toml BENCH --corner tt --samples 0`, ring with `--at amp=1.5 --at pol=1`):

| bench | accepted points (rejected) | switching edges | other clock edges | bursts | idle |
|---|---|---|---|---|---|
| ring, 1.5 V, + | 58,205 (20,687) | 42,207 in 55 edges | 1,644 in 105 edges | 10,550 in 400 ns | 3,804 |
| quiet | 94,044 (27,234) | 53,193 in 67 edges | 2,926 in 183 edges | 32,271 in 1.4 us | 5,654 |
| rearm | 106,995 (22,554) | 45,042 in 59 edges | 15,357 in 1,149 edges | 12,607 in 500 ns | 33,989 |
| overdrive | 135,681 (27,101) | 47,868 in 65 edges | 28,869 in 2,193 edges | 28,172 in 1 us | 30,772 |

A clock edge that switches no output costs 13 to 16 points: the corners of the 1 ns edge are
breakpoints, and the step climbs back from a tenth of the edge to the 500 ns cap. An edge at which
the logic switches an output costs 760 to 790 points at a median step of 3.6 ps. The kit buffer's
supply current (det_rst's buf_16, the code lines' and flags' buf_2) rings the pin rails through
the bond wires (1 nH and 1 ohm on each rail) against the circuit's own capacitance between the
pins, at about 5.2 GHz with 0.1 to 0.2 V on VDD - VSS, down by a factor of about 25 each
nanosecond, and gear at reltol 1e-4 follows it for 2 to 4 ns (ring at tt, edges at 20, 40 and
50 us). In the search about a third of the edges switch an output, so the search holds 42,868 of
ring's points. Neither the clock's edge rate nor its bridge sets this cost, and the ringing is
that of the physical rails, so it stays.

The other large shares are fixed by what the benches judge: the 0.25 ns breakpoints through
every burst, and in rearm the 10 ms that the cell is held tripped (20,622 points at the 500 ns
maximum step). After rearm's release at 12.21 ms the clock runs on to its 524-cycle cap, since
the reset's length is not known when the run starts: 9,745 points in clock edges after the
logic's verdict and 7,674 idle, 16 % of the run. overdrive has two such rearms, with 13,454 and
13,771 points in clock edges that switch nothing, most of them after the verdict. A clock stopped
at the verdict would leave the logic as it is (after the verdict it waits for a rearm, and its
synchronisers refill before the next one), but it was not built.

## Tolerance of the whole-circuit benches

ring, quiet, rearm and overdrive set reltol 1e-3 in their own decks, in place of the 1e-4 of the
[spice] options, which the other benches keep. It halves the points at every switching edge.
Counted as above at tt after the change:

| bench | accepted points (rejected) | switching edges | other clock edges | bursts | idle |
|---|---|---|---|---|---|
| ring, 1.5 V, + | 31,943 (9,462) | 19,008 | 1,634 | 7,713 | 3,588 |
| quiet | 57,727 (12,137) | 24,011 | 2,881 | 25,805 | 5,030 |
| rearm | 78,235 (10,329) | 20,271 | 15,348 | 9,482 | 33,134 |
| overdrive | 99,390 (11,799) | 21,538 | 28,857 | 19,970 | 29,025 |

A switching edge now costs 330 to 360 points at a median step of 7.5 ps, and the bursts keep
their breakpoints every 0.25 ns with fewer steps between them.

CPU seconds of one `signoff sim` call (`--samples 0 -j 1`, ring with `--at amp=1.5 --at
pol=1,-1`, two runs a call; three runs at a time on a shared machine):

| bench | tt before | tt after | fs_cold before | fs_cold after |
|---|---|---|---|---|
| ring, both polarities | 304 | 140 | 318 | 160 |
| quiet | 233 | 109 | 227 | 129 |
| rearm | 240 | 139 | 246 | 165 |
| overdrive | 303 | 185 | 318 | 196 |

At tt ring's positive run took 166 s before (the tt before figure adds the negative run, made
separately), and quiet's largest share is now the three bursts. overdrive gains least: after the
change 29 % of its points are idle steps at the 500 ns cap and 29 % are clock edges that switch
nothing, most of them in the rearms after the verdict.

Each row's figure before and after, and after at half steps (breakpoints every 0.125 ns through
the bursts and a 250 ns maximum step, on copies of the decks), from `signoff sim
signoff/tripwire.toml BENCH --corner C --samples 0` on the committed decks and on the copies
(extracted core; the runs after the change carry the window edges of the next section too):

| figure | tt before | tt after | tt half | fs_cold before | fs_cold after | fs_cold half |
|---|---|---|---|---|---|---|
| ring delay_ns, 1.5 V, + / - | 0 / 6.864 | 0 / 6.864 | 0 / 6.864 | 15.579 / 24.051 | 15.578 / 24.104 | 15.578 / 24.110 |
| ring event_ok + / -, trips + / - | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 | 1 / 1, 1 / 1 | 1 / 1, 2 / 2 | 1 / 1, 2 / 2 | 1 / 1, 2 / 2 |
| quiet ring, ramp, idle trips | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| quiet settle_cycles | 62.4 | 62.4 | 62.4 | 62.4 | 62.4 | 62.4 |
| quiet idd_na | 0.8811 | 0.8791 | 0.8797 | 0.3765 | 0.3810 | 0.3753 |
| quiet control_caught, event_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| rearm high_ns, drops, powerup_frac | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |
| overdrive retrips, stranded, armed, done_held | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 |

Of the figures that no row judges, the reset lengths did not move (rearm 1.32 ms, overdrive 1.36 /
1.37 ms at tt and 1.32 / 1.33 ms at fs_cold), nor A and D before ring's burst beyond 0.8 mV.
The flag's first high reading in a rearm's reset moved most: overdrive 48.4 / 56.0 us at tt
before, 48.7 / 56.2 us after and 49.4 / 56.6 us at half steps; at fs_cold 8.97 / 10.14 us before,
8.58 / 10.11 us after and 8.97 / 10.13 us at half steps. rearm's moved from 0.632 to 0.626 us at
tt and from 0.411 to 0.406 us at fs_cold. The largest change in a row's figure is fs_cold's
negative delay, 53 ps later, against 5.9 ns of margin, and standby at fs_cold moves by 1.2 %
(no standby row is at that corner). The other corners:

| figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after | sf_hot before | sf_hot after |
|---|---|---|---|---|---|---|
| ring delay_ns, 1.5 V, + / - | 0 / 7.385 | 0 / 7.384 | 0 / 6.394 | 0 / 6.393 | 0 / 6.118 | 0 / 6.113 |
| ring event_ok + / - | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| quiet ring, ramp, idle trips | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| quiet settle_cycles | 62.4 | 62.4 | 23.4 | 23.4 | 62.4 | 62.4 |
| quiet idd_na | 0.1021 | 0.1039 | 7009 | 7009 | 891.3 | 891.3 |
| quiet control_caught, event_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| rearm high_ns, drops, powerup_frac | 0, 0, 1 | 0, 0, 1 | 0, 0, 0.999999 | 0, 0, 0.999999 | 0, 0, 0.999999 | 0, 0, 0.999999 |
| overdrive retrips, stranded, armed, done_held | 0, 2, 0, 1 | 0, 2, 0, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 | 0, 0, 1, 1 |

The misses at these corners are the ones on record before the change (overdrive at ss_cold, and
standby at ff_hot and sf_hot, whose row is set at tt) and read the same figures. CPU seconds of
the four benches' calls together, before and after: ss_cold 1,127 and 676, ff_hot 698 and 491,
sf_hot 1,069 and 656, tt 1,080 and 573, fs_cold 1,109 and 650, 5,083 against 3,046 over the five
corners (40 % less). ring's 1.0 V points at tt (catch_typ) read the same miss before and after,
the flag high at the end and the lower bound 395.9 ns in both polarities (330 and 159 s for the
two runs). The mismatch samples of quiet were not rerun at either setting.

## Window edges handed to meas

ring measured peak_v up to `tb + 1 / (2 * 60e6)` through `$&`, which prints six significant
digits, so the window ended at 0.00170001 s, tb + 10 ns, instead of tb + 8.33 ns (design review,
X6). The flag windows of ring, quiet and rearm started at measured releases handed over the same
way, to 1 ns before 1 ms and 10 ns after it. bench/peak.inc now takes the largest value between
two times kept in vectors, as meas max does at the time points, and the windows are set from
the vectors themselves. A known-answer case places 0.5 V inside ring's window and 1 V 1.2 ns past
its end: the include reads 0.5 V and the old measure 1 V. At tt the positive burst's peak falls
4.1 ns after tb, so peak_v read the same (1.5023 V, recounted from the raw file of the run above).

## First cut (superseded)

The notes below belong to the first cut, whose cell left the published widths and caught
nothing. They are kept for the failures they record.

### Headroom probe (core with legs and reset unit, 10 us)

Core-alone deck, the cell forced into the detected state with B and C started mid-way (a latch
that has just flipped), codes 0 and 15, printing A, B, C, D after 10 us. With both n stacks at
L = 1 um, the MP3/MP4 stack at 0.35 um and the MP1/MP2 stack at 0.15 um:

| corner | code | A (V) | B (V) | C (V) | D (V) | held |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0 | 0.021 | 1.00 | 0.86 | 1.61 | yes |
| ss, 1.62 V, -40 C | 15 | 0.00004 | 1.04 | 0.59 | 1.62 | yes |
| sf, 1.62 V, 125 C | 0 | 0.004 | 1.25 | 0.56 | 1.62 | yes |
| sf, 1.62 V, 125 C | 15 | 0.0000007 | 1.31 | 0.19 | 1.62 | yes |
| fs, 1.98 V, -40 C | 0 | 0.008 | 1.33 | 0.83 | 1.97 | yes |
| fs, 1.98 V, -40 C | 15 | 0.0000003 | 1.35 | 0.47 | 1.98 | yes |

The kit's thresholds at 100 nA per square (constant-current, tt, 27 C) set the choice: nfet_01v8
falls from 0.69 V at L = 0.15 um to 0.56 V at 1 um and 0.54 V at 2 um, while pfet_01v8 rises
from 0.76 V to 0.95 V and 0.97 V. Long n stacks therefore give headroom, and the p stacks stay
short. The detected state held in every case above, so headroom did not bind the lengths; the
lengths of the first cut (n stacks 4 um and 2 um, p stacks 0.15 um) were then set by sensitivity
and reset, below. The probe has not been rerun on the first cut.

After a reset release at tt (1.8 V, 27 C, code 0) D sat at 0.37 V and A at 1.29 V; MN1 drew
under 1 nA, while MP4, with A only 0.51 V below its source, drew 1.7 uA. A release level of A
near VDD - |Vtp| is the standby problem of the design review's R4, on the p side.

### First cut: no ringing tripped the cell

With the first sizes (n stacks 1 um, MP3/MP4 0.35 um, legs of 0.42 um units) no ring up to
1.5 V tripped the cell at any code, even one unit short of the code at which it tripped by itself.
Waveforms showed A following VDD: MN3, a source follower from C, lifts A on every rising half
cycle, and the gates of MP4 and its legs couple A to the n-well. MN2 then grows stronger exactly
when D is lifted, and the latch is pushed away from the trip. Fix: a weak MN3 (L = 2 um), a long
MN2 (L = 4 um) whose gate holds A to VSS, and small p devices on A (MP3/MP4 0.42/0.84 um at
0.15 um, minimum p units). A sweep of the unit width at code 15 on the core-alone deck then showed 1.5 V
caught and 0.25 V ignored at about 0.8 of the self-trip edge (fresh); the next sections show
why the whole circuit does not repeat it.

### One reset cycle did not clear a tripped cell

In the whole circuit at tt the first two reset pulses of the search left B above 1 V, the search
read a trip at code 0 and kept code 0. The n units were 1.7/4 um (MN1 legs) and 1.7/2 um (MN4
legs): their gates, always on D and B whatever the switch, added about 0.9 pF to D and 0.5 pF to
B, and MN2 could not discharge B within 50 ns. Fix: n units of 0.42/1 um and 0.42/0.5 um, equal
in strength and 16 times smaller in gate area. Every later run of the whole circuit clears
the cell with the first reset pulse.

### Icarus shim and supply ringing

A receiver on the watched rail toggles whenever VDD dips through half the supply, and each such
input reaches Icarus at an analog time point that ngspice may later reject. The shim then prints
"time reversal" as an error, which voids the run. The flag reaches the search through a kit and2b
gate masked by done, so the search's input stays low and still once the search has ended. The
processor's flag event_n is checked in the search smoke test instead.

### Core-alone trips that the whole circuit does not repeat

The core-alone deck started every run from the detected state, so A rose from 0 V during the
reset pulse and was released well below its follower level. Its "self-trip codes" were resets
that had not finished, and its catches at 1.5 V came from that low A. In the whole circuit A
stays near 1.42 V from one search step to the next (each reset only lifts A, and MN3 holds it
near C less its threshold), and the search kept code 0 at tt: no step tripped within its hold
window. Fix: none yet. Sizing is now judged only in the whole circuit with the search in the
loop; doc/attempts records the attempts on the catch rows.

### Release kick as the reference disturbance

With a short n stack on D and MN5 widened to 11 um, the lift of D when RSTB rises tripped the
cell at every code, code 0 included; at 10.5 um and at 11.5 um it tripped at none. The unit gates
load D at every code, so the legs do not move this edge, and the search cannot trim it. Not
adopted.

### Schmitt trigger threshold at ss

The rising threshold of tw_schmitt is 0.708 V at ss, 1.62 V, -40 C, against the 0.65 V that the
architecture asks for below B's tripped level (schmitt_dc deck through a kit-model wrapper, five
corners: 0.657 V tt, 0.618 V ff, 0.525 V sf, 0.770 V fs). The long feedback NMOS still carries
about 1 uA when the output flips. B reaches 0.75 V 10 ns after a forced trip at ss, so the
flag falls after 15 ns there. Widening the n stack to 12/6 um gives 0.653 V at 30 fF of input
charge; removing the feedback NMOS gives 0.607 V. Left for the corner closure.

### d_cosim and ngspice's reset

A second transient after `alterparam` and `reset` found the co-simulation with no ports
("mismatched XSPICE/co-simulator input counts: 4/0"), so a bench cannot run twice in one
ngspice session. The quiet bench therefore runs once on a fixed schedule: its first burst
comes 100 ns after the latest release that the search can have (2.95 us), and the second
100 ns after a rearm whose release latency (191 ns from the rearm edge) was measured in the
rearm bench. The bench prints the age of both bursts.

### Standby through MP4 at minimum length

With MP3/MP4 and the MP4 units at 0.15 um, the quiet bench at tt drew 330 nA after 1 ms (v(A)
1.31 V, so MP4 and its legs sat only 0.5 V below their source). Fix: the MP3/MP4 stack and its
units at 0.35 um, whose |Vtp| is about 0.15 V higher. signoff sim quiet --corner tt then gave
3.4 nA, and 2.4 to 7.5 nA over the 10 mismatch samples.

### Headroom probe on the first cut

Core-alone deck with the committed tw_core and tw_reset, the cell started with A at 0 V, B and
C at half the supply and D at VDD, 10 us, codes 0 and 15. Without a reset the detected state
held everywhere:

| corner | code | A (V) | B (V) | C (V) | D (V) |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0 | 0.017 | 1.07 | 0.84 | 1.62 |
| ss, 1.62 V, -40 C | 15 | 0.0005 | 1.03 | 0.71 | 1.62 |
| sf, 1.62 V, 125 C | 0 | 0.005 | 1.21 | 0.56 | 1.62 |
| sf, 1.62 V, 125 C | 15 | 0.0001 | 1.31 | 0.45 | 1.62 |
| fs, 1.98 V, -40 C | 0 | 0.007 | 1.29 | 0.80 | 1.97 |
| fs, 1.98 V, -40 C | 15 | 0.00006 | 1.33 | 0.65 | 1.98 |

With one ideal 50 ns reset pulse from the same start, the cell was armed afterwards at code 0
at tt (A 1.30 V, D 0.43 V, 8 nA), sf and fs, and at code 15 at fs, but stayed tripped at code 15
at tt, sf and ss, and at ss code 0 it was left half-way (A 0.11 V, D 0.62 V). MP5 at 5 um does
not overcome MN4 and its legs there. This stands in the pending list; the rearm bench does not
show it, since the cell never trips there.

### Standing figures of the first cut (tt, schematic)

signoff sim ring --corner tt: no delay printed at 1.0 V or 1.5 V of either polarity (peak at
the pin 0.99 V and 1.49 V), code 0. signoff sim quiet --corner tt: no trip at 250 mV or on the
ramp, settle 53 cycles, standby 3.4 nA (v(A) 1.31 V, v(D) 0.39 V after 1 ms), code 0.
signoff sim rearm --corner tt: high_ns 0, no drop, power-up fraction 0.999.
