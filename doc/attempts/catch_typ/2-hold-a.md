# Attempt 2: hold A to VSS, keep D free

Sizing: MN1 and MN2 at 4 um, MN3 and MN4 at 2 um, minimum p devices.

Run: the first cut's whole circuit at tt, ring bench with the search in the loop, and a core-alone
deck started from the detected state (schematic).

Best figure: no trip at tt in the whole circuit up to 1.5 V; the search kept code 0. The core-alone
trips at 1.5 V came from a reset that had not finished and are not a figure of the cell.
