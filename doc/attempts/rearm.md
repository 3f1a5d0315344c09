# Attempts on the rearm rows (rearm, rearm_hold) at ss_cold

At ss_cold the rearm bench's 1.5 V burst leaves the cell tripped with B pumped to about 1.6 V,
at the 1.62 V supply. Through the clearing reset MN4, with B on its gate, holds A down against
MP5, and MN2 then conducts only below its threshold, so B falls slowly or not at all. The reset
lifts A to at most RST less MP5's threshold (0.87 V at ss, -40 C and 0.15 um), so the levers are
the RST level, MP5's strength, MN4's strength and the length of the reset. Each of them is traded
against the 1.5 V catch at fs_cold, which has under 1 % of margin, and MP5 against standby.

## Attempt 1: wider diodes within the 40 us clearing reset

MP5 at 12 and 16 um and MN5 at 4.5 um, det_rst from a kit buf_8, 40 us reset (whole circuit,
extracted core, `signoff sim signoff/tripwire.toml rearm --corner ss_cold`). A stayed at 0.27 V
and the flag stayed low for the 205 us after the release in every variant.

## Attempt 2: a scan of the reset unit, its driver and the reset length

A scratch deck (not committed) repeats the rearm bench's stimulus on the analog top alone:
supplies through 1 ohm and 1 nH, RST from a kit buffer, the extracted core, power-up and a
100 us reset, the 1.5 V burst of positive polarity at 200 us, a hold of 200 us or 10 ms, then
a clearing reset of up to 2 ms, ss_cold unless stated. Arming time is from the rise of RST to
B falling through half the supply. B did not creep over the 10 ms hold (1.589 V against 1.592 V
after 200 us), so most rows hold 200 us.

| MP5 W/L (um) | MN4 L (um) | RST driver | B before the reset | arming time |
|---|---|---|---|---|
| 12/0.15 (then committed) | 0.6 | buf_8 | 1.59 V | none in 2 ms (A 0.27 V, RST 1.45 V) |
| 12/0.15 | 0.6 | buf_16 | 1.59 V | none in 2 ms after a 10 ms hold (A 0.34 V) |
| 16/0.15 | 0.6 | buf_16 | 1.58 V | 1.6 ms |
| 20/0.15 | 0.6 | buf_16 | 1.57 V | 0.84 ms |
| 24/0.15 | 0.6 | buf_8 | 1.56 V | none in 2 ms (RST 1.43 V) |
| 24/0.15 | 0.6 | buf_12 | 1.56 V | 1.26 ms (RST 1.50 V) |
| 24/0.15 | 0.6 | buf_16 | 1.55 V | 0.50 ms (10 ms hold) |
| 28/0.15 | 0.6 | buf_16 | 1.54 V | 0.32 ms |
| 32/0.15 | 0.6 | buf_16 | 1.50 V | 0.19 ms (10 ms hold) |
| 40/0.15 | 0.6 | buf_16 | 1.41 V | 70 us (10 ms hold) |
| 48/0.15 | 0.6 | buf_16 | 1.23 V | 12 us |
| 24/0.16 | 0.6 | buf_16 | 1.57 V | 1.2 ms |
| 32/0.16 | 0.6 | buf_16 | 1.54 V | 0.54 ms |
| 36/0.16 | 0.6 | buf_16 | 1.50 V | 0.35 ms |
| 40/0.16 | 0.6 | buf_16 | 1.46 V | 0.22 ms |
| 16/0.15 | 1 | buf_16 | 1.18 V | 16 us |
| 24/0.15 | 1 | buf_16 | 1.07 V | 3 us |
| 32/0.15 | 0.8 | buf_16 | 1.09 V | 4 us |
| 24/0.15 | 0.8 | buf_16 | 1.36 V | none in 40 us (A 0.50 V) |

A larger MP5, or a shorter MN4, also lowers the level to which the burst pumps B, since A then
recovers between the peaks and MN2 takes some charge off B. The RST driver matters as much as
MP5: its sag comes off A one for one.

The costs, from tools/bisect.py on the code-map core deck (extracted core, code 0, 1 ms after
the clearing reset, RST from a buf_16, 0.5 % steps) and from the scratch deck at tt (supply
current 1 ms after a reset):

| MP5 W/L (um) | MN4 L (um) | fs_cold, + / - | tt supply current 1 ms after reset |
|---|---|---|---|
| 12/0.15 | 0.6 | 1.485 / 1.478 V | 62.6 nA |
| 20/0.15 | 0.6 | 1.485 / 1.481 V | |
| 24/0.15 | 0.6 | 1.489 / 1.485 V | |
| 28/0.15 | 0.6 | 1.490 / 1.490 V | |
| 32/0.15 | 0.6 | 1.493 / 1.489 V | 104.5 nA (105.2 nA in the quiet bench) |
| 40/0.15 | 0.6 | 1.501 / 1.493 V (0.8 % steps) | |
| 48/0.15 | 0.6 | 1.509 / 1.501 V (0.8 % steps) | |
| 32/0.16 | 0.6 | 1.495 / 1.490 V | 1.3 nA (0.60 nA in the quiet bench) |
| 36/0.16 | 0.6 | 1.497 / 1.490 V | 1.3 nA |
| 40/0.16 | 0.6 | 1.503 / 1.497 V | 1.4 nA |
| 16/0.15 | 1 | 1.509 / 1.509 V (2 % steps, RST from a buf_2) | |
| 32/0.15 | 0.8 | 1.509 / 1.509 V (2 % steps, RST from a buf_2) | |

MP5's drain junction ties A to VDD and costs the fs_cold catch with its width, and a longer MN4
weakens the trip side; the variants that arm within the 40 us reset lose 1.5 V at fs_cold.
Standby was MP5's own leakage: at 0.15 um it discharges A from RST's side within the 1 ms before
the standby window, and the lower A opens MP4. At 0.16 um MP5 leaks about a tenth as much
(19 pA against 2.8 pA for 12 um at A = 1.28 V, tt) and keeps 70 % of its current at ss_cold.

## Attempt 3: MP5 32/0.16 um, det_rst from a buf_16, a fixed 128-cycle rearm

The search's first and final clearing resets stayed at four cycles (the settle row) and every
rearm lasted 128 cycles (1.28 ms), 2.4 times the 0.54 ms the scratch deck measured. The rearm
bench at ss_cold met both rows (high_ns 0, drops 0, extracted core, `signoff sim
signoff/tripwire.toml rearm --corner ss_cold`), and the quiet bench at tt read 0.60 nA of standby.
The clean-clone run of .ci/run on this commit missed control_catch at fs_cold, because the long
reset lowers D and lifts A (design notes, a fixed long rearm cost the catch at fs_cold), and it
took 32 min 56 s, with the quiet bench's three rearms 1.28 ms each.

## Attempt 4: the rearm's reset ends when the cell reads armed

The same reset unit and driver; a rearm holds det_rst for at least four cycles and releases at
the first edge after that where the synchronised flag has read high at this edge and the one
before, at most 128 cycles. A cell that clears at once, as every cell but a burst's trip at
ss_cold does, gets exactly the search's four cycles. The rearm bench met both rows at ss_cold
(release 0.66 ms after the rearm) and fs_cold (65 us), but the quiet bench at fs_cold still
missed control_catch (`signoff sim signoff/tripwire.toml quiet --corner fs_cold --samples 0`,
extracted core): A 1.749 V and D 0.437 V at the end of the standby window, against 1.744 V and
0.438 V with MP5 at 12/0.15 um, where the control burst was caught. The MP5 width alone had
tipped the fs_cold catch.

## Attempt 5 (kept): MP5 at 20/0.16 um and a cap of 512 cycles

On the code-map core deck at fs_cold MP5 at 16, 20 and 24 um (0.16 um) caught from 1.484 /
1.478, 1.484 / 1.484 and 1.490 / 1.484 V, against 1.495 / 1.490 V at 32 um and 1.485 / 1.478 V
with the earlier 12/0.15 um. The scratch deck armed the ss_cold trip after 2.0 ms at 20 um and
1.2 ms at 24 um, and not in 3 ms at 16 um. In the quiet bench at fs_cold 24 um missed the
control burst and 20 um caught it; in the rearm bench at ss_cold (cap then 256 cycles) both
rearmed, 20 um releasing 2.13 ms after the rearm (both runs `signoff sim`, extracted core).
MP5 went to 20/0.16 um and the cap to 512 cycles (5.12 ms), 2.4 times the clearing time.

## Recovery after a 3 V burst

A burst beyond the catch rows strands the cell's nodes beyond the rails. One ms after a 3 V burst
of either polarity the cell sits with A at 0, D at VDD, B 3.1 to 3.7 V above VSS and C 1.0 to
1.2 V below it (B 2.5 to 2.7 V and C about -0.5 V after 2 V). The IP's n-well junction limits the
reversed rails (the lowest VDD - VSS in the burst is -0.9 to -1.0 V with it, -1.3 to -1.6 V without
it at the cold corners) but not these cell nodes. At tt and fs_cold the reset restores the n side:
MP5 lifts A to 1.47 V (tt) or 1.65 V (fs_cold) and MN2 brings B to 0.42 V, so the flag reads high
5 to 10 us into the reset (49 us at +3 V, tt). MN5's diode takes D only to 1.18 V (tt) or 1.31 V
(fs_cold), and with that D on its gate MP3 charges C in weak inversion. At release C is still about
1 V below VSS, MP1 takes D to VDD at once, MN1 lifts B to 1.24 to 1.28 V and MN4 pulls A to 0: the
cell trips again. What holds the cell there is C below VSS, through MP1. At ss_cold A reaches only
0.28 V, since MN4 with B above 3 V on its gate holds it against MP5 (RST at 1.62 V); MN2 stays off
and B stays above 3.2 V through the whole 5.12 ms. What holds the cell there is MN4. Ten ms tripped
instead of one gives the same levels.

Attempts 6 to 8 ran on a scratch copy of the analog top (not committed): the extracted core from
`signoff sim signoff/tw_core.toml core` at each corner, the reset unit and the Schmitt trigger as
schematics, RST from a buf_16, supplies through 1 ohm and 1 nH with the n-well junction (its
conduction only at the cold corners, where the kit model's capacitance stopped the run), the
burst at 200 us, 1 ms tripped, then a rearm whose reset ends N cycles of 10 us after the flag
first reads high (at least four, at most 512), trapezoidal integration, reltol 1e-4, gmin 1e-15.
The logic before these attempts is N = 3. Catch costs are from tools/bisect.py on the code-map
core deck (extracted core, code 0, 0.5 % steps), whose fs_cold figure with today's 40 us reset is
1.484 / 1.484 V.

## Attempt 6: the reset held after the flag first reads high

C rises through MP3 slowly and then faster, and the cell restores itself inside the reset (C past
mid-rail, D below 0.5 V) 518 to 526 us after the reset starts at tt and 600 to 623 us at fs_cold
after 3 V (370 to 498 us at tt after 2 to 2.5 V). N = 3, 16 and 56 trip again at release at fs_cold
(3 and 16 at tt); N = 64 leaves the cell armed and holding 200 us after release at tt, fs_cold,
ff_hot and sf_hot after 3 V of either polarity, and at tt and fs_cold after 2 V and 2.5 V where
run. At ff_hot and sf_hot the flag reads high within 1 us and any N holds. ss_cold is never cleared
(A 0.28 V, B 3.2 V at the 5.12 ms cap). Cost: a 650 us clearing reset moves the fs_cold catch 1 ms
later to 1.514 / 1.499 V, so a hold on every rearm would cost the headline catch after each rearm.

## Attempt 7: a wider MN5

MN5 at 6 and 12 um (3 um today) pulls D lower in the reset (0.97 V against 1.31 V at fs_cold) and
MP3 restores C in 160 to 166 us (6 um) or 58 to 61 us (12 um) at fs_cold, 125 or 46 us at tt. 12 um
holds with N = 8 at every corner but ss_cold (N = 4 fails at fs_cold), 6 um with N = 16 at tt and
fs_cold. Cost with the 40 us reset: 1.495 / 1.488 V at 6 um and 1.507 / 1.495 V at 12 um, because
MN5's drain loads D in every state. ss_cold with MN5 at 12 um is never cleared (A 0.28 V). Not kept:
it costs the catch on every burst, where attempt 6's hold costs it only after a large one.

## Attempt 8: the n side at ss_cold

MP5 at 40/0.16 um gave A 0.32 V and B 3.09 V after 5.12 ms; MN4 at L = 1 um gave A 0.36 V and
B 2.71 V; code 15 during the reset adds MN4 legs and gave A 0.17 V; 100 pulses of 40 us with 10 us
gaps restart from the same state each time and left B at 3.1 to 3.2 V. None cleared the flag. MN4 at
L = 2 um cleared B at 693 us, but with D at 1.15 V against a |Vtp| above 1 V at -40 C MP3 barely
conducts, C reached only -0.19 V by the cap (-0.02 V with MN5 at 12 um as well, D 0.80 V), and the
cell tripped again at release. MN4 at 1 um already cost 1.509 V at fs_cold (attempt 2). Not tried:
MP1's length, MP5 wider together with MN4 at 2 um, 2 V and 2.5 V at ss_cold.

## Attempt 9 (kept): the hold only for a cell tripped at the rearm

The logic opens its window on the flag one cycle before det_rst rises and records whether the
cell was tripped; only then is the reset held, 128 cycles after the flag first reads high, twice
the least hold of attempt 6. An armed cell keeps the four-cycle rearm, so the quiet bench's
rearms and the catch after them are unchanged. The overdrive bench (whole circuit, extracted core,
3 V upwards and then downwards in one run, each held tripped 1 ms and rearmed, `signoff sim
signoff/tripwire.toml overdrive --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`) re-armed the cell
after both bursts at tt, fs_cold, ff_hot and sf_hot: no re-trip at release, no drop in the hold,
armed 1, done held. The resets lasted 1.36 / 1.37 ms at tt (the flag high 48 / 56 us into them),
1.32 / 1.33 ms at fs_cold (9 / 10 us) and 1.32 ms at the hot corners (under 0.5 us). At ss_cold
the flag never read high in either 5.12 ms reset (B 3.13 and 3.33 V before them), and armed read 0.

## What stays open

ss_cold after a burst of 2 V or more: MN4, with B pumped above VDD on its gate, holds A under
MN2's threshold through any reset of the architecture's reset unit, and even a reset that clears
B (MN4 at L = 2 um) leaves C below mid-rail at the 5.12 ms cap, since MP3 barely conducts at -40 C.
Attempts 6 to 8 are the three recorded attempts on it; the overdrive rows at ss_cold stay in the
pending list with armed reading 0 there. A reset device on B and C is proposed in the design notes.
