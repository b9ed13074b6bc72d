# gimsize

gimsize is a Tcl sizing tool for xschem users on IHP SG13G2. It builds gm/ID tables of `sg13_hv_nmos` and `sg13_hv_pmos` from ngspice sweeps at 3.3 V over the corners of `cornerMOShv.lib`, sizes analog blocks from those tables and from the auto-zero equations, writes the sizes into xschem schematics, and runs the xschem testbenches under CACE, or plain ngspice where CACE cannot serve.

Two blocks prove the tool: a plain two-stage op-amp (`two_stage_opamp`) and an auto-zeroed baseband amplifier for a wake-up receiver (`autozero_amp`). Each is laid out, clean in DRC and LVS, and simulated again after extraction.

This release holds the two-stage op-amp, sized by hand from ngspice operating points (`doc/two_stage_opamp.md`), with its schematic, testbenches, KLayout layout, LEF and sign-off, and the first part of gimsize: the gm/ID tables of both devices with their lookups, charts and export (`doc/tables.md`). Sizing from the tables, the auto-zeroed amplifier and the CACE datasheets come next, and stand in `signoff/pending` until they are built.

## gimsize

`bin/gimsize` is the command line, and `package require gimsize` loads the same package in tclsh (with the project folder on `auto_path`) or in the xschem console (the project's `xschemrc` adds it).

| command | what it does |
|---|---|
| `gimsize tables DEVICE CORNER TEMP` | builds one table in `build/tables`, unless one built on the present models exists |
| `gimsize tables --sizing` | the six tables that sizing reads (`make tables`) |
| `gimsize lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB` | a quantity at a bias point |
| `gimsize gmid DEVICE CORNER TEMP QUANTITY L GMID VDS VSB` | a quantity at a gm/ID, above the gm/ID peak |
| `gimsize chart DEVICE CORNER TEMP` | the gm/ID charts as SVG in `build/charts` |
| `gimsize export DEVICE CORNER TEMP [FILE]` | a table as CSV |

`--jobs N` (before the command) sets how many ngspice runs go at once, one thread each; the default is the machine's cores.

## Set-up

On a fresh machine two commands do all set-up:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, netlists the schematics and testbenches, draws the layouts, runs the antenna deck and signs off every block |
| `make test` | runs the Tcl and Python tests; `.ci/run` calls it |

`.ci/run` does what CI does: it installs what the project uses, builds the gm/ID tables that sizing reads (`make tables`), the netlists and the layouts from source, runs the kit's antenna deck on every layout (`make antenna`), runs `make test` and the checks of the tables against ngspice (`make check`), runs `signoff run` whole on every block, and prints `signoff/pending`.

A bench also runs alone in plain ngspice at tt, for example `make plain BENCH=offset SEED=7` (`BLOCK` defaults to `two_stage_opamp`). The run folder is `build/plain/BLOCK/BENCH_SEED`. A deck carries no seed of its own: `signoff` gives each mismatch sample its seed, and the plain runner gives `SEED` (1 unless set).

## Tools

| tool | used for |
|---|---|
| xschem | schematics, symbols and testbenches, netlisted in batch |
| ngspice | every simulation, one thread each run |
| KLayout | layouts, drawn by Python scripts with the kit's SG13_dev PCells |
| Magic, netgen | extraction and LVS, run by `signoff` |
| the kit's KLayout DRC runner | antenna rules only (`make antenna`), because `signoff` does not run them |
| `signoff` | the project's sign-off command (`signoff help`) |
| tclsh 8.6 | gimsize and the deck script |
| gnuplot | the gm/ID charts; Debian's `gnuplot-nox`, installed by `.ci/run` |
| Python 3 with NumPy and pytest | checks and their tests, in `build/venv` |

pytest is not on the machine, so `.ci/run` installs it with NumPy into a virtual environment under `build/`.

The kit is ihp-sg13g2 under `PDK_ROOT` (`/opt/pdk` here). The machine's default `PDK` is sky130A, so the Makefile, the project's `xschemrc` and every script set `PDK=ihp-sg13g2` where ngspice reads the kit's `.spiceinit`.

## Sign-off

`signoff run signoff/NAME.toml` judges each block: DRC and LVS of the layout, extraction, every row of the locked specification over its corners and mismatch samples on the extracted netlist, the LEF, and the committed views. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which gives each open item with its figure and the reason. No release is cut while that list holds a row.

Each `signoff/NAME.toml` includes the locked `signoff/NAME.limits.toml`, which is a copy of the locked specification and is never edited.

## Tree

| folder | contents |
|---|---|
| `bin/`, `gimsize/` | the gimsize command and its Tcl package |
| `design/` | schematics and symbols of the blocks |
| `benches/BLOCK/` | xschem testbenches of each block, written as CACE templates |
| `scripts/` | the script that turns a bench's netlist into a plain ngspice deck, and the plain runner |
| `checks/` | the project's own checks: the kit's antenna deck, and the tables against ngspice |
| `sizing/` | operating-point decks of the hand sizing, and small study decks |
| `layout/` | KLayout Python layout scripts |
| `lef/` | committed LEF abstracts |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | block descriptions, sizing notes and the design review table |
| `tests/` | tests; `cases/` holds inputs written here, `fixtures/` files from elsewhere, `faults/` planted faults |

## Run times

`.ci/run` prints the time of each step. In a fresh clone held to 2 cores (`taskset -c 4,5`), with an empty HOME and `gnuplot-nox` not yet installed, it gave:

| step | time |
|---|---|
| install (`gnuplot-nox` and the venv) | 13 s |
| `make tables` (six tables, two jobs) | 53 s |
| `make netlists layout antenna` | 6 s |
| `make test` | 50 s |
| `make check` (tables against ngspice) | 24 s |
| `signoff run signoff/two_stage_opamp.toml` | 57 s |
| `.ci/run` in all | 203 s |
