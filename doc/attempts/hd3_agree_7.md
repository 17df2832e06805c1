# HD3 agreement, attempt 7

The model gains the summing nodes' voltage at the sampling instant as a mechanism of its own,
with the VCM ripple that sets it taken from a sampling sequence in the model's hold run. It is
compared with the coherent transient at five input frequencies and every corner, not only at
31/64.

## What the model lacked

While tracking, the sampling current Cs dVin/dt flows through the summing-node switches (P1E)
into VCM, so the summing nodes stand x = a S apart, with S the differential input slope and
a = 0.2 to 0.45 ns over the corners. That alone is linear. But the switches' resistance depends
on their source voltage, VCM, and VCM carries a ripple at twice the input frequency: each
sampling phase returns to VCM a charge that depends on the square of the input when the phase
starts and of the previous held output, and VCM, with its 2 pF and the summing nodes that
reconnect to it every period, recovers from that over a few periods. When P1E opens, the product
x = a S + k S dVcm freezes with the charge, and the held output carries -x/beta.

The hand runs below (slow_hot, 2026-12-25, the CI's coherent-transient deck with the summing
nodes, VCM and P1E saved, the model's blocks from the attempt-6 revision) show the term at five
bins. "With the transient's VCM" adds -k S dVcm / beta with dVcm read from the transient itself
and k = 1.03 ns/V from a 40-period run of random levels and slopes.

| Input bin of 64 | VCM ripple at 2f (uV) | Model before (dB from the transient) | With the transient's VCM (dB) |
|---|---|---|---|
| 7 | 111 | 1.67 | 1.11 |
| 15 | 66 | 1.56 | 1.17 |
| 23 | 83 | 0.20 | 1.47 |
| 27 | 177 | 2.04 | 1.17 |
| 31 | 386 | 4.87 | 0.56 |

The term's phase turns with the bin: it adds to the harmonic at 31/64 and subtracts from it at
23/64 and 27/64. A term in the slope alone, fitted to close the gap at 31/64, would have grown as
the cube of the frequency with one phase and broken the agreement at 27/64 by about 5 dB.

## How the model takes it

The model's hold run (model/decks/hold.sp) keeps the hold bench's staircase for the pedestal,
the gain and beta, and follows it with an isolated sample at +1 V and one at -1 V among zeros and
with 16 periods of a 2 Vpp sine at 61/128 of the clock, a frequency that no comparison uses. At
each sampling instant of that sequence the model bench reads VCM, the summing nodes and the
input, and fits:

- VCM as a second-order recursion from one sampling instant to the next,
  dV[n] = a1 dV[n-1] + a2 dV[n-2] + sum of (b0 f[n] + b1 f[n-1]) over f = L^2, p^2 and L p,
  with L the input when the phase starts and p the previous held output;
- the summing nodes as x = c + a S + d S' + k S dV, where the curvature S' takes the lag of the
  summing nodes behind the current.

For a coherent record the model solves the recursion for its periodic state in the frequency
domain, from its own held samples, and adds -k S dV / beta to each sample before the division by
1 + 1/(A beta). The bench prints k, the recursion's largest pole, both fit residuals and the
term's HD3 alone (hd3_sampling_dbc), and fails on a pole over 0.95, a sequence that cannot tell
the terms apart, or one with too few periods.

A recursion fitted on isolated samples and random levels alone gave about half of the ripple at
31/64 (190 to 230 uV against 386 uV), because near Nyquist VCM sums the charge of many periods.
The sine near Nyquist in the sequence fixes that, and the fit then gives 340 to 350 uV at 31/64
and stays within 20% at 7, 15 and 23 of 64 (hand runs at slow_hot and slow_cold).

## Results

From the clean-clone CI run of 2026-12-25 with the term (build/signoff/jewelholdfront/report.json
and the model bench's log at each corner), schematic blocks with the sampler and its drivers
extracted.

| Corner | k (ns/V) | Largest VCM pole | VCM fit rms (uV) | Term alone at 4.998 MHz (dBc) | Model HD3 (dBc) | Transient HD3 (dBc) | Floor (dBc) | Difference (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.26 | 0.51 | 2.2 | -123.9 | -108.64 | -108.38 | -137.35 | 0.26 |
| slow_cold | 0.68 | 0.50 | 3.3 | -109.0 | -104.46 | -102.32 | -136.39 | 2.14 |
| slow_hot | 0.81 | 0.49 | 3.9 | -105.8 | -99.57 | -97.88 | -136.37 | 1.69 |
| fast_hot | 0.30 | 0.48 | 1.7 | -126.8 | -105.48 | -107.26 | -134.43 | 1.77 |

The row is met at every corner, and signoff/pending no longer lists it. The term lowers the SFDR
at slow_hot from 102.6 to 98.7 dB, still 32 dB over its limit.

`make hd3-frequencies` ran the model and the transient at 7, 15, 23, 27 and 31 of 64 at every
corner on 2026-12-25 (doc/attempts/hd3_frequencies.md). Of the 20 bins, 17 stand 20 dB or more
over the transient's floor, and 16 of those agree within 3 dB: slow_hot within 1.7 dB, fast_hot
within 1.8 dB, slow_cold within 2.5 dB. At typical the model lies 3.69 dB under the transient at
7/64 and 2.59 dB under it at 15/64, and agrees within 0.3 dB at 23/64 and 31/64. The floor rises
to 13 to 19 dB under the harmonic at 27/64 (typical, slow_cold) and 23/64 (slow_cold), where the
harmonic itself is smallest, so those three are not compared. The miss at 7/64 stays open in
signoff/pending.

## What is left

The term closes the gap that grew toward Nyquist. What remains is spread over every bin and shows
in the phase of the harmonic rather than in its size. In hand runs of the transient at typical and
fast_hot (2026-12-25, the model's blocks from `signoff sim` of this revision), the transient's
third harmonic lies almost in phase with a static cubic at every bin (-3.41 + 0.09j uV at 15/64
and -3.79 - 0.37j uV at 31/64 at typical), while the model's tracking puts 1.5 to 4 uV in
quadrature that grows with the frequency, and the model's part in phase is 1.2 to 1.9 uV short at
every corner. At typical the two leave the model 2.6 dB under the transient at 15/64 and 3.7 dB
under it at 7/64. The tracking deck and the on-resistance deck drive one side only, which may
explain the first. The second shows in the hold itself.

The model's hold run at typical, with the staircase's levels in ascending order instead of
alternating in sign (a hand run on 2026-12-25), gave a static third harmonic of -2.85 uV instead
of -1.89 uV. The held error of the same level differs by up to 28 uV between the two orders,
nearly in proportion to the level, while the summing nodes at the end of the hold agree within
2 uV, so the difference lies in the frozen charge and not in the OTA's gain. The summing nodes'
common mode in hold differs by up to 4 mV between the orders. A slow sine, whose previous sample
lies close to the present one, meets the ascending case, and the model, which takes its static
terms from the alternating staircase only, falls short at low frequencies. No block simulation of
the model measures that dependence on the order yet.
