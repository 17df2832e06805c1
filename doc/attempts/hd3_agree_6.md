# HD3 agreement, attempt 6

The record of the coherent transient starts at 2.8 us, after the start-up residue that set the
floor in attempts 4 and 5, at reltol 1e-4. The model adds the summing-node settling left at the
sampling instant, averages repeated levels, measures the OTA gain at the summing nodes' common
mode in hold, and tracks through the measured load of the input and the sampling node.

## Where the record may start

Runs of 14 us from 1.2 us at reltol 1e-4, outside sign-off on 2026-12-24, with 64-sample windows
started every four samples. From 2.5 us on, neither the harmonic nor the floor moves with the
start.

| Corner | HD3 from 1.26 us (dBc) | HD3 from 2.86 us (dBc) | Floor from 2.86 us (dBc) | CPU for 14 us (s) |
|---|---|---|---|---|
| typical | -112.22 | -107.50 | -140.12 | 982 |
| slow_cold | -122.57 | -103.21 | -142.17 | 1574 |
| slow_hot | -107.97 | -97.75 | -134.70 | 742 |
| fast_hot | -108.81 | -106.87 | -135.37 | 935 |

doc/attempts/hd3_tolerance.md holds the same record at three tolerances.

## Where the model falls short

At slow_hot the model gives -102.8 dBc and the transient -97.8 dBc. The transient was run again
at 1, 15, 23 and 31 of 64 with the switch drain (AP, AN), the summing nodes (XP, XN) and P1E
saved, and each share of the third harmonic was read in the phase that a static cubic of the
input has, in uV against a 1 V fundamental.

| Input bin | Output HD3 (dBc) | Hold: output less the frozen charge | Switch drain 0.6 ns before P1E | -Vx/beta 0.6 ns before P1E |
|---|---|---|---|---|
| 1 | -102.58 | | | |
| 15 | -101.51 | -7.44 + 0.70j | -0.14 + 0.93j | -0.16 + 0.62j |
| 23 | -102.73 | -7.48 + 0.40j | -0.19 + 1.58j | 1.40 + 0.66j |
| 31 | -97.75 | -7.06 - 0.40j | -0.23 + 2.22j | -5.18 - 3.85j |

The hold's share does not change with frequency and matches the model's gain and pedestal
terms (-105.3 and -115.8 dBc at slow_hot), and at bin 1 the model and the transient agree within
1.1 dB. The switch drain carries what the model's tracking gives. What the model lacks is the
summing nodes' own voltage when P1E opens, which grows tenfold from bin 15 to bin 31. A sine
tracked with the switch held on leaves no such harmonic once it has settled, and the DC staircase
cannot show it, so it comes from the sampling sequence, in which each sampling phase starts from
the previous held value. No block simulation of the model measures it yet, and the row stays open
with its best figure.

## The clean CI run

From the clean-clone CI run of 2026-12-24 (build/signoff/jewelholdfront/report.json and the
model bench's log at each corner), schematic blocks with the sampler extracted.

| Corner | Model HD3 (dBc) | Transient HD3 (dBc) | Floor (dBc) | Difference (dB) |
|---|---|---|---|---|
| typical | -107.41 | -107.45 | -131.75 | 0.04 |
| slow_cold | -105.48 | -103.21 | -142.07 | 2.27 |
| slow_hot | -102.80 | -97.77 | -130.99 | 5.03 |
| fast_hot | -105.43 | -107.55 | -133.81 | 2.12 |

The row is met at three corners and missed at slow_hot by 2.03 dB, the corner where the
summing-node term is largest.
