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
| `gimsize lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB [WIDTH]` | a quantity at a bias point, of one finger of WIDTH um (10 unless given) |
| `gimsize gmid DEVICE CORNER TEMP QUANTITY L GMID VDS VSB [WIDTH]` | a quantity at a gm/ID, above the gm/ID peak, of one finger of WIDTH um |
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
| `bin/gimsize size` | the main job: builds the ten gm/ID tables that sizing reads (about 2 minutes on two cores, with progress), then sizes the two-stage op-amp from `specs/two_stage_opamp.tcl` and prints the report |
| `make test` | builds the netlists, layouts and tables it needs and runs the Tcl and Python tests; `.ci/run` calls it |

The report of `bin/gimsize size` on the committed specification, as this release's code printed it (`taskset -c 2 bin/gimsize --jobs 1 size` on the tables that `make tables` built):

```
two_stage_opamp: sized from two_stage_opamp.tcl

  gm1 175.7 uS from GBW 11 MHz and Cc 2.54 pF at slow_hot; tail 7 units
  output gm/ID 9.86 for the second pole, above the design's 8.0
  second pole 56.3 MHz at fast_cold (gm_out 1895 uS, C1 101 fF)
  zero at 0.49 of the second pole, RZ l 14.08 um: least margin 69.0 deg at ss, 3.0 V, 125 C, bcs, gain above the zero up to 0.80

device   W (um) L (um)   ng   ID (uA)   gm/ID          gm tt    gm slow_hot   gm fast_cold
------------------------------------------------------------------------------------------
MB1        4.02   2.00    2     10.00    5.99        59.9 uS        47.7 uS        70.1 uS
MB2        4.02   2.00    2     10.45    5.91        61.8 uS        48.8 uS        73.0 uS
MB3       20.16   2.00    2     10.45    6.87        71.8 uS        57.2 uS        85.9 uS
MN3       11.16   6.00    2     18.24    4.42        80.7 uS        63.6 uS        95.1 uS
MN4       11.16   6.00    2     18.19    4.43        80.5 uS        63.4 uS        94.8 uS
MN7       18.00   0.50    3     88.43    9.36       828.0 uS       660.5 uS       962.5 uS
MN9        8.24  10.00    2     10.48    3.92        41.1 uS        32.2 uS        48.7 uS
MN12       2.01   2.00    1      5.08    5.97        30.3 uS        24.0 uS        35.8 uS
MN13       0.94   0.50    1      5.24    9.14        47.9 uS        36.0 uS        61.3 uS
MN14       1.53   1.00    1      5.24    7.78        40.8 uS        31.5 uS        50.2 uS
MN17       4.12  10.00    1      5.25    3.92        20.6 uS        16.1 uS        24.4 uS
MNC        1.53   1.00    1      5.94    7.41        44.0 uS        34.4 uS        52.6 uS
MP1      160.00   2.00   16     18.24   12.57       229.4 uS       183.5 uS       286.8 uS
MP2      160.00   2.00   16     18.27   12.57       229.7 uS       183.6 uS       287.2 uS
MP5       70.56   2.00    7     36.49    6.87       250.6 uS       198.8 uS       300.6 uS
MP6       80.00   0.50    8     88.43    9.33       824.7 uS       687.3 uS       932.8 uS
MP8       20.16   2.00    2     10.44    6.87        71.7 uS        57.1 uS        85.8 uS
MP10       5.26   0.50    1      5.08    9.80        49.8 uS        40.8 uS        57.8 uS
MP11       6.58   1.00    1      5.08    8.07        41.0 uS        33.3 uS        48.7 uS
MP15      10.08   2.00    1      5.24    6.87        36.0 uS        28.6 uS        43.1 uS
MP16      10.08   2.00    1      5.25    6.87        36.1 uS        28.7 uS        43.2 uS
MPC        6.58   1.00    1      4.50    8.53        38.4 uS        30.3 uS        47.4 uS
RZ         1.00  14.08       rppd
Cc        17.50  17.50       cmim units of this size, C1 to C5

figure                             limit                      tt   slow_hot  fast_cold
--------------------------------------------------------------------------------------
DC gain (dB)                       >= 70                   91.38      89.61      91.99
unity-gain frequency (MHz)         >= 10                   18.02      12.68      25.06
gm1/(2 pi Cc) (MHz), not the UGF                           15.82       11.5      21.97
phase margin (deg)                 >= 60, aim 68.0         79.47      81.56      70.98
slew rate (V/us)                   >= 5                    15.79      14.12      17.87
supply current (uA)                <= 200                  171.4      171.2      170.7
offset, 3 sigma (mV)               >= -3 <= 3              1.936      1.929      1.861
noise at 10kHz (nV/rtHz)           <= 40 (stretch)         28.45      35.98      22.17

phase margin at 9 crossings, aim 68: least 69.00 deg at ss, 3.0 V, 125 C, bcs
crossing                gain (dB)  UGF (MHz)   pm (deg)
-------------------------------------------------------
ff_3.0V_125C_bcs            86.98      14.41      70.16
ff_3.3V_125C_bcs            87.23      14.83      70.12
ff_3.6V_125C_bcs            87.22      14.87      70.31
ss_3.0V_125C_bcs            89.61      13.86      69.00
ss_3.3V_125C_bcs            89.67      13.87      70.04
ss_3.6V_125C_bcs            89.81      14.19      69.75
tt_3.0V_125C_bcs            88.30      14.08      69.65
tt_3.3V_125C_bcs            88.50      14.36      70.06
tt_3.6V_125C_bcs            88.59      14.53      70.01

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

`.ci/run` prints the time of each step. In a fresh clone of this release's code (commit ab1f99b, before the documents were brought up to date) held to 2 cores (`taskset -c 4,5`), with an empty HOME and the machine's other cores busy with other runs, it gave:

| step | time |
|---|---|
| install (the venv) | 9 s |
| `make tables` (ten tables, two jobs) | 134 s |
| `make sizing sizing-check` (three blocks, each sized twice) | 57 s |
| `make netlists layout antenna` | 7 s |
| `make test` (Tcl and Python at once; 828 passed, 2 listed misses) | 196 s |
| `signoff run signoff/two_stage_opamp.toml`, faults included | 81 s |
| `signoff run signoff/autozero_amp.toml`, on the schematic's netlist, faults included | 548 s |
| `make check` (tables, the gm/ID draw, predictions and the auto-zero check against ngspice) | 162 s |
| `.ci/run` in all | 1194 s |

A sizing now takes 9 to 15 s against about 3 s before the crossings and the finger widths, because every device is predicted at nine crossings besides the three corners and each lookup blends up to 64 grid points, so the sizing line is near its minute.
