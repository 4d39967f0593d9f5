# tuttle-sizer

tuttle-sizer sizes, lays out and signs off an on-chip X-band test source in IHP SG13G2. The source is driven by the ATE at 4 to 6 GHz and delivers twice that frequency at -20 dBm to a phased-array receive channel. The circuit is a Gilbert cell that multiplies the input by itself, after an RC polyphase ring, with emitter followers at both ends and a bias and enable cell that switches it off between test bursts.

This release contains the sizer, which turns a specification into every device value of the four cells, the schematics rendered from those values, a check of the whole schematic in ngspice at the corners of the specification, an accuracy study of the sizer's predictions over 30 specification points, and the central cell `doubler_core` through layout, extraction and a core testbench. The layouts of the other cells and the full testbenches follow. Every item not built or not met is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make run` | sizes the default specification `specs/xband_source.toml` into `design/xband_source.toml`, prints the current, headroom and level tables, renders `cells/*.spice` and runs `tuttle check`, which ends with its verdict against the rows of the limits file |
| `make test` | runs the tests, generates the layout, runs the project layout checks, the accuracy study and the sign-off |

The package installs the command `tuttle` in `.venv/bin`:

| Command | What it does |
|---|---|
| `tuttle size [SPEC] [-o DESIGN]` | sizes a specification and writes the design file and its tables (`design/xband_source.tables.md`). The design file states the ATE drive that puts the LO at its target, which every testbench uses. A malformed specification is an error naming the key (exit status 2), a specification that cannot be met is refused with the bound that fails (exit status 1), and a prediction that does not converge is reported as such (exit status 3). Nothing is written in these cases |
| `tuttle size [SPEC] --loads FIRST LAST STEP` | sizes the specification at each DUT load of the range, writes nothing, and prints each verdict and the spans of accepted loads |
| `tuttle render [DESIGN] [FOLDER]` | renders every cell from the design file, and the core testbench `benches/core_tran.sp` (into FOLDER when one is given) with the drive and load that the design file states |
| `tuttle check [-j N]` | simulates the xband_source schematic at the five corners of the specification and at 4, 5 and 6 GHz, and prints predicted against simulated output power, LO level, conversion gain, mixer swing, supply current and largest VCE. The misses of the sizer's own aims are listed apart and do not set the exit status. It ends with one line for each row of the limits file: the bound, the worst simulated value with its corner and fin, and pass or fail, or the bench that will judge a row that it does not simulate. It exits with status 1 when a row that it simulates is missed or cannot be judged, and with status 2 when the specification or the limits file cannot be used |
| `tuttle check --errors [-j N]` | sizes the default specification and five study points, simulates each at the five corners and three frequencies, and writes the largest pout, gain and supply-current errors of the sizer at each corner to `src/tuttle/data/prediction_errors.toml`, from which the sizer takes its margins on the pout, gain and ion rows |
| `tuttle mismatch [--simulate] [--study] [-j N]` | prints the mismatch budget of `doubler_core`: the kit's sigma of each device, what one sigma moves, the fin residue that it leaves at the core outputs, their root sum of squares and the median of the worst of 40 samples as hd1. `--simulate` adds one run for each device at +1 sigma and 40 drawn samples on the schematic, and `--study` sizes and simulates the variants of the core that `doc/mismatch.md` compares |
| `tuttle study [FILE] [-j N] [--doc DOC]` | sizes, renders and simulates each point of a study file (default `tests/cases/sweep30.csv`) at the typical corner and compares the predicted conversion gain and DUT swing with the simulated ones. A bad study file is an error naming the line and column (exit status 2). It exits with status 1 when fewer than 24 of 30 points (80 %) hold both figures within 1.5 dB |

`doc/sizer.md` describes the circuit, the sizing rules, the predictions and the check results, `doc/accuracy.md` the accuracy study and `doc/mismatch.md` the mismatch budget, the study of its levers and the core mismatch row.

Both commands create `.venv` with Python 3.11 and install the package on first use. `.ci/run` also installs the Debian packages that the flow calls and then runs `make test`.

## Tools

The sign-off is `signoff run signoff/xband_source.toml`, the tool that the project needs for DRC, LVS, extraction and the specification over corners. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` fails unless the sign-off ends on SIGNOFF PASS or SIGNOFF OPEN.

| Tool | Use | Source |
|---|---|---|
| `signoff` | sign-off command | machine image (no registry serves it) |
| ngspice 45 | simulation, with the kit's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` | machine image |
| Magic 8.3.629, netgen 1.5.321 | extraction and LVS, called by `signoff` | machine image |
| KLayout 0.30 | PCells of the kit (library SG13_dev) and the layout generator | Debian package `klayout`, installed by `.ci/run` when missing |
| IHP SG13G2 PDK | models, PCells and rule decks | machine image, under `$PDK_ROOT/ihp-sg13g2` |

Debian also serves ngspice (44.2) and netgen (as `netgen-lvs`, 1.5.133), but at older versions than the machine image, and it serves no Magic. The sign-off is set up with the builds of the machine image, so `.ci/run` uses those and stops with a message when one is missing. The Python packages (numpy, scipy, sympy, jinja2, spicelib, the `klayout` module, laygo2, pyyaml and pytest) come from PyPI into `.venv`. `tuttle.ngspice` starts ngspice itself rather than through spicelib, because the spicelib runner fixes the executable at import, takes no environment and adds its own raw-file switch, while each run here needs PDK, PDK_ROOT and one thread set in its environment.

## Layout

`make layout` writes `build/gds/doubler_core.gds`. The PCells are instantiated by `klayout -zz` with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, placed with laygo2 and written through klayout.db. The generator rates every wire and via array for the branch currents of the design file at the strongest corner, with 1.5 times margin on the DC current densities of the kit's technology LEF, and writes the table to `build/layout/current_density.md`. `doc/layout_report.md` describes the floorplan, states which tool performed each step and gives the current-density and capacitance-balance tables. GDS files are not committed.

The layout checks of the project (`python -m tuttle.layout.checks`) print one line for each check:

| Check | Passes when |
|---|---|
| `guard_ring` | a closed ptap ring surrounds every quad and transconductor device, each side holds contacts under Metal1 between its inner corners with no gap above 1 um, and the Metal1 over the ring forms a closed loop |
| `centroid` | the LOP and LON halves of the quad share their centroid, and XQ3 with XQ4, XQ5 with XQ6 and XQ1 with XQ2 are each centred on their own, within one placement grid step |
| `matched_groups` | the units of the quad and of the transconductor pair are instances of one cell on the array pitch, with the same orientations in every device, and a dummy of the same cell one pitch beyond each row end |
| `wide_space` | no Metal1 to Metal5 line lies closer to a wide line than the kit's rules M1.e, M1.f, Mn.e and Mn.f allow where their parallel run is longer than the rule's |

The kit's KLayout deck, as the sign-off runs it, lets a wide line shield its own neighbour in these rules and passes a 0.215 um Metal2 space beside an emitter pin, so `wide_space` measures the spaces without shielding.

`python -m tuttle.layout.balance NETLIST` prints the capacitance of each side of every differential pair of an extracted `doubler_core` and the couplings that differ from their mirror image.

## VCE checker

`python -m tuttle.vce NETLIST DATA [--limit V]` lists every npn13G2 of a netlist with its multiplier, its collector and emitter nets and its largest VCE over an ngspice raw file, and prints `vce_max_v`. Without arguments it runs as a sign-off post step: it reads the run's deck in `SIGNOFF_DIR`, which must include `SIGNOFF_NETLIST`, and `vce.raw` beside it. The core testbench writes `vce.raw`, and the project row `core_vce` holds its largest VCE to 1.5 V on the extracted core at five corners. The project row `out_hd1_mc` holds hd1 at the core outputs to at least 26 dBc in each of 40 fixed-seed mismatch samples at tt. A netlist without npn13G2, a device whose nets are missing from the data, and data that cannot be parsed are errors, and no figure is printed.

## Repository

| Path | Contents |
|---|---|
| `specs/` | specifications read by the sizer |
| `design/` | device values and sizing tables, generated by `tuttle size` |
| `src/tuttle/` | the Python package: `kit` (model-card reader), `equations`, `targets`, `spec`, `devices`, `size`, `chain`, `report`, `netlist` with its templates, `ngspice`, `measure`, `vce`, `check`, `study`, `mismatch`, `characterise` and `layout` |
| `src/tuttle/data/` | HV MOS figures for the sizer, generated by `python -m tuttle.characterise`, and the prediction errors at the corners, generated by `tuttle check --errors` |
| `cells/` | generated schematics, committed with the name of their generator |
| `benches/` | sign-off testbenches, generated by `tuttle render` |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest, with its own inputs in `tests/cases/` (the study points `sweep30.csv` and their generator `sweep30.py` among them) |
| `tests/faults/` | patches of the planted layout faults, applied by the sign-off to a copy of the project |
| `tests/fixtures/` | files written by other programs and read by the tests, with their origin |
| `doc/` | design review, sizer report, accuracy study, mismatch study, layout report and core testbench report |
