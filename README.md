# jewelholdfront

jewelholdfront is a 10 MS/s, 10-bit fully differential sample-and-hold for the SAR converter of an
IHP SG13G2 microcontroller. It is built from sg13_hv devices, runs from 3.0 to 3.6 V over -40 to
85 C, takes a 2 Vpp differential input at a 1.65 V common mode, and nulls its own offset at
start-up before it releases the first sample. The input switches are bootstrapped on both source
and drain, with a half-size dummy driven from the complementary bootstrapped phase, and the
sample is held by flipping the sampling capacitors around a folded-cascode OTA. The datasheet is
doc/datasheet.md.

```
              AVDD domain (sg13_hv)                                        DVDD domain
 INP, INN ─50Ω─► sampler (MS, MD, Cs) ─ AP, AN ─► sc_switches ─► OUTP, OUTN ─► next stage, 1 pF
                   ▲ gates          XP, XN ─► ota_fc ◄─ cmfb_sc           │
                boot_drv ×6                     ▲ FOLDP, FOLDN            ▼
                   ▲                         trim_dac ◄─ ls_up ×6 ◄─┐   sa_latch ─► ls_down ─► CMP
 CLK ─► ls_up ─► clkgen (P1E, P1, P1B, P2, PR, CM1, CM2)            │                           │
 CAL_EN, PRE_RST, LATCH_CLK ─► ls_up ×3                          TRIM[5:0] ◄── cal_sar ◄────────┘
 IBIAS ─► bias_gen                vcm_gen (VCM = AVDD/2)           RST_N, CLK ─► cal_sar ─► VALID
```

## Results

Worst value over the four corners, from the clean-clone CI runs of 00e1af5 and fd7f3e0 on
2026-12-25 and 2026-12-26 (their reports are build/signoff/*/report.json). The hold bench's rows
come from the later run, whose hold bench ramps its inputs with the supplies. The sampler and its
six bootstrap drivers are extracted from their drawn layouts. The OTA and the trim DAC are drawn
and signed off in their own configurations, but simulated here from their schematics, like every
other block, and the nets between blocks
carry the wire loads of the floorplan (doc/floorplan.md). SFDR and SNR come from the model, fed
by block simulations at each corner, for a 2 Vpp input at 2047/4096 of the clock (4.998 MHz). The
noise in the SNR is an estimate from .noise, and the SNR includes 2 ps rms of clock jitter.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Held error, full-range staircase | 1.95 mV | 0.71 mV at fast_hot | schematic |
| Settling error 40 ns after the hold edge, 2 V steps | 1 mV | 0.0021 mV at slow_cold | schematic |
| Input-dependent pedestal | 0.5 mV | 0.091 mV at fast_hot | schematic |
| Offset after calibration, 8 mismatch seeds a corner | +-1.5 mV | 0.389 mV at slow_hot, seed 6 | schematic |
| First valid sample after reset release | 5 us | 3.876 us at slow_cold | schematic |
| SFDR | 66 dB | 98.2 dB at slow_hot | model |
| SNR | 68 dB | 69.9 dB at fast_hot | model with .noise estimate |
| Power at typical, 3.3 V, 10 MS/s | 8 mW | 3.85 mW | schematic |
| Input switch on-resistance, 1.15 to 2.15 V | 200 ohm | 129.4 ohm at slow_hot | extracted sampler and drivers |
| OTA phase margin in hold, held at 0 and +-1 V | 55 deg | 72.7 deg at fast_hot | schematic |
| CMFB phase margin in hold, held at 0 and +-1 V | 45 deg | 87.1 deg at slow_hot | schematic |
| CMFB phase margin while sampling, next stage disconnected | 45 deg | 85.7 deg at slow_hot | schematic |
| P2 delay after the hold edge (project row) | 4.5 ns | 3.33 ns at slow_hot | schematic |
| OTA gain at the ends of the swing (project row) | 70 dB | 74.0 dB at slow_hot | schematic |
| Largest VGS, VGD or VDS of the input switches and drivers (project row) | 3.6 V | 3.69 V at fast_hot, unmet | schematic |
| Gate drive at the end of tracking, main and dummy drivers | 2.4 V | 2.54 V and 2.44 V at slow_hot | extracted drivers |
| Model HD3 against the 64-sample transient at 31/64 of the clock | 3 dB | 1.88 dB at slow_cold; 0.94, 1.02 and 0.50 dB at typical, slow_hot and fast_hot | model and schematic |
| Calibration logic bench failures, reset unknowns | 0 | 0 | RTL |
| Calibration logic flow: route violations, slack slow and fast | 0, 0 ns, 0 ns | 0, 0.540 ns, 0.198 ns | OpenROAD, kit Liberty |
| Calibration logic flow: slew, capacitance and fanout violations, unconstrained endpoints | 0 | 0 | OpenROAD, kit Liberty |

The model's HD3 holds within 3 dB of the transient at all 17 pairs of input frequency and corner
that `make hd3-frequencies` compared on 2026-12-25 (doc/attempts/hd3_frequencies.md), the worst
2.18 dB at 15/64 of the clock at typical. The unmet row is listed in signoff/pending with its
analysis.

## Getting started

Two commands set up a fresh machine and run everything:

```
make
make test
```

`make` installs the Debian packages that the scripts use (.ci/setup, through sudo unless you are
root), builds the co-simulation library of the calibration logic and the GDS of the drawn blocks, and runs
the main job: the whole circuit with its calibration logic from a supply ramp at the typical
corner. It prints the time from the reset release to the first valid sample and the offset of
that sample after calibration.

`make test` runs the unit tests of the measurement code and the model, checks the generated
netlist, runs the logic benches, then `signoff run` on every configuration in signoff/, whole and
side by side, with a log of each in build/logs/, and prints signoff/pending. CI runs the same
through `.ci/run`, which runs `.ci/setup` first.

Three runs are too long for CI. Each is a make target that writes its record into doc/, failures
included.

| Target | Record | What it runs |
|---|---|---|
| `make offsets` | doc/offset_before_calibration.md | the hold bench at typical with the trim at mid-code, 8 mismatch seeds, and the nominal devices at 3.0 and 3.6 V |
| `make hd3-tolerance` | doc/attempts/hd3_tolerance.md | the coherent transient at typical and slow_hot with its record at reltol 1e-4, 1e-5 and 1e-6 |
| `make hd3-frequencies` | doc/attempts/hd3_frequencies.md | the model and the coherent transient at 7, 15, 23, 27 and 31 of 64 of the clock, at every corner |

The machine image must carry the EDA tools (ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD,
KLayout, Magic, netgen), the IHP SG13G2 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under
`$FLOW_HOME`. `.ci/setup` checks for them. Every script prints its usage for `--help` and writes
nothing.

## Sign-off

The project needs `signoff`, the sign-off tool of the machine image. It runs the project's
benches at the corners of signoff/jewelholdfront.limits.toml, draws the mismatch samples, checks
the drawn blocks (DRC, LVS, extraction) and plants the faults of each configuration. Only its
last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason, and it is not a release.

| Configuration | Kind | Contents |
|---|---|---|
| signoff/jewelholdfront.toml | models | every row of the specification: hold, stability, start-up, model, logic and flow benches, and the project's own rows |
| signoff/sampler.toml | analog | the drawn sampler, driven by the drawn drivers, with its on-resistance row |
| signoff/boot_drv.toml | analog | the drawn bootstrap driver of a main switch, with its gate-drive row |
| signoff/boot_drv_dummy.toml | analog | the drawn bootstrap driver of a dummy switch, with its gate-drive row |
| signoff/ota_fc.toml | analog | the drawn OTA, with its row on the capacitance imbalance of its inputs |
| signoff/trim_dac.toml | analog | the drawn trim DAC, with its row on the capacitance that it adds to the folding nodes |

tools/records.toml adds the benches and rows of the three recorded runs to the models configuration.
It is no sign-off configuration, and CI does not run it. The flow times the routed logic with the
Liberty of the kit under `$PDK_ROOT` (revision 0.1.4), not the flow platform's older copy (0.1.3).

signoff/jewelholdfront.limits.toml is an unchanged copy of the locked limits and is never edited.

While you design, run one bench at one corner:

```
signoff sim signoff/jewelholdfront.toml hold --corner typical --out build/sim
```

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and sh_top.sp, the top level |
| benches/ | the ngspice decks of the sign-off benches, their measurement scripts, the next stage, and block benches in benches/blocks/ |
| rtl/, tb/ | the calibration sequencer, its co-simulation wrapper, its self-checking bench and reset test |
| model/ | the error and noise model, its decks, its command bench and the benches of the recorded runs |
| layout/ | sampler.py, boot_drv.py, ota_fc.py and trim_dac.py, which draw the sampler, the two bootstrap drivers, the OTA and the trim DAC from the kit's parametric cells, and kit.py, which they share |
| flow/ | the stock OpenROAD flow configuration of the sequencer and its run script |
| tools/ | the writer of benches/hold_loop.sp, the merger of parallel fingers in an extracted netlist, the floorplan and its wire loads, the block-bench sweep, the plot scripts, and the configuration and writer of the recorded runs |
| signoff/ | the locked limits copy, the configurations and the pending list |
| doc/ | datasheet, design review, design notes, floorplan, the records of the recorded runs and of the HD3 attempts (doc/attempts/), and plots |
| tests/ | unit tests, planted faults (tests/faults/), the co-simulation build (tests/cosim/) and the timing logs that the flow's reader is tested on (tests/cases/) |

Python scripts use the system Python 3 with NumPy. The layout scripts run under `$PYTHON_EXE`,
which has the KLayout module.
