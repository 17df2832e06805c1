# HD3 agreement against the input frequency

Written by tools/record.py from `make hd3-frequencies` on 2026-12-25. At each corner the model's
block simulations ran once, and the coherent transient of the model bench (64 samples, 2 Vpp,
record from 2.8 us at reltol 1e-4) ran at 7, 15, 23, 27 and 31 of 64 of the clock, on the
schematic blocks with the sampler and its drivers extracted. The sampling column is the
model's HD3 from the summing nodes' voltage at the sampling instant alone. A bin is compared
only where the transient's HD3 stands 20 dB or more over its even-bin floor.

| Corner | Bin of 64 | Model HD3 (dBc) | Sampling term alone (dBc) | Transient HD3 (dBc) | Floor (dBc) | Difference (dB) |
|---|---|---|---|---|---|---|
| fast_hot | 7 | -107.60 | -140.07 | -108.56 | -137.15 | 0.97 |
| fast_hot | 15 | -107.72 | -136.61 | -107.54 | -133.74 | 0.17 |
| fast_hot | 23 | -108.41 | -130.93 | -107.95 | -134.03 | 0.45 |
| fast_hot | 27 | -108.42 | -126.09 | -107.81 | -133.49 | 0.61 |
| fast_hot | 31 | -106.75 | -124.84 | -107.26 | -134.43 | 0.50 |
| slow_cold | 7 | -109.11 | -131.42 | -108.02 | -140.77 | 1.09 |
| slow_cold | 15 | -109.14 | -128.15 | -107.24 | -131.05 | 1.90 |
| slow_cold | 23 | -111.53 | -120.51 | -107.80 | -126.85 | not compared, floor |
| slow_cold | 27 | -113.60 | -113.88 | -112.07 | -125.15 | not compared, floor |
| slow_cold | 31 | -104.20 | -108.58 | -102.32 | -136.39 | 1.88 |
| slow_hot | 7 | -102.16 | -129.55 | -101.70 | -141.10 | 0.46 |
| slow_hot | 15 | -102.30 | -126.34 | -101.68 | -139.21 | 0.62 |
| slow_hot | 23 | -103.80 | -118.74 | -102.82 | -131.59 | 0.97 |
| slow_hot | 27 | -104.78 | -111.67 | -104.93 | -139.92 | 0.15 |
| slow_hot | 31 | -98.90 | -105.87 | -97.88 | -136.37 | 1.02 |
| typical | 7 | -111.25 | -138.55 | -109.82 | -138.67 | 1.43 |
| typical | 15 | -111.51 | -135.34 | -109.33 | -138.04 | 2.18 |
| typical | 23 | -112.75 | -129.45 | -110.76 | -138.25 | 1.98 |
| typical | 27 | -112.56 | -124.12 | -111.72 | -128.78 | not compared, floor |
| typical | 31 | -109.32 | -121.87 | -108.38 | -137.35 | 0.94 |
