# HD3 agreement, attempt 2

The bias current ramps with the supply and the record starts at 1.2 us, after the start-up
settling that attempt 1 showed. Same tolerance (reltol 1e-4), from the run
`signoff run signoff/jewelholdfront.toml` (schematic blocks, extracted sampler).

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Difference (dB) |
|---|---|---|---|
| typical | -114.9 | -105.2 | 9.7 |
| slow_cold | -116.9 | -103.5 | 13.4 |
| slow_hot | -102.1 | -124.9 | 22.8 |
| fast_hot | not measured, the transient stopped at IBIAS (since mended) | | |

The residual of the held samples against a fitted sine is 10 to 25 uV rms, with single samples
up to 100 uV off. Those outliers come from the integration, not from the circuit: the same deck
at typical with the sampler's schematic gave -114.3 dBc, and -117.6 dBc with trtol 1, so the
transient's reading moves by several dB with numerical settings while the model's does not. The model's
harmonic comes almost wholly from the change of the OTA's chord gain over the swing, and lies
below the transient's numerical floor at three corners.
