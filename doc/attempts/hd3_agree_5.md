# HD3 agreement, attempt 5

The same record as attempt 4 at reltol 1e-5, with vntol, abstol and chgtol scaled with it
(1e-7 V, 1e-13 A, 1e-15 C), run outside sign-off on 2026-12-24 in the same way.

| Corner | HD3 (dBc) | Even-bin floor (dBc) | CPU (s) |
|---|---|---|---|
| typical | -112.87 | -118.63 | 1535 |
| slow_hot | -107.93 | -106.45 | 1408 |

Ten times the accuracy left the floor where it was, so the floor was not numerical. The mean of
each sample and the sample 32 periods later, which a settled mirror-image circuit holds at its
offset, shows why. It decays over the first 16 samples, alternating in sign, from 47 uV at
slow_hot and 14 uV at typical, and stays within 0.1 uV after that. At reltol 1e-4 it stays within
about 1 uV, and with steps of at most 0.5 ns single samples were up to 15 uV off. The bias and the
output common mode were still settling when the record began at 1.2 us, and that residue, spread
around the fundamental, set both the floor and the reading at bin 29.
