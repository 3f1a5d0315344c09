# Design notes

Failures met while designing, each with its cause and fix. Figures name the run that made them;
all are schematic (ngspice on the kit's continuous models through `signoff sim` or a core-alone
deck with the same model files).

## Headroom probe (core with legs and reset unit, 10 us)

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

## First cut: no ringing tripped the cell

With the first sizes (n stacks 1 um, MP3/MP4 0.35 um, legs of 0.42 um units) no ring up to
1.5 V tripped the cell at any code, even one unit short of the code at which it tripped by itself.
Waveforms showed A following VDD: MN3, a source follower from C, lifts A on every rising half
cycle, and the gates of MP4 and its legs couple A to the n-well. MN2 then grows stronger exactly
when D is lifted, and the latch is pushed away from the trip. Fix: a weak MN3 (L = 2 um), a long
MN2 (L = 4 um) whose gate holds A to VSS, and small p devices on A (MP3/MP4 0.42/0.84 um at
0.15 um, minimum p units). A sweep of the unit width at code 15 on the core-alone deck then showed 1.5 V
caught and 0.25 V ignored at about 0.8 of the self-trip edge (fresh); the next sections show
why the whole circuit does not repeat it.

## One reset cycle did not clear a tripped cell

In the whole circuit at tt the first two reset pulses of the search left B above 1 V, the search
read a trip at code 0 and kept code 0. The n units were 1.7/4 um (MN1 legs) and 1.7/2 um (MN4
legs): their gates, always on D and B whatever the switch, added about 0.9 pF to D and 0.5 pF to
B, and MN2 could not discharge B within 50 ns. Fix: n units of 0.42/1 um and 0.42/0.5 um, equal
in strength and 16 times smaller in gate area. Every later run of the whole circuit clears
the cell with the first reset pulse.

## Icarus shim and supply ringing

A receiver on the watched rail toggles whenever VDD dips through half the supply, and each such
input reaches Icarus at an analog time point that ngspice may later reject. The shim then prints
"time reversal" as an error, which voids the run. The flag reaches the search through a kit and2b
gate masked by done, so the search's input stays low and still once the search has ended. The
processor's flag event_n is checked in the search smoke test instead.

## Core-alone trips that the whole circuit does not repeat

The core-alone deck started every run from the detected state, so A rose from 0 V during the
reset pulse and was released well below its follower level. Its "self-trip codes" were resets
that had not finished, and its catches at 1.5 V came from that low A. In the whole circuit A
stays near 1.42 V from one search step to the next (each reset only lifts A, and MN3 holds it
near C less its threshold), and the search kept code 0 at tt: no step tripped within its hold
window. Fix: none yet. Sizing is now judged only in the whole circuit with the search in the
loop; doc/attempts records the attempts on the catch rows.

## Release kick as the reference disturbance

With a short n stack on D and MN5 widened to 11 um, the lift of D when RSTB rises tripped the
cell at every code, code 0 included; at 10.5 um and at 11.5 um it tripped at none. The unit gates
load D at every code, so the legs do not move this edge, and the search cannot trim it. Not
adopted.

## Schmitt trigger threshold at ss

The rising threshold of tw_schmitt is 0.708 V at ss, 1.62 V, -40 C, against the 0.65 V that the
architecture asks for below B's tripped level (schmitt_dc deck through a kit-model wrapper, five
corners: 0.657 V tt, 0.618 V ff, 0.525 V sf, 0.770 V fs). The long feedback NMOS still carries
about 1 uA when the output flips. B reaches 0.75 V 10 ns after a forced trip at ss, so the
flag falls after 15 ns there. Widening the n stack to 12/6 um gives 0.653 V at 30 fF of input
charge; removing the feedback NMOS gives 0.607 V. Left for the corner closure.

## d_cosim and ngspice's reset

A second transient after `alterparam` and `reset` found the co-simulation with no ports
("mismatched XSPICE/co-simulator input counts: 4/0"), so a bench cannot run twice in one
ngspice session. The quiet bench therefore runs once on a fixed schedule: its first burst
comes 100 ns after the latest release that the search can have (2.95 us), and the second
100 ns after a rearm whose release latency (191 ns from the rearm edge) was measured in the
rearm bench. The bench prints the age of both bursts.

## Standby through MP4 at minimum length

With MP3/MP4 and the MP4 units at 0.15 um, the quiet bench at tt drew 330 nA after 1 ms (v(A)
1.31 V, so MP4 and its legs sat only 0.5 V below their source). Fix: the MP3/MP4 stack and its
units at 0.35 um, whose |Vtp| is about 0.15 V higher. signoff sim quiet --corner tt then gave
3.4 nA, and 2.4 to 7.5 nA over the 10 mismatch samples.

## Headroom probe on the first cut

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

## Standing figures of the first cut (tt, schematic)

signoff sim ring --corner tt: no delay printed at 1.0 V or 1.5 V of either polarity (peak at
the pin 0.99 V and 1.49 V), code 0. signoff sim quiet --corner tt: no trip at 250 mV or on the
ramp, settle 53 cycles, standby 3.4 nA (v(A) 1.31 V, v(D) 0.39 V after 1 ms), code 0.
signoff sim rearm --corner tt: high_ns 0, no drop, power-up fraction 0.999.
