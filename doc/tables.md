# gm/ID tables

gimsize sizes devices from tables of the kit's 3.3 V devices, `sg13_hv_nmos` and `sg13_hv_pmos`. A table holds, for one device, corner of `cornerMOShv.lib` and temperature, the PSP operating point of a single-finger device over a grid of finger width, length, VSB, VDS and VGS. Every point comes from ngspice, and a lookup between points interpolates, so that sizing never runs a simulation of its own. Sizing reads ten tables, both devices at tt 27 C, ss 125 C, ff -40 C, tt 125 C and ff 125 C (the last two for the phase margin at the corner crossings, `doc/sizing.md`).

## Grid

| axis | values | points |
|---|---|---|
| finger width | 0.5, 1, 3, 10 um (NMOS); 0.5, 1, 10 um (PMOS) | 4, 3 |
| L | 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um | 9 |
| VSB | 0 to 2 V in 0.5 V steps | 5 |
| VDS | 0, 25 mV, then 0.1 to 3.3 V in 0.1 V steps | 35 |
| VGS | 0 to 3.3 V in 25 mV steps | 133 |

The grid is set in `gimsize/grid.tcl`. The extra VDS point of 25 mV serves switches, which sit near VDS = 0.

The finger widths are there because the card's narrow-width terms do not follow W scaling. In ngspice runs made for the width axis (ID per um at a fixed gm/ID against a 10 um finger, VDS 1.65 V), a 1 um NMOS finger carried 2.16 times the current per um of a 10 um one at ff -40 C, L 1 um, and 1.5, 2 and 3 um fingers carried 1.61, 1.34 and 1.16 times, so the dependence is neither linear in 1/W nor smooth (at L 0.45 um it stays near 1.8 from 1 to 3 um and drops to 1.2 at 5 um). The PMOS moved by 10% at most down to 1 um. Blended in 1/W between the widths of the grid, the same runs were within 10.5% of ngspice for NMOS fingers of 0.5 to 10 um (the worst at 1.25 um) and within 3% for the PMOS, against up to 2.2 times with 10 um fingers alone.

Each length and VSB is one ngspice deck (`gimsize::tables::deck`), so a table takes 45 runs. A deck holds one device of each finger width between the same four nodes, so that one DC analysis serves every width: it sweeps VG inside VD, then sweeps VG again at VDS 25 mV, and writes every quantity of every device to a binary raw file (`set filetype=binary`, `write`). A deck of four devices took 0.48 s, against 0.20 s for one device written as text, because the DC solution costs less than writing the text. ngspice runs with one thread, and `--jobs` runs that many decks at once. The PMOS decks sweep negative voltages. The table stores the PMOS biases as magnitudes, and PSP reports ID, gm and the other quantities of a PMOS in the same sense as those of an NMOS, so that a PMOS table reads like an NMOS one.

## Quantities

Each quantity is an ngspice expression of the PSP operating-point parameters of the device (`gimsize::tables::expressions`).

| quantity | unit | from PSP | meaning |
|---|---|---|---|
| id | A | ids | drain current |
| gm | S | gm | transconductance |
| gds | S | gds | output conductance |
| gmb | S | gmb | bulk transconductance |
| cgg | F | cgg + cgsol + cgdol + lp_cgbov | gate capacitance with the gate-source, gate-drain and gate-bulk overlaps |
| cgd | F | cgd + cgdol | gate-drain capacitance with its overlap |
| cgs | F | cgs + cgsol | gate-source capacitance with its overlap |
| cdb | F | cdd + cjd - cgd | drain capacitance with the drain junction, less the gate-drain part |
| vth | V | vth | threshold voltage with back bias and drain bias |
| vdsat | V | vdss | drain saturation voltage |
| sid | A^2/Hz | sid | white noise current spectral density |
| sfl | A^2/Hz | sfl | flicker noise current spectral density at 1 Hz |
| fug | Hz | fug | unity-gain frequency as PSP gives it |
| cdg | F | cdg + cgdol | drain charge against gate voltage, with the gate-drain overlap |
| cdd | F | cdd + cgdol | drain self capacitance with the gate-drain overlap, without the drain junction |
| cds | F | cds | drain charge against source voltage |
| csg | F | csg + cgsol | source charge against gate voltage, with the gate-source overlap |
| csd | F | csd | source charge against drain voltage |
| css | F | css + cgsol | source self capacitance with the gate-source overlap, without the source junction |
| cjd | F | cjd | drain junction capacitance |
| cjs | F | cjs | source junction capacitance |

cdg to css are the drain and source rows of the device's charge matrix with the overlaps, and cjd and cjs are the junctions, kept apart. The matrix is not reciprocal, so cdg differs from cgd. PSP gives cXY = -dQX/dVY where X and Y differ and cXX = dQX/dVX. So cdg, cdd, csg and css are positive, cds is negative, and csd is close to zero in saturation and negative near VDS = 0. A capacitance keeps its sign when charge and voltage both change sign, so PSP reports the same signs for a PMOS, and the PMOS tables hold the device's own capacitances as PSP gives them, not magnitudes. Because cdd and cgd both hold the gate-drain overlap, the stored cdb equals cdd + cjd - cgd of the stored quantities. cds is negative at every point, so a lookup blends it plainly rather than as a logarithm (see Accuracy).

A lookup also gives quantities made from these:

| quantity | unit | made as |
|---|---|---|
| gmid | 1/V | gm / id, where id is not zero |
| gain | | gm / gds, where gds is not zero |
| ft | Hz | gm / (2 pi cgg) |
| idw | A/um | id / W, with W = 10 um |
| vgs | V | the VGS of the point |

## File format

A table is the file `DEVICE_CORNER_TEMP.tbl` (for example `build/tables/sg13_hv_nmos_tt_27.tbl`). It begins with text lines of a key and its values, ends the text with a line `end`, and then holds the data as little-endian doubles (Tcl's `binary format q*`).

| line | contents |
|---|---|
| `gimsize table 2` | format version |
| `device`, `corner`, `temperature` | what the table holds |
| `models` | checksum of the model files, the first 32 hex digits of the SHA-256 of the `sha256sum` lines of `cornerMOShv.lib`, `sg13g2_moshv_mod.lib`, `sg13g2_moshv_parm.lib`, `sg13g2_svaricaphv_mod.lib` and `psp103.osdi` |
| `definition` | checksum of the quantities' names and their ngspice expressions (`gimsize::tables::definition`) |
| `ngspice` | the ngspice version that built it |
| `fingers` | finger count of every device, 1 |
| `width`, `length`, `vsb`, `vds`, `vgs` | grid values of each axis, the width as the width of one finger |
| `quantities` | quantity names in stored order |
| `order` | `width length vsb vds vgs quantity`, the last varying fastest |

The double of grid point (w, l, b, d, g) and quantity q lies at byte 8 (((((w 9 + l) 5 + b) 35 + d) 133 + g) 21 + q) after the `end` line. Each width's points are those of one finger of that width. An NMOS table is 837,900 points of 21 quantities, 140,767,200 bytes, a PMOS table three quarters of that, and the header adds about 1.2 kB.

The packing reads each raw file's header (its flags, variable names, point count and the length of its data), checks the VGS and VDS of every point against the grid, and takes each width's quantities point by point. A raw file that is short, complex, without its binary data or with other variables fails the build. A build writes the table through a temporary file and renames it. `gimsize tables` skips a table whose grid and both checksums match the present ones, and `--force` builds it anyway. Opening a table checks its header against its file name, its quantities, its data length and both checksums, and a table built on other model files or with other definitions of its quantities is refused as stale.

## Lookups

`gimsize::gmid::lookup TABLE QUANTITY L VGS VDS VSB ?WIDTH?` gives a quantity of one finger of WIDTH um (the table's widest, 10 um, when none is given) at a bias point. A device of W um in NG fingers is the lookup at W/NG times NG. The lookup blends the grid points around the point with these weights:

| axis | weights |
|---|---|
| finger width | linear in 1/W between the two grid widths around it; a finger wider than the widest takes the widest's values per um, and one narrower than the narrowest is an error |
| L | linear in log(L) |
| VSB | a cubic through the four grid points around the cell, the stencil shifted inside the axis in the two end cells |
| VDS, VGS | linear |

Before blending, every quantity but vth, vdsat and fug is scaled from the grid point's finger width to the width asked for, so that the blend is one of per-um values. Over the points of each VDS line a quantity is blended as its logarithm where it is positive at all of them, and as it is elsewhere, and the two VDS lines are then added linearly. Currents, conductances, noise densities and the weak-inversion charge change by decades over a few steps of VGS or VSB, which a logarithm follows and a straight line does not, while ID goes as VDS near VDS = 0. A point outside the grid is an error, never an extrapolation.

The cubic along VSB is there because the threshold is concave in VSB. Blended linearly between VSB points 0.5 V apart, a lookup by gm/ID midway between them returned a VGS about 2 mV low and an ID per um 2% high (median), up to 12.6% high in moderate inversion. In a study of fine VSB sweeps (every 62.5 mV, both devices, the three sizing corners, L 0.45 to 10 um, gm/ID 6 to 20) the median VGS error at mid-cell was -2.0 mV linear on the 0.5 V grid, -0.50 mV linear on a 0.25 V grid and -0.011 mV with the cubic on the 0.5 V grid, and the largest ID error 12.6%, 3.7% and 1.5%. The cubic keeps the grid and the build time as they were.

gm, gmb and fug are blended as their ratios to ID, and multiplied by the blended ID, wherever ID is positive at every point of a VDS line. Where they are positive at every point this is the same as blending each as a logarithm. In leakage at high VSB, PSP's gm takes in GIDL and junction terms that its ids leaves out, and reads below zero at some grid points (gm/ID of -25 to -450 /V at VSB 1.5 V and down to -3e5 /V at 2 V for the PMOS at ff -40 C), and a logarithmic ID with a plainly blended gm then gave gm/ID near 1000 /V. Each grid point's gm/ID and gmb/ID is therefore held between zero and q/kT (fug/ID above zero) before the blend, and a ratio that is not positive everywhere is blended plainly, so that the result lies between the held ratios of its grid points. The cubic's weights can be negative, so a blend whose gm/ID still lands above q/kT at the table's temperature is made again with the two VSB points of its cell, and a lookup never returns gm/ID above q/kT. ID alone, which the sizing's solvers ask for most, is blended by the same rule from ID and gm. At the PMOS point of ff -40 C, L 1.4 um, VGS 0.63 V, VDS 1.83 V and VSB 1.35 V the lookup gives ID 1.148e-15 A and gm/ID 10.6 /V, against 1.121e-15 A and 9.6 /V from ngspice; without the hold the same blend gave -133 /V.

`gimsize::gmid::at_gmid TABLE QUANTITY L GMID VDS VSB ?WIDTH?` gives a quantity at a gm/ID. It takes the grid lines (finger width, L, VSB and VDS of the grid, every VGS) around the point with the weights above and, on each line, finds the gm/ID peak and the VGS where gm/ID equals the target on the branch above the peak, where gm/ID falls as VGS rises. Below the peak gm/ID falls again towards VGS = 0, so most values of gm/ID occur twice, and the low branch is of no use for sizing. Between two grid points ln(gm/ID) is linear in VGS, because gm/ID is blended as a logarithm along VGS, so each crossing is solved exactly rather than searched. The crossings are then weighted as a bias point would be, so that the quantities are blended at the same gm/ID rather than at the same VGS, and the VGS of the result is the weighted mean of the crossings. The cubic stencil reaches one VSB line further on each side, and where the target lies above the peak of such a line the lookup takes the cell's two VSB lines instead. The highest gm/ID that a lookup takes is the least of the peaks of the grid lines of its cell, and a target above q/kT is refused outright.

Every error names the table. The messages below are those of the tt 27 C NMOS table.

| case | message |
|---|---|
| no table | `no such table; build it with 'gimsize tables'` |
| other model files | `stale table of sg13_hv_nmos: built on other model files; rebuild it with ...` |
| damaged file | `garbled table: ...` with what is wrong |
| off the grid | `VDS 4 V is outside the grid (0.0 to 3.3 V)` |
| unknown quantity | `unknown quantity 'foo': give one of id, gm, ...` |
| ID or gds zero | `ID is zero at L 1 um, VGS 0 V, VDS 0 V, VSB 0 V, so gmid has no value` |
| gm/ID above the peak | `gm/ID 30 /V is above the peak of 28.89 /V at L 1 um, VDS 1.65 V, VSB 0 V (grid line W 10.0 um, L 1.0 um, VDS 1.6 V, VSB 0.0 V)` |
| gm/ID above q/kT | `gm/ID 40 /V is above q/kT of 38.66 /V at 27 C, which no device reaches` |
| gm/ID below the grid | `gm/ID 0.1 /V is below the grid's least of 0.4473 /V (VGS 3.3 V) at L 1 um, ...` |
| finger too narrow | `finger width 0.3 um is below the grid's narrowest of 0.5 um` |

As an example, these commands give each quantity at gm/ID = 10 /V, L = 1 um, VDS = 1.65 V and VSB = 0 at tt 27 C (`bin/gimsize gmid DEVICE tt 27 QUANTITY 1 10 1.65 0`):

| device | vgs (V) | idw (A/um) | ft (Hz) | gain |
|---|---|---|---|---|
| sg13_hv_nmos | 0.7749 | 1.543e-6 | 7.288e8 | 127.6 |
| sg13_hv_pmos | 0.7908 | 4.394e-7 | 2.194e8 | 1008 |

## Accuracy

`checks/tables.py` (`make check`, run by CI) is the second simulation of every table. At nine fixed off-grid points of each table, every one of them midway between two VSB grid points, spread over weak, moderate and strong inversion, one switch point at VDS = 50 mV and two narrow fingers (0.89 and 2 um), it runs ngspice on a fresh device and compares three things:

| comparison | what it shows | tolerance |
|---|---|---|
| the lookup against the same law applied to fresh operating points at the grid points around the point | the table holds what ngspice gives, in the right place and unit, and the law is the one described above | 0.1% |
| the lookup scaled to three fingers of the same width against that device | W scaling at the finger's own width | 0.2% |
| the lookup against the operating point at the point itself | the interpolation error of the grid | a bound per point, from the table's own second differences (fourth along VSB, for the cubic) |

It also checks gm/ID in weak inversion against the slope of ln(ID) taken from the table's own ID column, and sid and sfl against a `.noise` run of the same device at the same bias. Planted errors in its tests (cgd doubled, gm and gmb swapped, sid stored as its square root, cds and csd with their signs changed, the drain and source rows exchanged, VGS and VDS exchanged, width scaling left out, linear VSB weights, gm blended as itself) each fail it. The module's docstring gives the bounds in full.

The run of `make check` on the ten tables of this release (`checks/tables.py --out /tmp/lead/check`, all ten PASS) gave these largest errors of a lookup against the operating point at the point, over the nine points of the ten tables:

| quantity | largest error | where |
|---|---|---|
| id, ID/W | +32% | nmos tt 27 C, L 0.52 um, VGS 0.5125 V (weak inversion), VDS 0.65 V, VSB 0.75 V |
| gm, gmb, sid | +19% | pmos ff -40 C, 0.89 um finger, L 1.73 um, VGS 0.8125 V, VSB 0.75 V |
| gm/ID | +11% | pmos ff -40 C, L 3.87 um, VGS 0.8125 V, VDS 1.85 V, VSB 0.25 V |
| gds | +23% | pmos ss 125 C, L 1.73 um, weak inversion |
| gm/gds | +49% | pmos tt 27 C, L 1.73 um, weak inversion |
| cgg | -19% | pmos ff -40 C, L 3.87 um, VGS 0.8125 V |
| cgs, csg, css, cdg | +69%, +53%, +65%, +33% | pmos, 0.89 um finger, L 1.73 um, VGS 0.8125 V |
| cgd, cdb, cdd, cjd, cjs | 0.5% or less | |
| vth | -1.7% | nmos ff 125 C, switch point |
| vdsat | -2.7% | pmos ss 125 C, L 3.87 um |
| sfl | +49% | nmos tt 125 C, switch point at VDS = 50 mV |
| cds | -6.2% | pmos tt 27 C, L 7.07 um, VSB 1.25 V |
| csd | -9.0% | nmos ff 125 C, L 1.73 um, weak inversion |

Every error was within its bound, the largest at 0.72 of it (sfl at the switch point). The large errors sit in weak inversion and near threshold, between the two short grid lengths (0.45 and 0.6 um) or between a narrow finger's two grid widths, and near VDS = 0 for the flicker density, which goes as VDS squared there. Over the quantities positive at every grid point of the nine points, the cubic along VSB gave a median error of 0.16% to 0.61% per table against 0.43% to 1.38% with linear VSB weights on the same points. For a device in weak inversion at a VSB off the grid, take currents and conductances from a lookup by gm/ID rather than by VGS, or simulate the device.

### Lookups by gm/ID at random points

`checks/lookups.py draw` (in `make check`, and `tests/test_lookups.py`) holds gimsize's lookups by gm/ID against ngspice at a seeded draw of 90 points (`tests/cases/gmid_points.csv`, written by `tests/cases/gmid_points.py` with seed 14): 15 points for each device at tt 27 C, ss 125 C and ff -40 C, gm/ID 6 to 20 /V but at most 0.85 of the lookup's peak, L 0.45 to 10 um, VDS 0.3 to 3 V and VSB at least 0.05 V away from every grid point, all 10 um fingers. For each point a fresh device is swept in VGS by 1 mV. The check takes gimsize's VGS less the VGS at which ngspice reaches the target, and ID/W and vth at gimsize's VGS against ngspice's there.

| figure | limit | format 1, linear along VSB | this release |
|---|---|---|---|
| median VGS error | within 0.5 mV | -1.995 mV, 90 of 90 low | -0.057 mV, 48 of 90 low |
| median ID/W error, magnitude | within 1% | 2.36%, 90 of 90 high | 0.31% (signed median +0.002%, 45 of 90 high) |
| median vth error, magnitude | within 0.1% | not compared then | 0.056% (signed median -0.027%, 57 of 90 low) |
| largest ID/W error in moderate inversion (gm/ID 10 to 20) | listed | +20.1% | +14.6% at nmos tt 27 C, L 0.521 um, gm/ID 16.98 /V, VDS 0.917 V, VSB 0.15 V |

The first column is the draw on the previous tables and code (`checks/lookups.py --out /tmp/tcheck/before draw` on the format-1 tables), the second `checks/lookups.py --out /tmp/lead/check draw` on the tables of this release. The largest errors of this release sit at L 0.48 to 0.56 um, between the two shortest grid lengths, where log(L) is the only blend.

### Leakage at high VSB

`tests/test_lookups.py` looks up five points in leakage at high VSB by VGS and compares them with a fresh operating point. gm/ID must not exceed q/kT and must be within 25% of ngspice's, and gm and fug within a factor of 2.

| point | gm/ID before | gm/ID now | ngspice | status |
|---|---|---|---|---|
| pmos ff -40 C, L 1.4 um, VGS 0.63 V, VDS 1.83 V, VSB 1.35 V | 1056 /V | 10.6 /V | 9.61 /V | passes |
| pmos tt 27 C, L 6.3 um, VGS 0.384 V, VDS 1.42 V, VSB 1.42 V | 431 /V | 7.0 /V | 13.6 /V | listed miss |
| pmos ss 125 C, L 8.9 um, VGS 0.142 V, VDS 1.23 V, VSB 1.37 V | 137 /V | 5.5 /V | 10.5 /V | listed miss |
| nmos ff -40 C, L 1.4 um, VGS 0.2 V, VDS 1.83 V, VSB 1.85 V | 41.6 /V | 41.6 /V | 41.6 /V | passes |
| nmos ss 125 C, L 8.9 um, VGS 0.1 V, VDS 1.23 V, VSB 1.85 V | 23.4 /V | 23.4 /V | 23.4 /V | passes |

At the two listed misses the grid points at VSB 1.5 V hold a negative gm/ID, which the lookup holds at zero, while the channel's gm/ID there is near that at VSB 1 V, so the blend reads about half. Their ID is within 0.5% of ngspice. The NMOS has no grid points with gm at or below zero outside VDS = 0, so its points were right before and stay so.

## Commands

| command | what it does |
|---|---|
| `bin/gimsize tables DEVICE CORNER TEMP` | builds one table |
| `bin/gimsize tables --sizing` | builds the ten tables that sizing reads |
| `bin/gimsize lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB [WIDTH]` | a quantity at a bias point, of one finger of WIDTH um |
| `bin/gimsize gmid DEVICE CORNER TEMP QUANTITY L GMID VDS VSB [WIDTH]` | a quantity at a gm/ID, above the peak, of one finger of WIDTH um |
| `bin/gimsize chart DEVICE CORNER TEMP` | the four gm/ID charts as SVG in `build/charts` |
| `bin/gimsize export DEVICE CORNER TEMP [FILE]` | the table as CSV, by default beside the tables |

The options go before the command: `--tables DIR` reads and builds the tables in DIR instead of `build/tables`, `--jobs N` runs N decks at once (the machine's cores by default), and `--force` rebuilds current tables.

### Charts

`gimsize::chart::draw` (`gimsize/chart.tcl`) draws four charts against gm/ID, with one curve for each length of the grid: ID/W, gm/gds, fT and VGS. The bias is VSB = 0 and VDS = VDD/2 = 1.65 V. VDS 1.65 V lies between the grid points 1.6 and 1.7 V, so each point is a lookup of `gimsize::gmid`, taken at the grid's VGS points from the gm/ID peak upwards. ID/W and fT have logarithmic axes, and so has gm/gds, which runs from a few to above 10^4 over the lengths. The charts are drawn by gnuplot (Debian's `gnuplot-nox`). The chart data and the gnuplot script go to temporary files, gnuplot writes each SVG to a temporary name, and the four charts are renamed only when all four are good, so a failed run writes no chart. Each SVG carries a comment after its XML declaration that names its generator, for example `<!-- generated by gimsize chart from sg13_hv_nmos_tt_27.tbl (models fde5c0aa64b94ebb9efa72ac8537e260, ngspice-45) -->`.

### CSV export

`gimsize::chart::export` writes one row for each grid point, in the table's order, through a temporary file that is renamed when complete. The columns carry their units:

`w_um,l_um,vsb_v,vds_v,vgs_v,id_a,gm_s,gds_s,gmb_s,cgg_f,cgd_f,cgs_f,cdb_f,vth_v,vdsat_v,sid_a2_hz,sfl_a2_hz,fug_hz,cdg_f,cdd_f,cds_f,csg_f,csd_f,css_f,cjd_f,cjs_f`

PMOS biases are magnitudes, as in the table. Each value is written in the shortest form that reads back as the same double. An NMOS table gives 837,900 rows, one for each point of its four finger widths.

## Charts at tt, 27 C

The charts below were made with `bin/gimsize chart sg13_hv_nmos tt 27` and `bin/gimsize chart sg13_hv_pmos tt 27` from the tables in `build/tables` (models `fde5c0aa64b94ebb9efa72ac8537e260`, ngspice-45), and copied from `build/charts` to `doc/tables/`. They are generated files, and each one names its table in its first comment.

| | sg13_hv_nmos | sg13_hv_pmos |
|---|---|---|
| ID/W | ![sg13_hv_nmos ID/W](tables/sg13_hv_nmos_tt_27_idw.svg) | ![sg13_hv_pmos ID/W](tables/sg13_hv_pmos_tt_27_idw.svg) |
| gm/gds | ![sg13_hv_nmos gm/gds](tables/sg13_hv_nmos_tt_27_gain.svg) | ![sg13_hv_pmos gm/gds](tables/sg13_hv_pmos_tt_27_gain.svg) |
| fT | ![sg13_hv_nmos fT](tables/sg13_hv_nmos_tt_27_ft.svg) | ![sg13_hv_pmos fT](tables/sg13_hv_pmos_tt_27_ft.svg) |
| VGS | ![sg13_hv_nmos VGS](tables/sg13_hv_nmos_tt_27_vgs.svg) | ![sg13_hv_pmos VGS](tables/sg13_hv_pmos_tt_27_vgs.svg) |

## Benchmark

Every figure in this section comes from one run of

    tclsh scripts/table_benchmark.tcl --cores 0,1 --single 1 --wide 0 /tmp/bench/run3

on this machine (AMD EPYC, 8 cores, ngspice-45, Tcl 8.6.16). The script builds every table into its own folder, never into `build/tables`, and all ten tables that it built were the same bytes as those in `build/tables`. The pinned runs use `taskset -c 0,1`, the single runs (the floor, the packing, the lookups, the chart and the export) `taskset -c 1`, and wall times and peak memory come from `/usr/bin/time -v`. The script compares a checksum of every file of `gimsize/` and of `bin/gimsize` at its start and end, and the code did not change during the run.

The machine was shared with other work, which was expected to run ngspice on cores 2 to 7, so the runs on all cores (`--wide`) were left out and every figure is of cores 0 and 1. The script records the load of every core over each step but the two builds timed by phase. In this run cores 2 to 7 were at most 1% busy during every recorded step, and core 0 was 28% busy during the chart and export, which ran on core 1.

### Build time against the ngspice runs

The floor is the sum of the raw ngspice runs of a table's 45 decks, run one at a time on one core with one thread. Each deck holds one device of each finger width, four for the NMOS and three for the PMOS. No build of the same grid can take less than this sum divided by its cores, so on two cores the goal of 1.2 times the raw ngspice time is a build within 0.6 times the floor.

| what | ngspice floor on one core | floor on two cores | build on two cores | build / floor on two cores | command |
|---|---|---|---|---|---|
| sg13_hv_nmos tt 27 | 23.19 s (45 runs of 0.455 to 0.731 s) | 11.60 s | 17.59 s | 1.52 | `taskset -c 0,1 bin/gimsize --tables DIR --jobs 2 --force tables sg13_hv_nmos tt 27` |
| ten sizing tables | 219.16 s (450 runs) | 109.58 s | 117.96 s | 1.08 | `taskset -c 0,1 bin/gimsize --tables DIR --jobs 2 --force tables --sizing` |

`--sizing` builds ten tables, both devices at tt 27 C, ss 125 C, ff -40 C, tt 125 C and ff 125 C. The floors of the single tables were 23.19 to 27.62 s for the NMOS and 17.70 to 21.37 s for the PMOS. The build of the ten tables takes 1.08 times the floor on two cores, within the goal of 1.2 and well inside the 3 minutes that CI gives it. A build stays above the floor because the packing takes CPU time from the ngspice runs on the same two cores, and because the 45th deck of each table runs alone while the other core waits. The single table scatters more than the ten: the same build, run again in the same session with its phases timed, took 14.39 s (1.24 times), and an earlier run of the same script (`/tmp/bench/run2`) gave 14.09 s (1.20 times). That earlier run gave a floor of 206.52 s for the ten tables and a build of 116.46 s, 1.13 times the floor on two cores, so the raw runs scatter by several percent from run to run.

### Where the time goes

Each sweep is packed into doubles (its binary raw files read and the VGS and VDS of every point checked against the grid) as soon as its ngspice run ends, while the next runs go on. The script packs every finished deck of the floor three times in a row on core 1, with `gimsize::tables::pack_sweep` as a build calls it.

| table | packed bytes per sweep | packing of one sweep, mean (least to most) | packing of 45 sweeps | share of the floor |
|---|---|---|---|---|
| sg13_hv_nmos tt 27 | 3,128,160 | 0.0238 s (0.0206 to 0.0309 s) | 1.07 s | 4.6% |
| sg13_hv_nmos ss 125 | 3,128,160 | 0.0245 s (0.0207 to 0.0414 s) | 1.10 s | 4.5% |
| sg13_hv_nmos ff -40 | 3,128,160 | 0.0227 s (0.0207 to 0.0364 s) | 1.02 s | 3.7% |
| sg13_hv_nmos tt 125 | 3,128,160 | 0.0297 s (0.0214 to 0.0433 s) | 1.33 s | 5.6% |
| sg13_hv_nmos ff 125 | 3,128,160 | 0.0265 s (0.0219 to 0.0384 s) | 1.19 s | 5.0% |
| sg13_hv_pmos tt 27 | 2,346,120 | 0.0189 s (0.0170 to 0.0271 s) | 0.85 s | 4.8% |
| sg13_hv_pmos ss 125 | 2,346,120 | 0.0177 s (0.0170 to 0.0195 s) | 0.80 s | 4.3% |
| sg13_hv_pmos ff -40 | 2,346,120 | 0.0182 s (0.0175 to 0.0226 s) | 0.82 s | 3.8% |
| sg13_hv_pmos tt 125 | 2,346,120 | 0.0177 s (0.0174 to 0.0184 s) | 0.80 s | 4.2% |
| sg13_hv_pmos ff 125 | 2,346,120 | 0.0186 s (0.0176 to 0.0210 s) | 0.84 s | 4.3% |

The packing of all ten tables takes 9.82 s on one core, 4.5% of the floor. A sweep packs in about a twentieth of the time of its ngspice run (0.35 to 0.97 s), so the Tcl process waits on the runs for most of the build. With `gimsize::tables::run_all` and `pack_sweep` wrapped by timers, the build of the ten tables took 114.29 s, of which 110.57 s were spent in the runs and 20.38 s of those in packing. The packing inside a build takes about twice its time alone, as it shares the two cores with two ngspice runs. The single table gave 14.34 s, 13.95 s and 2.52 s.

### Lookups, outputs and memory

Lookups ran in one tclsh on core 1, on the sg13_hv_nmos tt 27 table, in loops of fixed count. The 20,000 lookups take pseudo-random points (seed 1) with L 0.45 to 10 um, VGS 0.3 to 3.3 V, VDS 0.1 to 3.3 V and VSB 0 to 2 V. The 200 calls of `at_gmid` cycle over the nine grid lengths and gm/ID of 5 to 20 /V at VDS 1.65 V and VSB 0. No lookup failed.

| what | finger width 10 um (the default) | finger width 0.89 um |
|---|---|---|
| open the table | 0.160 s | 0.190 s |
| `gimsize::gmid::lookup` of gm, 20,000 points | 50.37 s, 397 per second | 106.43 s, 188 per second |
| `gimsize::gmid::at_gmid` of vgs, 200 calls | 0.086 s, 2,339 per second | 0.145 s, 1,377 per second |

A lookup at 0.89 um takes about twice as long as one at 10 um, because it blends the two grid widths around it (0.5 and 1 um), while a width of 10 um or more takes the widest alone.

| what | result |
|---|---|
| `gimsize::chart::draw` (four SVG charts) | 0.285 s |
| `gimsize::chart::export` (837,900 rows, 400,649,836 bytes) | 18.38 s |
| table size on disk | 140,768,436 bytes (sg13_hv_nmos tt 27) and 140,768,437 bytes (the other NMOS tables), 105,576,632 bytes (sg13_hv_pmos tt 27) and 105,576,633 bytes (the other PMOS tables) |
| peak memory of a build | 232,224 kB for one table, 231,900 kB for the ten |
| peak memory of a lookup session | 153,596 kB at 10 um, 153,956 kB at 0.89 um |
| peak memory of the chart and export session | 145,640 kB |
| peak memory of the packing session | 29,716 kB |

A build holds the packed data of one table until it writes the file, and a lookup session holds the whole table as one byte string, so both take somewhat more than an NMOS table's size on disk.
