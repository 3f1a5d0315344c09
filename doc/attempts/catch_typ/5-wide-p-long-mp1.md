# Attempt 5: p devices twice the published widths, MP1 long

Sizing: MP1 and MP2 12/6 um, MP3 and MP4 12/6 um (p to n width ratio 12), then MP1 12/2 um so that
MN5 pulls D under it from the power-up state; MP5 5 um, MN5 4 um.

Run: the core-alone deck (the analog top with supplies through 1 ohm and 1 nH, an ideal reset
pulse, the code applied 5 us after release, one burst 1 ms later, 0.25 ns breakpoints through it,
gmin 1e-15) at the five corners, code 0, and the whole circuit at tt (schematic).

Best figure at tt: 1.2 V missed (core alone); 1.5 V caught at ss_cold and fs_cold in both
polarities (15.9 and 7.9 ns), 1.4 V missed there; standby 33 nA at tt.
