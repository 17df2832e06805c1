# HD3 agreement, attempt 4

Smaller steps in the coherent transient as it landed (64 samples at 31/64 of the clock, 2 Vpp,
record from 1.2 us, reltol 1e-4, steps of at most 2 ns). The decks were written by the model
bench's own deck writer with the corner headers of signoff and the extracted sampler, and run
outside sign-off on 2026-12-24, one thread each. The floor is the mean power of the even bins 2
to 32, which a mirror-image circuit at bin 31 leaves empty.

| Corner | Deck | HD3 (dBc) | Even-bin floor (dBc) | CPU (s) |
|---|---|---|---|---|
| typical | as landed | -112.22 | -120.58 | not timed on its own |
| typical | steps of at most 0.5 ns | -110.07 | -114.42 | 584 |
| typical | a breakpoint every 20 ps for 4 ns after each hold edge | -114.27 | -118.89 | 859 |
| slow_hot | as landed | -107.97 | -106.44 | 515 |
| slow_hot | steps of at most 0.5 ns | -107.88 | -106.37 | 574 |

Smaller steps did not lower the floor. At slow_hot the harmonic lies above its own floor by 1.5 dB
only, so none of these records measures HD3 at all.
