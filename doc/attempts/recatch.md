# Attempts on the catch after a rearm (recatch)

The recatch row trips the cell with 1.5 V of positive polarity and then asks for four 1.5 V
catches within 30 ns, each after the processor's rearm of the trip before it: negative and
positive at the rearm's verdict, positive and negative 1 ms after its release, at every corner
(bench/recatch.sp). With the reset unit of MP5 20/0.16 um and MN5 3/0.15 um, and a rearm of a
tripped cell held 128 cycles after the flag first reads high, the bench meets the row at tt,
ss_cold, ff_hot and sf_hot (worst 15.1 ns, tt) and misses it at fs_cold: the positive burst at
the verdict is not caught (a 390.9 ns lower bound), 66 us after a 1.32 ms reset, with A at
1.78 V and D at 0.373 V (`signoff sim signoff/tripwire.toml recatch --at amp=1.5`, extracted
core, work tree). The negative bursts there are caught on their third peak (24.4 ns).

Through a long reset MN5 keeps pulling D down in weak inversion, about 60 mV for each decade of
time at -40 C, and after the release only leakage brings D back, over tens of milliseconds at
fs_cold. The hold itself is needed: after a trip at fs_cold C recovers only through MP3, whose
gate is D, and a 40 us reset after the trip released the cell with C still low (-0.23 V), so it
tripped again (core deck below).

Two kinds of run appear below. The core deck is a scratch copy of the code map's core deck
(not committed): the analog top at fs_cold, code 0, the extracted core, RST from a buf_16, a
-1.8 V trip 50 us after the power-up reset, then a reset of the stated length and the burst
1 ms after its release, bisected with tools/amp_search.py at positive polarity in steps of
0.6 to 0.8 %. The whole-circuit runs are `signoff sim signoff/tripwire.toml BENCH --corner C
--samples 0` on scratch copies of the project with the change applied (extracted core), some
with a probe added to the deck that times C's rise through half the supply after each rearm.

Core deck, today's reset unit: 1.486 V after a 40 us reset with no trip before it (D 0.454 V
at the burst), 1.509 V after the trip and a 1.33 ms reset (D 0.393 V), 1.513 V after a 1.33 ms
reset with no trip (D 0.380 V). MP5 at 0.15 um or at 8 um instead of 20 um moved the figure
after the long reset to 1.506 and 1.499 V; A is lifted about as high by every reset, and D
sets the figure.

## Attempt 1: MN5 as 12 or 16 fingers of minimum width

At fs, -40 C an nfet_01v8 of 0.42/0.15 um carries 2.9e-12 A per um at Vgs = 0.45 V, against
1.5e-10 A per um for a 3 um device, but 9.4e-5 against 1.6e-4 A per um at 1.2 V (kit models, an
operating point per device). Minimum-width fingers therefore keep most of the pull on a tripped
D and lose the subthreshold tail. On the core deck 12 fingers (5 um in all) gave 1.479 V after
the trip and the 1.33 ms reset (D 0.489 V) and 1.445 V after a 40 us reset (D 0.536 V); 16
fingers 1.479 and 1.452 V; 8 fingers did not clear the trip in 1.33 ms.

In the whole circuit with 12 fingers the recatch bench at fs_cold caught both bursts (15.46 ns,
D 0.472 V; the bench's trip then had the bursts' own polarity), and the overdrive bench re-armed
the cell after 3 V at tt and fs_cold. The rearm bench at ss_cold lost the rearm row with 12 and
16 fingers: the flag read high only 3.40 and 3.33 ms into the reset, and the cell tripped again
at release (armed 0). At ss_cold MP3 lifts C only once D is well under VDD less its threshold,
and the fingers pull D there more weakly than the 3 um device while MP1 still holds it up.

## Attempt 2: more fingers with the 128-cycle hold

| MN5 fingers | rearm at ss_cold: flag high in the reset, verdict | recatch at fs_cold (+): first burst, D at it |
|---|---|---|
| 24 | 3.05 ms, trips again at release | 15.48 ns, 0.452 V |
| 32 | 2.76 ms, armed | 15.51 ns, 0.446 V |
| 48 | 2.15 ms, armed | missed, 0.438 V |
| 64 | 1.78 ms, armed | missed, 0.433 V |

The 24- and 32-finger recatch runs had the bursts' own polarity as trip, the others the opposite
one. The window between the two corners is about one finger count wide and leaves nothing for
mismatch. The probe showed what the count buys: C rose through half the supply 201 us after the
rearm at fs_cold and 89 us at tt after 3 V with 48 fingers (161 and 74 us with 64), against
699 and 614 us with the 3 um device, and 1.00 ms after the rearm at ss_cold after the rearm
bench's trip (1.51 ms with the 3 um device). The gate of the fingers loads D towards VSS and
costs coupling to VDD: on the core deck the figure after a 40 us reset was 1.473 V with 48
fingers, 1.480 V with 64 and 1.503 V with 96.

## Attempt 3: 48 fingers and a 32-cycle hold

With C up within about 200 us of the rearm at every corner but ss_cold, the hold after the flag
first reads high went from 128 to 32 cycles (the release 360 us after the rearm at tt and fs_cold
after 3 V, 1.8 times the time C needs). On the core deck 48 fingers gave 1.488 V after the trip
and a 350 us reset (D 0.482 V), and the code map's core deck at fs_cold, code 0, 1 ms after the
search's reset, 1.462 / 1.462 V (1.472 / 1.468 V with the 3 um device). `make test` in the work
tree on this design met every row that holds on the kept design and recatch at every corner
(worst 24.2 ns at fs_cold, a negative burst caught on its third peak; on the two-burst version of
the bench); the rearm at ss_cold after the 10 ms trip read the flag high 1.96 ms into a 2.31 ms
reset, and every rearm elsewhere lasted 0.36 ms. The four-burst bench at fs_cold and ss_cold
caught every burst (worst 24.2 and 7.4 ns).

Not kept, because the fingers' gain does not survive mismatch. A finger of 0.42/0.15 um has a
large threshold spread, and the subthreshold pull of 48 of them is led by the fingers of lowest
threshold, so in every mismatch sample D sits well below the nominal run's. `make
mismatch-catch` (ten fixed-seed samples at fs_cold, the ring bench after the search) gave D at
the burst of 0.454 to 0.493 V against 0.523 V nominal, and samples 2, 3 and 8 missed 1.5 V of
positive polarity (395.9 ns lower bounds), where the kept design caught all ten samples in both
polarities. `make mismatch-recatch` on the same design missed the positive burst at a verdict in
8 of the 10 samples (D 0.41 to 0.44 V at it, against 0.470 V nominal); the nominal run caught
every burst. 32 fingers with a 48-cycle hold passed the same nominal runs as 48 fingers (recatch
15.48 / 7.45 ns at fs_cold on the two-burst bench) and was not run in mismatch; at ss_cold its C
rose only 2.78 ms after the rearm, after B.

## What stays unmet

No sizing of MN5 alone meets the row. C's recovery after a trip needs MN5 to pull D well down
against MP1 while C is low, and the same device keeps pulling D down once C is up; a wider or
longer hold costs D at fs_cold, a shorter one leaves C low after 3 V at fs_cold and tt, and
minimum-width fingers, the only shape that separates the two regions, lose that separation in
mismatch and load D with their gate. The kept design is the one before these attempts (MN5
3/0.15 um, a 128-cycle hold); the recatch row stands in the pending list with its figures. A
lever outside MN5's sizes is needed: a pull on C that the reset unit does not have today (a PMOS
from VDD to C gated by RSTB, the device the design notes already propose for the overdrive at
ss_cold), which would let the hold after a trip shrink to the few cycles that B needs, changes
the reset unit's technique and wants the architecture's review before it is built.
