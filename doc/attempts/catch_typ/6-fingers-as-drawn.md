# Attempt 6: fingers as drawn

Sizing: each outer device split into the halves that the layout draws around its inner device,
both n stacks at the published widths (MN1 and MN4 as two 1 um fingers, MN2 and MN3 1/8 um), MP5
8 um.

Run: the core-alone deck (the analog top with supplies through 1 ohm and 1 nH, an ideal reset
pulse, the code applied 5 us after release, one burst 1 ms later, 0.25 ns breakpoints through it,
gmin 1e-15) at tt, ss_cold and fs_cold, code 0 (schematic), and `signoff sim
signoff/tripwire.toml ring --corner fs_cold --at amp=1.5 --schematic` for the split before the n
stacks were doubled.

Best figure at tt: 1.3 V caught (15.9 ns), 1.2 V missed; standby 57 nA at tt.
