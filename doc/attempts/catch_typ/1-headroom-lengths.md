# Attempt 1: first sizes of the architecture, lengths for headroom

Sizing: both n stacks at L = 1 um, MP3 and MP4 at 0.35 um, MP1 and MP2 at 0.15 um, legs of 0.42
to 1 um units, MP5 and MN5 8 um.

Run: the first cut's whole circuit at tt, ring bench, codes 0 to 15, amplitudes up to 1.5 V of
either polarity (schematic).

Best figure: no trip up to 1.5 V at any code, so nothing below 1.5 V at tt. A followed VDD on
every rising half cycle, so MN2 grew stronger exactly when D was lifted.
