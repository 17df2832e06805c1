# HD3 agreement against the input frequency

Written by tools/record.py from `make hd3-frequencies` on 2026-12-25. At each corner the model's
block simulations ran once, and the coherent transient of the model bench (64 samples, 2 Vpp,
record from 2.8 us at reltol 1e-4) ran at 7, 15, 23, 27 and 31 of 64 of the clock, on the
schematic blocks with the sampler and its drivers extracted. The sampling column is the
model's HD3 from the summing nodes' voltage at the sampling instant alone. A bin is compared
only where the transient's HD3 stands 20 dB or more over its even-bin floor.

| Corner | Bin of 64 | Model HD3 (dBc) | Sampling term alone (dBc) | Transient HD3 (dBc) | Floor (dBc) | Difference (dB) |
|---|---|---|---|---|---|---|
| fast_hot | 7 | -109.20 | -140.07 | -108.56 | -137.15 | 0.63 |
| fast_hot | 15 | -108.16 | -136.61 | -107.54 | -133.74 | 0.62 |
| fast_hot | 23 | -107.38 | -130.93 | -107.95 | -134.03 | 0.58 |
| fast_hot | 27 | -107.33 | -126.09 | -107.81 | -133.49 | 0.48 |
| fast_hot | 31 | -105.48 | -124.84 | -107.26 | -134.43 | 1.77 |
| slow_cold | 7 | -110.47 | -131.42 | -108.02 | -140.77 | 2.46 |
| slow_cold | 15 | -108.61 | -128.15 | -107.24 | -131.05 | 1.37 |
| slow_cold | 23 | -108.32 | -120.52 | -107.80 | -126.85 | not compared, floor |
| slow_cold | 27 | -111.01 | -113.88 | -112.07 | -125.15 | not compared, floor |
| slow_cold | 31 | -104.46 | -108.58 | -102.32 | -136.39 | 2.14 |
| slow_hot | 7 | -102.91 | -129.55 | -101.70 | -141.10 | 1.22 |
| slow_hot | 15 | -102.91 | -126.34 | -101.68 | -139.21 | 1.23 |
| slow_hot | 23 | -104.30 | -118.74 | -102.82 | -131.59 | 1.48 |
| slow_hot | 27 | -105.89 | -111.67 | -104.93 | -139.92 | 0.96 |
| slow_hot | 31 | -99.57 | -105.88 | -97.88 | -136.37 | 1.69 |
| typical | 7 | -113.52 | -138.55 | -109.82 | -138.67 | 3.69 |
| typical | 15 | -111.92 | -135.34 | -109.33 | -138.04 | 2.59 |
| typical | 23 | -110.98 | -129.45 | -110.76 | -138.25 | 0.21 |
| typical | 27 | -111.52 | -124.12 | -111.72 | -128.78 | not compared, floor |
| typical | 31 | -108.64 | -121.87 | -108.38 | -137.35 | 0.26 |
