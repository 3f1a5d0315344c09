# Attempts on the catch rows (catch_typ, catch_all)

Each attempt is a sizing of the cell, its legs and its reset unit. The attempts that bear on the
1.0 V catch at tt (catch_typ) have a record each under the catch_typ attempts, one file per
attempt; the first six attempts of the project were judged mainly there and are recorded only
there. Attempts 7 and 8 bear on the 1.5 V catch at fs_cold and ss_cold (catch_all) and attempts
9 to 11 on the fs_cold margin budget; all were judged on the extracted core. Attempt 8 is also
the catch_typ record with the best figure at its time, 1.358 V. All figures are schematic unless
they say extracted.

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

## The fs_cold margin budget (attempts 9 to 11)

The budget (architecture, budgets): the fs_cold threshold at code 0, 1 ms after a reset, at most
1.455 V on the extracted core in both polarities, 3 % under the 1.5 V of catch_all, since in ten
fixed-seed samples at 1.5 V one missed (design review, X4). Every threshold here is from
tools/amp_search.py on a copy of the code map's core deck at fs_cold (the analog top, kit buffers
on RST and the code lines, a 40 us clearing reset, the burst 1 ms after release, code 0), 0.4 %
steps, with the netlist of `signoff extract signoff/tw_core.toml` of the drawing named (extracted;
the reset unit and the Schmitt trigger schematic). Wiring here means the capacitors that the
extraction adds on the four cell nodes. The drawn core at the start: A 36.0, B 31.0, C 42.7,
D 42.0 fF (151.7 fF), threshold 1.487 / 1.482 V.

Levers measured first, on that netlist with its capacitors edited (positive polarity unless two
figures are given):

| change to the extracted netlist | threshold (V) |
|---|---|
| none | 1.487 / 1.482 |
| every wiring capacitor on A to D halved | 1.451 / 1.451 |
| every wiring capacitor on A to D removed | 1.417 / 1.422 |
| those on A removed (36.0 fF) | 1.451 |
| those on D removed (42.0 fF) | 1.456 |
| those on C removed (42.7 fF) | 1.468 |
| those on B removed (31.0 fF) | 1.476 |
| D to VDD removed (13.9 fF) | 1.488 |
| between the cell nodes removed (22.6 fF) | 1.460 |
| from the cell nodes to VSS removed (33.2 fF) | 1.460 |
| each node's capacitor to one rail moved to the rail the node follows in a trip (B and D to VDD, A and C to VSS) | 1.480 |
| MN4 0.4 um long (from 0.6) | 1.468 |
| MP3 16 um long (from 12) | 1.476 |

The wiring on A and D counts most, and D's capacitance to VDD (the n-well under its tracks and
MP3's gate pad) not at all. Halving the wiring alone would meet the budget with 0.3 % to spare;
the ring bench reads a little above this deck (attempt 10 met the deck at 1.454 V and missed the
ring at 1.455 V).

### Attempt 9: the compact drawing

Drawing only: each side's leg units of a row are one run on one diffusion (units of legs 3, 3, 3,
3, 2, 2, 1 side by side, each sharing a stripe with the next, node stripes and leg stripes in
turn), their gates joined by a poly bar 0.075 um above the diffusion with one gate contact per
run, and the rows no longer folded. DRC clean and LVS matched (`signoff run signoff/tw_core.toml
--only drc,lvs`). The cell nodes carry A 29.7, B 25.1, C 37.1, D 36.6 fF (128.6 fF, 15 % less);
moving the rows, doubling the m2 track pitch or doubling the m3 column pitch each moved the sum
by 1 to 5 %. Threshold 1.476 / 1.476 V: not met. Of the 152 fF, about 60 fF sit in the devices'
own contacts and gate pads (an extraction with every track and column left out); the rest is
tracks, columns and stubs.

### Attempt 10: MN4 and MP3 longer, on the compact drawing

MN4 at 0.4 um (pulls A down harder once B lifts) and MP3 at 16 um (more gate coupling D to VDD),
drawn and extracted: 1.454 / 1.450 V, inside the budget. The ring bench at fs_cold at 1.455 V
(`signoff sim signoff/tripwire.toml ring --corner fs_cold --at amp=1.455 --at pol=1,-1 --samples
0`, extracted core, reltol 1e-4) missed the positive burst: the flag fell twice and came back
high (a 395.9 ns lower bound) and caught the negative one at 24.67 ns. On this base MN4 at 0.3 um
gave nothing more (1.454 V) nor did the MN4 leg units at 0.5 um instead of 1 um (1.455 V).

### Attempt 11: MN3 at 4 um as well

MN3 at 4 um halves its gate on C and narrows the MN4 row: 1.446 / 1.443 V drawn and extracted
(A 29.3, B 23.8, C 34.5, D 41.5 fF). The ring bench at 1.455 V caught both polarities, 15.68 /
24.35 ns (same command, on a copy at this attempt); the quiet bench at ff_hot kept code 0 with no
trips, and the armed state held 10 ms from its operating point at ff_hot (B 12.6 mV) and sf_hot
(B 30.7 mV) on the code map's hold deck. The budget was met.

The whole circuit (`signoff run signoff/tripwire.toml` in the work tree on this attempt's commit)
then missed the locked rearm rows at ss_cold: the 1.5 V trip held 10 ms was never cleared in the
5.12 ms reset (the flag never read high; rearm 230 us, rearm_hold not measured), where the cell
before this work read high 2.04 ms into it. Variants, each `signoff sim signoff/tripwire.toml
rearm --corner ss_cold --samples 0` on a copy:

| change from attempt 11 | flag high in the reset | release | rearm |
|---|---|---|---|
| none | never in 5.12 ms | | missed |
| MP5 24 um, 28 um (from 20) | never | | missed |
| MN4 0.5 um | never | | missed |
| MN4 0.6 um | 3.11 ms | trips again | missed |
| MN3 8 um | never | | missed |
| MP3 12 um | never | | missed |
| MN4 0.6 um, MP3 12 um (MN3 4 um alone) | 3.24 ms | trips again | missed |
| MN4 0.6 um, MN3 8 um (MP3 16 um alone) | 2.10 ms | armed | met |
| MN4 0.6 um, MN3 8 um, MP3 12 um (the drawing alone) | 2.38 ms | armed | met |

MN4 with B on its gate holds A against the diode-connected MP5, and a shorter MN4 or a stronger
MN3 leaves A under MN2's threshold for longer than the 5.12 ms an attempt may take, or leaves C
unrecovered at release. Wider MP5 does not lift A above RST less its threshold. The same three
levers that gave the fs_cold margin cost the locked rearm at ss_cold, so no sizing tried meets
both. Also rejected on the way, both drawn and extracted:
- All four p devices a third wider (MP1 and MP4 12 um fingers): 1.437 / 1.437 V, but the code
  map's hold deck at sf_hot found the tripped state from the armed guess, and at ff_hot the
  search's first failing code moved to 3, so it kept code 1, at which D drifted up for 43 us
  after the final reset and the cell tripped before the logic's verdict (quiet at ff_hot).
- Only MP3 and MP4 a third wider (on attempt 11): 1.442 / 1.442 V, the same failure at ff_hot.
- MP3 at 20 um on the kept cell below: 1.468 / 1.464 V, rearm at ss_cold met (1.93 ms), 16 %
  more area (2,808 um2); not kept for 0.004 V.

A reset device of another threshold flavour (MP5 as the kit's low-threshold pfet, 20/0.35 um,
on attempt 11's cell) read the flag high 115 us into the ss_cold reset, but C had not recovered
at release and the cell tripped again; it changes the reset unit's technique and is proposed in
the design notes, not built.

### Kept: the compact drawing and MP3 at 16 um

MN4 at 0.6 um and MN3 at 8 um as before, MP3 at 16 um on the compact drawing: 1.472 / 1.468 V
(A 30.8, B 25.1, C 38.4, D 41.5 fF), the rearm at ss_cold met (flag high 2.10 ms into the
reset, armed), overdrive at tt and fs_cold met (on a copy, `signoff sim signoff/tripwire.toml
overdrive --corner tt,fs_cold --samples 0`). The drawn core is 2,415 um2 (48.5 x 49.7 um, was
2,351 um2). The budget stays unmet after attempts 9 to 11: the best figure that keeps every
locked row is 1.472 V, 1.9 % under 1.5 V against the 3 % asked; catch_margin stands in the
pending list with it.

## Best figures and what stays unmet

catch_all: met at every corner with the kept cell of the margin work (the compact drawing and MP3
at 16 um) and the reset of the rearm attempt record (MP5 20/0.16 um), in the whole circuit with
the extracted core (clean-clone CI run of the README, 2026-12-24: 15.5 / 7.4 ns at fs_cold, 0 /
7.3 ns at ss_cold, 0 / 6.8 ns at tt, 0 / 6.4 ns at ff_hot, 0 / 6.1 ns at sf_hot). Every corner
keeps code 0. At fs_cold the negative burst is now caught on its first peak; the positive one on
a later peak. The fs_cold margin budget (1.455 V) is not met: best figure 1.472 / 1.468 V with
every locked row kept (attempts 9 to 11 above); catch_margin stands in the pending list.

catch_typ: the core alone catches from 1.358 V at tt (model bench, extracted core, code 0, same
run, and the same figure on attempt 8's cell; 1.331 V with MP5 at 12/0.15 um), against 1.0 V. The search keeps code 0 at tt because no code fails its hold window there: the
cell's own edge at tt is set by subthreshold leakage and settles over milliseconds, far beyond
the two codes of back-off (design review W2). Every attempt that made the bare cell catch lower
at tt lost the armed state at ff_hot or the reset at ss_cold. The row stays unmet with this
figure. The code map (doc/codemap.md) gives the thresholds at codes 0 and 15 at every corner.

## Next

A hold test that fails at tt and tracks the ringing threshold, as the design review's W2 asks:
for example a hold window taken with the supply stepped by the search itself, so that the cell's
own edge is seen at the supply excursion that the ring makes. It changes the architecture and
wants the same review before it is built.
