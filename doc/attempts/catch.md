# Attempts on the catch rows (catch_typ, catch_all)

Each attempt is a sizing of the cell, its legs and its reset unit, judged on the whole circuit
at tt (1.8 V, 27 C) with the search logic in the loop, unless it says otherwise. All figures
are schematic. The rows stay pending: analysis and these attempts do not show them out of
reach, and the next attempts are named at the end.

## Attempt 1: first sizes of the architecture, lengths for headroom

Both n stacks at L = 1 um, MP3/MP4 at 0.35 um, MP1/MP2 at 0.15 um, legs of 0.42 to 1 um units,
MP5 and MN5 8 um. Core-alone deck (ideal reset pulse, burst 100 ns after release): no ring up
to 1.5 V tripped the cell at any code, even at 0.99 of the unit width at which code 15 tripped
by itself. Waveforms: A follows VDD on every rising half cycle (MN3 is a source follower from C,
and the p gates on A couple it to the n-well), so MN2 grows stronger exactly when D is lifted.

## Attempt 2: hold A to VSS, keep D free

MN1/MN2 at 4 um (a large MN2 gate on A), MN3/MN4 at 2 um (a weak follower), minimum p devices
at 0.15 um, n units 0.42/1 and 0.42/0.5 um, MP5 5 um. Core-alone deck with the cell started
from the detected state: 1.5 V caught at both polarities and 1.0 V missed after 1 ms, 250 mV
ignored. In the whole circuit the search never saw a trip (kept code 0, released at 2.85 us)
and ring caught nothing at any forced code up to 15. Cause: the core-alone trips were a reset
that had not finished, since A started from 0 V there. In the whole circuit every search step
starts with A already near its follower level (1.42 V), and MN2 then holds B at any code.

## Attempt 3: a release kick large enough for the search to see

Short n stack 1 (0.42/0.15 and 0.84/0.15 um), MN3 0.42/0.15 um, MP5 2/1 um, MN5 8 to 80 um so
that RSTB rising lifts D through MN5's overlap. With MN5 up to 10.5 um no code tripped within
the hold window; from 11 um up every code tripped, code 0 included, and 11.5 um did not. The
kick decides alone: the legs, whose gates load D at every code, do not move the edge, so the
search cannot trim this cell.

## Best figures

ring at tt, 1 ms after the search (signoff sim ring --corner tt, attempt 2 sizes in the
whole circuit): no delay printed at 1.0 V or 1.5 V of either polarity; peak at the pin
0.99 V and 1.49 V; code 0; v(A) 1.31 V and v(D) 0.39 V at the burst.

## Next

The cell must respond to the ring differentially: D lifted towards VDD while A stays with VSS.
The couplings that decide this are the gate areas in strong inversion (MN2 on A to VSS, MP3 on
D to VDD) against those in weak inversion (MN1 and its units on D, MP4 and its units on A),
which the 2:1 width ratio weights the wrong way. Worth trying next: legs whose gates are
switched between their node and the off rail, so that units off add no load; the reset
diodes' overlaps as the designed coupling; and a hold window long enough to see a slow edge.
