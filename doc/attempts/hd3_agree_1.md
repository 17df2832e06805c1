# HD3 agreement, attempt 1

The model's third harmonic was compared with a 64-sample coherent transient (31/64 of the clock,
2 Vpp) recorded from 750 ns, at reltol 1e-4, in the run `signoff run signoff/jewelholdfront.toml`
(schematic blocks, extracted sampler).

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Difference (dB) |
|---|---|---|---|
| typical | -114.9 | -93.5 | 21.3 |
| slow_hot | -101.7 | -82.7 | 19.0 |

The held samples showed a residual that alternated in sign and decayed over the first eight
samples (140 uV at typical, 410 uV at slow_hot), because the bias current then started 100 ns
after the supply and the circuit was still settling when the record began. The transient's
harmonic was that settling, not distortion.
