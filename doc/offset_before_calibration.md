# Offset before calibration

Written by tools/record.py from `make offsets` on 2026-12-24. The hold bench ran at typical with
the trim at mid-code (100000) and the calibration logic idle, on every mismatch seed of
tools/records.toml, with the sampler and the bootstrap drivers extracted from their layouts and
every other block a schematic with the wire loads of doc/floorplan.md.
The offset is the mean held error of the distinct levels of the staircase.

| Run | Offset (mV) |
|---|---|
| typical sample 1 | 2.146 |
| typical sample 2 | 2.946 |
| typical sample 3 | -1.803 |
| typical sample 4 | 6.318 |
| typical sample 5 | 1.905 |
| typical sample 6 | 1.259 |
| typical sample 7 | 0.061 |
| typical sample 8 | -2.025 |

The offsets lie between -2.025 and 6.318 mV.
