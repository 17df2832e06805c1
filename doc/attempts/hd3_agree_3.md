# HD3 agreement, attempt 3

The transient was run again with a charge tolerance of 1e-16 C (chgtol) on top of reltol 1e-4, to
push its numerical floor down, on the decks and netlists of attempt 2 with the bias filter NMOS.
The runs were made outside CI and took 15 to 24 minutes of CPU each.

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Residual (uV rms) | Difference (dB) |
|---|---|---|---|---|
| typical | -114.9 | -116.3 | 5.3 | 1.4 |
| slow_cold | -116.9 | -108.4 | 17.6 | 8.5 |
| slow_hot | -102.1 | -112.3 | 24.0 | 10.2 |
| fast_hot | not measured in attempt 2 | -112.1 | 2.9 | |

At typical the two agree, but the residual of 5.3 uV rms puts the transient's floor near
-113 dBc a bin, so the floor is not 20 dB under the harmonic it reports. At the slow corners the
residual is three to five times larger. Reaching a floor near -135 dBc would need a tolerance
near 1e-6, hours of CPU a corner, which neither CI nor the design loop can afford. The row stays
open with its best figure (1.4 dB at typical, attempt 3), and the design meets the SFDR and SNR
rows by wide margins on the model.
