# verlay

verlay is a Python library of layout primitives for the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd). Each primitive draws its layout with klayout.db on top of the kit's SG13_dev PCells and writes its own SPICE subcircuit, so that LVS compares two separate descriptions. The library is proved by one channel of an active-electrode neural recording array: a PMOS cascode pre-amplifier per row and, per column, a shared NMOS current source and a current conveyor.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into build/ and signs them off with `signoff run`, the primitives (signoff/primitives.toml) and then the channel (signoff/channel.toml) |
| `make test` | runs the unit tests, then the same build and sign-off (this is what CI runs) |

Both set up what they need first (a venv in .venv with the packages of pyproject.toml). `make build` builds the views alone, and `python -m verlay.build CELL` builds one sweep point of design/sweeps.toml into build/gds/CELL.gds and build/spice/CELL.spice. `python -m verlay.blocks` writes the channel's schematics (preamp, bias, conveyor and channel) into build/spice/ from design/channel.toml. `make images` renders the pictures of doc/primitives.rst from the built layouts into doc/images/, where they are committed. `make long` runs the channel's long testbench forms in signoff/channel_long.toml (the leakage onto the servo's integrator at fast, 70 C and 3.6 V, the 20 ns stress cases of settle, the reconstruction over 20 frames at the three corners, and six runs of 25 frames with white noise at tt), compares the noisy run's samples with the noise testbench's prediction, and draws doc/images/recon.png; it takes about 9 core-hours and is not part of CI.

## Tools

The project needs, on PATH, the sign-off command `signoff` and the tools it drives (KLayout, Magic, Netgen and ngspice), with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `python3` (3.11 or later), which runs the testbenches' measurement scripts (verlay/measure, standard library only). Only a sign-off whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on signoff/pending, which is not a sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| verlay/ | kit access, the device layer (devices.py, arrange.py, route.py, spice.py), primitives/, blocks/ (the channel's cells), and measure/ (figures computed from what a testbench writes) |
| design/sweeps.toml | the primitive sweep points that CI builds and signs off |
| design/channel.toml | the channel's sizes, the only source of them |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, the locked limits copied unchanged, and pending, the list of what is not built or not met |
| tests/ | unit tests, tests/cases (our own inputs), tests/fixtures (files from elsewhere) and tests/faults (planted faults) |
| doc/ | design notes (design.rst for the channel), the primitives' datasheet (primitives.rst), the design review, and doc/runs (the small decks and scripts behind figures quoted in the notes) |

Built files go to build/, which is not committed.
