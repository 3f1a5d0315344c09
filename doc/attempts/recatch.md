# Attempts on the catch after a rearm (recatch)

The recatch row trips the cell with 1.5 V, lets the processor rearm it, and then asks for a
1.5 V catch within 30 ns at the rearm's verdict and, after a second trip and rearm, 1 ms after
the release, at every corner (bench/recatch.sp). With the reset unit of MP5 20/0.16 um and MN5
3/0.15 um, and a rearm of a tripped cell held 128 cycles after the flag first read high, the
bench at fs_cold did not catch the first burst of positive polarity (a 390.9 ns lower bound),
66 us after the release, with A at 1.78 V and D at 0.374 V (`signoff sim signoff/tripwire.toml
recatch --corner fs_cold --at amp=1.5 --at pol=1`, extracted core).

Through a long reset MN5 keeps pulling D down in weak inversion, about 60 mV for each decade of
time at -40 C, and after the release only leakage brings D back, over tens of milliseconds at
fs_cold. The hold itself is needed: after a trip at fs_cold C recovers only through MP3, whose
gate is D, and a four-cycle rearm released the cell with C still low, so it tripped again.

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

## Attempt 3 (kept): 48 fingers and a 32-cycle hold

With C up within about 200 us of the rearm at every corner but ss_cold, the hold after the flag
first reads high goes from 128 to 32 cycles (the release 360 us after the rearm at tt and fs_cold
after 3 V, 1.8 times the time C needs). On the core deck 48 fingers gave 1.488 V after the trip
and a 350 us reset (D 0.482 V). In the whole circuit: the recatch bench at fs_cold caught both
bursts in both polarities (15.54 and 15.56 ns for +, 7.48 and 7.48 ns for -, D 0.471 and
0.474 V); the rearm bench at ss_cold read the flag high 2.15 ms into the reset and released at
2.51 ms, armed; the overdrive bench re-armed the cell after 3 V of either polarity at tt and
fs_cold (resets of 360 us, no re-trip); the quiet bench at ff_hot and sf_hot counted no trip and
caught the control burst. 32 fingers with a 48-cycle hold passed the same runs (recatch 15.48 /
7.45 ns), but at ss_cold C rose only 2.78 ms after the rearm, after B, and the release came
0.5 ms later; it was not kept.

The figures of the whole sign-off run on this design are in the README; the margin left at
fs_cold after a rearm is about 1 % (1.488 V on the core deck), as after the search.
