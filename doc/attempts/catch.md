# Attempts on the catch rows (catch_typ, catch_all)

Each attempt is a sizing of the cell, its legs and its reset unit. The attempts that bear on the
1.0 V catch at tt (catch_typ) have a record each under the catch_typ attempts, one file per
attempt; the first six attempts of the project were judged mainly there and are recorded only
there. The two below bear on the 1.5 V catch at fs_cold and ss_cold (catch_all) and were judged
on the extracted core; the last is also the catch_typ record with the best figure, 1.358 V. All
figures are schematic unless they say extracted.

## Attempt 7: the drawn core

The first drawing put 42 to 46 fF of wiring on each cell node, and the whole circuit with the
extracted core missed 1.5 V at fs_cold in both polarities. A second drawing with shorter,
narrower tracks brought the nodes to 29 to 36 fF, and the fs_cold threshold on the core-alone
deck with the extracted core to between 1.5 and 1.6 V (1.6 V caught in 15.9 and 23.9 ns). MP4 at
0.18 um, MP3 at 6 um and MP3 and MP4 a third wider, tried on the extracted netlist, did not move
it. The reset unit's diodes (MP5 7 to 8 um, MN5 2 um) did not either.

## Attempt 8: the wiring's share, then the p stacks and MP3's gate

All trials here ran tools/bisect.py (both polarities, 1 % resolution for the wiring, 1.5 % for the
sizes) on the code map's core deck (bench/codemap_core.sp: the analog top at code 0, a clearing
reset, the burst 1 ms later) with the extracted netlist of the drawn core from the clean-clone CI
run of this attempt's starting point. Its wiring capacitors were scaled, or its device sizes
edited in place, so the wiring stayed that of the drawing.

| wiring capacitors kept | fs_cold + / - (V) | ss_cold + / - (V) |
|---|---|---|
| all (as drawn) | 1.564 / 1.573 | 1.506 / 1.514 |
| half | 1.506 / 1.522 | 1.450 / 1.458 |
| none | 1.442 / 1.466 | 1.381 / 1.388 |
| all but those on D | 1.499 / 1.512 | |
| all but those on A | 1.512 / 1.537 | |
| all but those on C | 1.537 / 1.550 | |
| all but those on B | 1.550 / 1.563 | |
| all but those between A, B, C and D | 1.512 / 1.537 | |

A better drawing alone could not reach 1.5 V at fs_cold with margin: even no wiring at all leaves
1.442 V there. Device sizes on the same wiring (W and L in um, changes from the committed cell):

| change | fs_cold + / - (V) | ss_cold + / - (V) |
|---|---|---|
| MP2 L 0.3 | 1.559 / 1.575 | 1.511 / 1.526 |
| MP1 L 1 | 1.575 / 1.575 | 1.543 / 1.559 |
| MN4 L 0.6 | 1.543 / 1.559 | 1.495 / 1.495 |
| all p widths x1.5 | 1.526 / 1.543 | 1.464 / 1.464 |
| MN2, MN3 L 12 | 1.592 / 1.592 | 1.511 / 1.526 |
| MN1, MN2 widths x1.5 | 1.575 / 1.575 | 1.511 / 1.526 |
| MP3 L 8 | 1.543 / 1.543 | 1.448 / 1.448 |
| MP3 L 12 | 1.515 / 1.515 | 1.416 / 1.430 |
| MP3 L 16 | 1.509 / 1.509 | 1.407 / 1.407 |
| MP1, MP2 widths x1.5 | 1.559 / 1.574 | 1.486 / 1.500 |
| MP3, MP4 widths x1.5 | 1.530 / 1.544 | 1.472 / 1.486 |
| MP3 width x1.5 and L 8, MP4 width x1.5 | 1.524 / 1.524 | 1.421 / 1.435 |
| MP3 width x1.5 and L 12, MP4 width x1.5 | 1.509 / 1.509 | 1.407 / 1.407 |
| MP3 width x2 and L 8, MP4 width x1.5 | 1.509 / 1.509 | 1.407 / 1.407 |
| p widths x1.5, MP3 L 8 | 1.500 / 1.500 | 1.403 / 1.416 |
| p widths x1.5, MP3 width x2 and L 8 | 1.494 / 1.494 | 1.393 / 1.407 |
| p widths x2, MP3 L 8 | 1.486 / 1.500 | 1.389 / 1.389 |
| p widths x1.5, MP3 L 8, MN4 L 0.6 | 1.486 / 1.486 | 1.389 / 1.389 |
| p widths x1.5, MP3 L 12 | 1.494 / 1.494 | 1.393 / 1.393 |
| **p widths x1.5, MP3 L 12, MN4 L 0.6 (kept)** | 1.464 / 1.464 | 1.366 / 1.366 |
| the kept row with MN4 L 0.4 | 1.450 / 1.450 | 1.366 / 1.352 |
| the kept row with MN2, MN3 L 4 | 1.479 / 1.464 | 1.393 / 1.393 |
| the kept row with MN3 L 4 | 1.464 / 1.464 | 1.366 / 1.366 |
| the kept row with MN2 L 4 | 1.479 / 1.479 | 1.393 / 1.393 |
| the kept row with MP2 L 0.15 | above 1.65 | not run to the end |

MP3's gate is the lever the earlier attempts missed: its area couples D to VDD, and a longer MP3
also leaks less. The row in bold was kept (p stacks at three times the published widths,
MP1 9/2 and MP4 9/0.2 per half, MP2 4.5/0.2 and MP3 4.5/12 per half, MN4 1/0.6 per half); MN4 at 0.4 um gained little more and would slow arming further. It
held its armed state settled for 10 ms at ff_hot (B 15 mV) and sf_hot (B 33 mV) on the code
map's settled deck. Drawn (2,351 um2) and put back extracted into the whole circuit, it caught
1.5 V at fs_cold in 15.6 / 7.5 ns and at ss_cold in 0 / 7.4 ns (`signoff sim
signoff/tripwire.toml ring --corner fs_cold,ss_cold --at amp=1.5 --at pol=1,-1`).

At ss_cold the 1.5 V trip is now held, and the rearm bench then finds a cell that its rearm does
not clear (design notes, a held trip at ss_cold is not rearmed). Wider reset diodes (MP5 12 and
16 um, MN5 4.5 um) left the rearm bench's result unchanged (the flag stays low through the
205 us after the release), since MP5 as a diode cannot lift A above RST less its own threshold.
A longer rearm reset with MP5 at 20/0.16 um and det_rst from a buf_16 has since cleared it
(doc/attempts/rearm.md, attempt 3).

The code map of the widened cell (schematic) then showed that at ss_cold the search's quiet run
never armed the cell from its power-up state (first failing code 0, the cell tripped throughout),
and with the core extracted the search saw code 0 fail and the final clearing reset armed it.
MP5 at 12 um armed it by the end of the search in both (`signoff sim signoff/tripwire.toml
quiet --corner ss_cold --samples 0`, with and without --schematic: on the schematic code 0 still
fails its first step, settle_cycles 17.4, and the final clearing reset arms the cell; extracted,
settle_cycles 62.4; no trip, control burst caught in both) and kept the 1.5 V catch at fs_cold
(15.6 / 7.5 ns) and ss_cold (0 / 7.4 ns); MN5 at 4.5 um did not arm the schematic. MP5 went to
12 um.

## Best figures and what stays unmet

catch_all: met at every corner with attempt 8's cell and the reset of doc/attempts/rearm.md
(MP5 20/0.16 um), in the whole circuit with the extracted core (`make test`, clean-clone run of
2026-12-23: 15.6 / 24.0 ns at fs_cold, 0 / 7.4 ns at ss_cold, 0 / 6.9 ns at tt, 0 / 6.4 ns at
ff_hot, 0 / 6.1 ns at sf_hot). Every corner keeps code 0. At fs_cold the cell catches 1.5 V only
on later peaks, with under 1 % of margin (doc/attempts/rearm.md).

catch_typ: the core alone catches from 1.358 V at tt (model bench, extracted core, code 0, same
run; 1.331 V with MP5 at 12/0.15 um), against 1.0 V. The search keeps code 0 at tt because no code fails its hold window there: the
cell's own edge at tt is set by subthreshold leakage and settles over milliseconds, far beyond
the two codes of back-off (design review W2). Every attempt that made the bare cell catch lower
at tt lost the armed state at ff_hot or the reset at ss_cold. The row stays unmet with this
figure. The code map (doc/codemap.md) gives the thresholds at codes 0 and 15 at every corner.

## Next

A hold test that fails at tt and tracks the ringing threshold, as the design review's W2 asks:
for example a hold window taken with the supply stepped by the search itself, so that the cell's
own edge is seen at the supply excursion that the ring makes. It changes the architecture and
wants the same review before it is built.
