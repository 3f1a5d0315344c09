# Attempt 4: the all-corner bare cell of the catch study with binary legs

Sizing: n widths half the published ones (MN1 1/0.15, MN2 and MN3 0.5/4, MN4 1/1 um), MP1 6/0.22,
MP2 3/0.2, MP3 3/4, MP4 6/0.2 um, 2 um reset diodes, rail-side legs of half-size units; then
minimum-width units, leg switches at L = 0.5 um and node-side switches on the MN1 legs.

Run: the core-alone deck (the analog top with supplies through 1 ohm and 1 nH, an ideal reset
pulse, the code applied 5 us after release, one burst 1 ms later, 0.25 ns breakpoints through it,
gmin 1e-15) at tt and at the five corners, code 0 (schematic).

Best figure at tt: 1.2 V missed, so the threshold lay above 1.2 V (1.0 V and 1.2 V both missed).
The same cell caught 1.5 V at fs_cold (32.9 ns positive, 25.9 ns negative) once the legs were
repaired, and its 2 um diodes did not arm a cell tripped for 10 ms at ss_cold.
