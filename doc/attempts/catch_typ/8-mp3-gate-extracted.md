# Attempt 8: p stacks at three times the published widths, MP3's gate, the drawn core

Sizing: MP1 9/2 and MP4 9/0.2 um per half, MP2 4.5/0.2 and MP3 4.5/12 um per half, MN4 1/0.6 um per
half, the n stacks of attempt 6, drawn at 2,351 um2; with MP5 20/0.16 um and MN5 3/0.15 um as now
(the reset of the rearm attempts). The size and wiring scan that chose it is the last attempt of
the record of the catch rows.

Run: the model bench's core bisection at 60 MHz, tt, extracted core, code 0, 1 ms after the
search (`make test`, clean-clone run of 2026-12-23, core_catch_60 row), and the ring bench at tt
in the same run.

Best figure at tt: 1.358 V, worse polarity (core alone, extracted); in the whole circuit the ring
bench at 1.0 V did not trip in either polarity. The search keeps code 0 at tt because no code
fails its hold window there (design review W2), so no code lowers this figure. Every change that
made the bare cell catch lower at tt lost the armed state at ff_hot or the reset at ss_cold.
