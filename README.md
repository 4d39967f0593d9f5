# tuttle-sizer

tuttle-sizer sizes, lays out and signs off an on-chip X-band test source in IHP SG13G2. The source is driven by the ATE at 4 to 6 GHz and delivers twice that frequency at -20 dBm to a phased-array receive channel. The circuit is a Gilbert cell that multiplies the input by itself, after an RC polyphase ring, with emitter followers at both ends and a bias and enable cell that switches it off between test bursts.

This release contains the central cell `doubler_core` with starting values from the thesis, its generated schematic, its layout and a core testbench on the extracted netlist. The other cells, the sizer and the full testbenches follow. Every item not built or not met is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make run` | renders `cells/doubler_core.spice` from `design/xband_source.toml` and simulates the core testbench at the typical corner, printing the figures |
| `make test` | runs the tests, generates the layout, runs the project layout checks and the sign-off |

Both commands create `.venv` with Python 3.11 and install the package on first use. `.ci/run` also installs the Debian packages that the flow calls and then runs `make test`.

## Tools

The following tools must be on the machine. They are not served by a package registry and come with the machine image.

| Tool | Use |
|---|---|
| `signoff` | sign-off command: DRC, LVS, extraction and the specification over corners |
| ngspice | simulation, with the kit's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` |
| KLayout | PCells of the kit (library SG13_dev) and the layout generator |
| Magic, netgen | extraction and LVS, called by `signoff` |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |

The sign-off is `signoff run signoff/xband_source.toml`. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

`make layout` writes `build/gds/doubler_core.gds`. The PCells are instantiated by `klayout -zz` with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, placed with laygo2 and written through klayout.db. `doc/layout_report.md` states which tool performed each step. GDS files are not committed.

The layout checks of the project (`python -m tuttle.layout.checks`) confirm that every device instance carries its role, that a closed ptap guard ring with contacts under Metal1 on all four sides surrounds every quad and transconductor device, and that the two quad groups have units of one size whose centroids coincide within one placement grid step, with a dummy next to each end of every quad row.

## Repository

| Path | Contents |
|---|---|
| `design/` | device values (starting values in this release) |
| `src/tuttle/` | the Python package with templates, netlist rendering, measurement and layout |
| `cells/` | generated schematics, committed with the name of their generator |
| `benches/` | sign-off testbenches |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest, with `tests/cases/` for own inputs and `tests/fixtures/` for files from elsewhere |
| `doc/` | design review, layout report and run times |
