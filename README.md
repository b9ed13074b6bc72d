# gimsize

gimsize is a Tcl sizing tool for xschem users on IHP SG13G2. It builds gm/ID tables of `sg13_hv_nmos` and `sg13_hv_pmos` from ngspice sweeps at 3.3 V over the corners of `cornerMOShv.lib`, sizes analog blocks from those tables and from the auto-zero equations, writes the sizes into xschem schematics, and runs the xschem testbenches under CACE, or plain ngspice where CACE cannot serve.

Two blocks prove the tool: a plain two-stage op-amp (`two_stage_opamp`) and an auto-zeroed baseband amplifier for a wake-up receiver (`autozero_amp`). Each is laid out, clean in DRC and LVS, and simulated again after extraction.

This release holds the two-stage op-amp as gimsize sizes it from its gm/ID tables (`doc/sizing.md`, `doc/two_stage_opamp.md`), with its schematic, testbenches, KLayout layout, LEF and sign-off, and gimsize itself: the gm/ID tables of both devices with their lookups, charts and export (`doc/tables.md`), the sizing of the two-stage topology from a specification file with its predictions at every corner, and the commands that write the sizes into the schematic and check it against a fresh sizing. It also holds the auto-zeroed amplifier as gimsize sizes it from the tables and the auto-zero equations (`doc/autozero_amp.md`): its schematics with the VREF buffer and clock generator, its amplify and cycle benches, and its sign-off on the schematic's netlist with two planted faults. Its layout, supply and noise benches, views and the CACE datasheets come next, and stand in `signoff/pending` until they are built.

## gimsize

`bin/gimsize` is the command line, and `package require gimsize` loads the same package in tclsh (with the project folder on `auto_path`) or in the xschem console (the project's `xschemrc` adds it).

| command | what it does |
|---|---|
| `gimsize tables DEVICE CORNER TEMP` | builds one table in `build/tables`, unless one built on the present models exists |
| `gimsize tables --sizing` | the ten tables that sizing reads (`make tables`) |
| `gimsize lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB` | a quantity at a bias point |
| `gimsize gmid DEVICE CORNER TEMP QUANTITY L GMID VDS VSB` | a quantity at a gm/ID, above the gm/ID peak |
| `gimsize chart DEVICE CORNER TEMP` | the gm/ID charts as SVG in `build/charts` |
| `gimsize export DEVICE CORNER TEMP [FILE]` | a table as CSV |
| `gimsize size [SPEC]` | sizes a block from its specification file (`specs/two_stage_opamp.tcl` by default), builds any table it needs first, writes `build/sizing/BLOCK.sizes` and `BLOCK.predict` (for the auto-zeroed amplifier one sizes file for each cell, the buffer's included), and prints the report below |
| `gimsize write SIZES [SCHEMATIC]` | sets W, L and ng of the sizes file's instances in the schematic, through a temporary file |
| `gimsize check SPEC` | sizes again and fails where the committed schematic differs by more than 1% |

`--jobs N` (before the command) sets how many ngspice runs go at once, one thread each; the default is the machine's cores. In xschem, the menu gimsize > Size from specification sizes the open schematic from `specs/NAME.tcl` and reloads it.

## Set-up

On a fresh machine two commands do all set-up:

| command | what it does |
|---|---|
| `bin/gimsize size` | the main job: builds the ten gm/ID tables that sizing reads (about 3 minutes on two cores, with progress), then sizes the two-stage op-amp from `specs/two_stage_opamp.tcl` and prints the report |
| `make test` | builds the netlists, layouts and tables it needs and runs the Tcl and Python tests; `.ci/run` calls it |

The report of `bin/gimsize size` on the committed specification:

```
two_stage_opamp: sized from two_stage_opamp.tcl

  gm1 175.7 uS from GBW 11 MHz and Cc 2.54 pF at slow_hot; tail 7 units
  output gm/ID 9.16 for the second pole, above the design's 8.0
  second pole 56.3 MHz at fast_cold (gm_out 1887 uS, C1 96 fF)
  zero at 0.50 of the second pole, RZ l 13.86 um: least margin 69.5 deg, gain above the zero up to 0.73

device   W (um) L (um)   ng   ID (uA)   gm/ID          gm tt    gm slow_hot   gm fast_cold
------------------------------------------------------------------------------------------
MB1        3.98   2.00    2     10.00    6.00        60.0 uS        48.3 uS        69.1 uS
MB2        3.98   2.00    2     10.39    5.93        61.6 uS        49.2 uS        71.7 uS
MB3       20.16   2.00    2     10.39    6.89        71.5 uS        57.1 uS        85.5 uS
MN3       11.00   6.00    2     18.14    4.43        80.4 uS        63.5 uS        94.6 uS
MN4       11.00   6.00    2     18.09    4.44        80.2 uS        63.3 uS        94.4 uS
MN7       18.00   0.50    3     86.34    9.32       804.4 uS       626.1 uS       970.1 uS
MN9        4.00  10.00    1      5.21    3.93        20.5 uS        16.0 uS        24.2 uS
MN12       1.99   2.00    1      5.07    5.98        30.3 uS        24.2 uS        35.2 uS
MN13       1.20   0.50    1      5.21    9.61        50.1 uS        39.8 uS        58.7 uS
MN14       1.78   1.00    1      5.21    7.83        40.8 uS        33.0 uS        47.0 uS
MN17       4.00  10.00    1      5.22    3.93        20.5 uS        16.1 uS        24.3 uS
MNC        0.89   1.00    1      2.92    7.50        21.9 uS        17.4 uS        25.6 uS
MP1      160.00   2.00   16     18.95   11.72       222.2 uS       178.4 uS       267.5 uS
MP2      160.00   2.00   16     18.97   11.72       222.4 uS       178.6 uS       267.8 uS
MP5       70.56   2.00    7     36.28    6.88       249.8 uS       198.4 uS       299.1 uS
MP6       70.00   0.50    7     86.34    8.93       771.4 uS       620.7 uS       917.1 uS
MP8       10.08   2.00    1      5.19    6.89        35.7 uS        28.5 uS        42.7 uS
MP10       4.67   0.50    1      5.07    9.35        47.4 uS        39.0 uS        54.7 uS
MP11       6.62   1.00    1      5.07    7.87        39.8 uS        32.6 uS        46.6 uS
MP15      10.08   2.00    1      5.21    6.89        35.9 uS        28.6 uS        42.9 uS
MP16      10.08   2.00    1      5.22    6.88        36.0 uS        28.7 uS        43.0 uS
MPC        3.31   1.00    1      2.27    8.23        18.7 uS        15.5 uS        21.5 uS
RZ         1.00  13.86       rppd
Cc        17.50  17.50       cmim units of this size, C1 to C5

figure                             limit                      tt   slow_hot  fast_cold
--------------------------------------------------------------------------------------
DC gain (dB)                       >= 70                   93.07      91.24      93.63
unity-gain frequency (MHz)         >= 10                   17.55       12.3      23.66
gm1/(2 pi Cc) (MHz), not the UGF                           15.32      11.19      20.49
phase margin (deg)                 >= 60, aim 68.0         76.15      78.41      69.52
slew rate (V/us)                   >= 5                     15.7      14.07      17.72
supply current (uA)                <= 200                  163.7      158.7      170.2
offset, 3 sigma (mV)               >= -3 <= 3              1.898      1.887      1.869
noise at 10kHz (nV/rtHz)           <= 40 (stretch)         23.45      29.46      18.75

sizes: build/sizing/two_stage_opamp.sizes
predictions: build/sizing/two_stage_opamp.predict
```

`make` runs the whole flow: tables, sizing, netlists, layouts, the antenna deck and `signoff run` on every block. `.ci/run` does what CI does: it installs what the project uses, builds the tables (`make tables`), sizes every block and holds the committed schematics to the sizing (`make sizing sizing-check`), builds the netlists and layouts from source, runs the kit's antenna deck on every layout (`make antenna`), runs `make test`, runs `signoff run` whole on every block, then runs the checks against ngspice (`make check`: the tables, and gimsize's predictions against the schematic and the extracted figures), and prints `signoff/pending`.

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
| `specs/` | specification files that gimsize sizes a block from |
| `design/` | schematics and symbols of the blocks |
| `benches/BLOCK/` | xschem testbenches of each block, written as CACE templates |
| `scripts/` | the script that turns a bench's netlist into a plain ngspice deck, and the plain runner |
| `checks/` | the project's own checks: the kit's antenna deck, the tables against ngspice, and gimsize's predictions against ngspice |
| `sizing/` | operating-point decks of the hand sizing, and small study decks |
| `layout/` | KLayout Python layout scripts |
| `lef/` | committed LEF abstracts |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | block descriptions, sizing notes and the design review table |
| `tests/` | tests; `cases/` holds inputs written here, `fixtures/` files from elsewhere, `faults/` planted faults |

## Run times

`.ci/run` prints the time of each step. In a fresh clone held to 2 cores (`taskset -c 4,5`), with an empty HOME, it gave:

| step | time |
|---|---|
| install (the venv) | 12 s |
| `make tables` (six tables, two jobs) | 94 s |
| `make sizing sizing-check` | 11 s |
| `make netlists layout antenna` | 6 s |
| `make test` (Tcl and Python at once) | 112 s |
| `signoff run signoff/two_stage_opamp.toml`, faults included | 65 s |
| `make check` (tables and predictions against ngspice) | 63 s |
| `.ci/run` in all | 363 s |
