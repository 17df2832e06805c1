# HD3 agreement, attempt 8

After attempt 7 the model agreed with the coherent transient within 3 dB at 16 of 17 pairs of input
frequency and corner, and lay 3.69 dB under it at 7/64 of the clock at typical and 2.59 dB under it
at 15/64. Two of the model's block benches measured the circuit in a way that the converter never
drives it. Neither change adds a fitted term.

## Where the error lay

The third harmonic of each record was split into its part in phase with a static cubic and its
part in quadrature, which a delay that depends on the input gives (hand runs on the data of `make
hd3-frequencies` of 2026-12-25, before this change). At typical and fast_hot the transient's
harmonic lay almost wholly in phase at every bin (-3.41 + 0.09j uV at 15/64 at typical). The model
put 0.7 to 3.7 uV in quadrature, nearly all of it from its tracking tables, and its part in phase
was 1.0 to 1.5 uV short at typical.

## The staircase's own steps

Each level of the model's hold run is set 20 ns before the end of the hold before its own sample.
The held output moves with the input through the open switches, so the output read at the end of
that hold carries the step to the next level. The zero-level holds of the sampling sequence, in two
of which the input steps by +1 V and -1 V to an isolated sample, give the coupling:

| Corner | Feedthrough (uV per V) |
|---|---|
| typical | -13.63 |
| slow_cold | -12.40 |
| slow_hot | -12.39 |
| fast_hot | -15.13 |

The alternating staircase steps by about -2L, and by less on its positive levels, whose next level
is smaller in size, so its pedestal carried about +27 uV per volt of level and an uneven part. The
cubic fit took the uneven part for a static third harmonic: -1.88 uV at typical, against -2.64 uV
with the feedthrough taken out. The hold run with its levels in ascending order, which steps by
0.18 V, had seemed to show a dependence of the hold on the previous sample. With the feedthrough
taken out, the two orders' pedestals at typical differ by at most 1 uV at any level, with no
pattern, when the ascending staircase starts 1 us later with VCM settled (a hand run). A fit of
the pedestal against the present level and the previous held output (L^2 p, L p^2 and p^3 beside
the cubic in L) left 0.52 uV rms against 0.60 uV for the cubic alone, and no term of it stood clear
of that residual, so the model carries no such term.

The model bench now fits the feedthrough f on those holds, takes f (Vin at the end of the hold - the
level) out of each staircase hold's pedestal, prints it as feedthrough_uv_per_v, and adds
f (Vin at the end of the hold - Vin at the sampling instant) to each held sample of a sine. That
term is linear and leaves the harmonic as it finds it. The model's mechanism "pedestal" holds both.

## The tracking deck driven on both sides

The tracking deck ramped the P input at 15 V/us with the N input held at 1.65 V. The sampling
current of one plate alone returned through VCM, which followed the ramp with the summing nodes,
and took part of the current and a part that depends on the input. Driven on both sides as mirror
images, the two plates' currents cancel in VCM. Hand runs of the deck at every corner
(2026-12-25):

| Corner | Cs, one side (fF) | Cs, both sides (fF) | Spread over the input, one side (fF) | Both sides (fF) |
|---|---|---|---|---|
| typical | 906 | 1097 | 21.2 | 9.2 |
| slow_cold | 977 | 1197 | 23.7 | 9.3 |
| slow_hot | 965 | 1200 | 25.8 | 11.7 |
| fast_hot | 832 | 996 | 19.5 | 7.5 |

The deck now drives both sides, and the bench averages the four ramps (each side rising and
falling). The on-resistance deck stays on one side, because its test current returns through its
own plate and not through VCM.

## Results

`make hd3-frequencies` on 2026-12-25 with both changes (doc/attempts/hd3_frequencies.md), on the
schematic blocks with the sampler and its drivers extracted:

| Corner | 7/64 (dB) | 15/64 (dB) | 23/64 (dB) | 27/64 (dB) | 31/64 (dB) |
|---|---|---|---|---|---|
| typical | 1.43 | 2.18 | 1.98 | not compared, floor | 0.94 |
| slow_cold | 1.09 | 1.90 | not compared, floor | not compared, floor | 1.88 |
| slow_hot | 0.46 | 0.62 | 0.97 | 0.15 | 1.02 |
| fast_hot | 0.97 | 0.17 | 0.45 | 0.61 | 0.50 |

All 17 compared pairs agree within 3 dB, the worst 2.18 dB at 15/64 at typical, and the miss at
7/64 is no longer listed in signoff/pending. The three bins left out lie 13 to 19 dB over the
transient's floor, where the harmonic itself is smallest.

## What is left

At typical the model is still 0.5 to 0.75 uV short in phase at 7 to 31 of 64 (-2.66 uV against
-3.41 uV at 15/64). The staircase's pedestal scatters by 0.6 to 0.8 uV rms about its cubic fit at
typical, and over its 13 levels such scatter leaves the fitted third harmonic uncertain by about
0.2 uV. A fit over the alternating and the ascending staircase together came 0.5 dB closer at
typical in the hand runs, at the cost of about a quarter more hold run, and is not taken. At slow_hot and
slow_cold the model now has 0.6 to 1.7 uV less in quadrature than the transient at 15 to 27 of 64,
which the one-side deck had made up by chance.
