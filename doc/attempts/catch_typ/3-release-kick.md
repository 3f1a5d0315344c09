# Attempt 3: a release kick large enough for the search to see

Sizing: a short n stack on D and MN5 widened until the rise of RSTB at release lifted D (10.5,
11 and 11.5 um tried).

Run: the first cut's whole circuit at tt, quiet and ring benches with the search (schematic).

Best figure: none usable. The kick decided alone: at 11 um every code tripped at release, code 0
included, and at 10.5 and 11.5 um none did, so the search could not trim the cell and no catch
threshold at tt was reached below the 1.5 V of attempt 1.
