# Coherent transient against its record tolerance

Written by tools/record.py from `make hd3-tolerance` on 2026-12-24. The coherent transient of the
model bench (64 samples at 31/64 of the clock, 2 Vpp, record from 2.8 us) ran with the record
at reltol 1e-4 (the CI deck), 1e-5 and 1e-6, vntol, abstol and chgtol scaled with reltol, on
the schematic blocks with the sampler extracted. The error is the third-harmonic bin of the
difference between a record and the tightest one that completed at the same corner, against
the signal. The CPU time is that of one thread.

| Corner | reltol | HD3 (dBc) | Even-bin floor (dBc) | Error against the reference (dBc) | CPU (s) |
|---|---|---|---|---|---|
| slow_hot | 1e-4 | -97.77 | -130.99 | -124.57 | 617 |
| slow_hot | 1e-5 | -97.66 | -143.19 | reference | 1439 |
| slow_hot | 1e-6 | tran64_1e-06 failed (Timestep too small) | | | |
| typical | 1e-4 | -107.45 | -131.75 | -128.60 | 679 |
| typical | 1e-5 | -107.04 | -155.23 | -139.12 | 1661 |
| typical | 1e-6 | -106.86 | -158.59 | reference | 3855 |
