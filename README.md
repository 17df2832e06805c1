# jewelholdfront

jewelholdfront is a 10 MS/s, 10-bit fully differential sample-and-hold for the SAR converter of an
IHP SG13G2 microcontroller. It is built from sg13_hv devices, runs from 3.0 to 3.6 V over -40 to
85 C, takes a 2 Vpp differential input at a 1.65 V common mode, and nulls its own offset at
start-up before it releases the first sample. The input switches are bootstrapped on both source
and drain, with a half-size dummy driven from the complementary bootstrapped phase, and the
sample is held by flipping the sampling capacitors around a folded-cascode OTA. The datasheet is
doc/datasheet.md.

## Getting started

Set up the machine once, then build everything and run the tests and the sign-off:

```
.ci/setup
make check
```

`make check` builds the co-simulation library of the calibration logic and the sampler's GDS,
runs the unit tests of the measurement code and the model, the logic benches, and then
`signoff run` on every configuration in signoff/. CI runs the same through `.ci/run`.

The machine image must carry the EDA tools (ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD,
KLayout, Magic, netgen), the IHP SG13G2 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under
`$FLOW_HOME`. `.ci/setup` installs the Debian packages that the scripts use (through sudo unless you are root) and
checks for the rest.

## Sign-off

The project needs `signoff`, the sign-off tool of the machine image. It runs the project's
benches at the corners of signoff/jewelholdfront.limits.toml, draws the mismatch samples, checks
the drawn sampler (DRC, LVS, extraction) and plants the faults of each configuration. Only its
last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason, and it is not a release.

| Configuration | Kind | Contents |
|---|---|---|
| signoff/jewelholdfront.toml | models | every row of the specification: hold, stability, start-up, model, logic and flow benches |
| signoff/sampler.toml | analog | the drawn sampler with its on-resistance row |

signoff/jewelholdfront.limits.toml is an unchanged copy of the locked limits and is never edited.

While you design, run one bench at one corner:

```
signoff sim signoff/jewelholdfront.toml hold --corner typical
```

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and sh_top.sp, the top level |
| benches/ | the ngspice decks of the sign-off benches, their measurement scripts, and block benches in benches/blocks/ |
| rtl/, tb/ | the calibration sequencer, its co-simulation wrapper, its self-checking bench and reset test |
| model/ | the error and noise model, its decks and its command bench |
| layout/ | sampler.py, which draws the sampler from the kit's parametric cells |
| flow/ | the stock OpenROAD flow configuration of the sequencer and its run script |
| tools/ | the script that writes benches/hold_loop.sp from cells/sh_top.sp |
| signoff/ | the locked limits copy, the configurations and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/, tests/fixtures/) |

Python scripts use the system Python 3 with NumPy. The layout script runs under `$PYTHON_EXE`,
which has the KLayout module.
