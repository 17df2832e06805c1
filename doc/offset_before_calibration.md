# Offset before calibration

Written by tools/record.py from `make offsets` on 2026-12-24. The hold bench ran at typical with
the trim at mid-code (100000) and the calibration logic idle, on every mismatch seed of
tools/records.toml, with the sampler extracted from its layout and every other block a schematic.
The offset is the mean held error of the distinct levels of the staircase.

| Run | Offset (mV) |
|---|---|
| typical sample 1 | 2.727 |
| typical sample 2 | 0.973 |
| typical sample 3 | -0.603 |
| typical sample 4 | -1.594 |
| typical sample 5 | -0.068 |
| typical sample 6 | 1.190 |
| typical sample 7 | 2.003 |
| typical sample 8 | -2.265 |

The offsets lie between -2.265 and 2.727 mV.
