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

`checks/tables.py` (`make check`, run by CI) is the second simulation of every table. At six fixed off-grid points of each table, spread over weak, moderate and strong inversion and one switch point at VDS = 50 mV, it runs ngspice on a fresh device and compares three things:

| comparison | what it shows | tolerance |
|---|---|---|
| the lookup against the same interpolation of fresh operating points at the 16 grid points around the point | the table holds what ngspice gives, in the right place and unit | 0.1% |
| the lookup scaled to W = 30 um, ng 3, against that device | W scaling at the table's finger width | 0.2% |
| the lookup against the operating point at the point itself | the interpolation error of the grid | a bound per point, from the table's own second differences |

It also checks gm/ID in weak inversion against the slope of ln(ID) taken from the table's own ID column, and sid and sfl against a `.noise` run of the same device at the same bias. Planted errors in its tests (cgd doubled, gm and gmb swapped, sid stored as its square root, cds and csd with their signs changed, the drain and source rows exchanged, VGS and VDS exchanged) each fail it.

The interpolation error is what a user of the tables must keep in mind. For each quantity the check prints the point nearest its bound. The run of `make check` for the first release of the tables (`build/check/tables.txt`) printed these errors of a lookup against the operating point at the point, over the six tables, for the first thirteen quantities; the rows of cdg to cjs are the largest errors, as said below the table:

| quantity | largest error | where |
|---|---|---|
| gm/ID | +2.5% | nmos ff -40 C, L 3.87 um, VGS 0.81 V, VDS 1.85 V, VSB 0.25 V |
| id, gm, gmb, fug | +22 to +23% | nmos ss 125 C, L 0.52 um, weak inversion, VSB 0.75 V |
| ft | +39% | nmos tt 27 C, the same point |
| gm/gds | -8.9% | pmos tt 27 C, L 3.87 um, VGS 0.81 V, VDS 1.85 V, VSB 0.25 V |
| gds | +86% | pmos ss 125 C, L 1.73 um, weak inversion |
| cgg | +2.5% | pmos ss 125 C, L 1.73 um, weak inversion |
| cgs | +40% | the same point |
| cgd, cdb | 0.3% or less | |
| vth | -2.1% | nmos ff -40 C, switch point |
| vdsat | +9.2% | pmos ff -40 C, L 3.87 um, VSB 0.25 V |
| sid | +13% | pmos ff -40 C, L 1.73 um, weak inversion |
| sfl | +49% | nmos ss 125 C, switch point at VDS = 50 mV |
| cdg, csg, css | -41%, -43%, -44% | pmos ff -40 C, L 3.87 um, VGS 0.81 V, VDS 1.85 V, VSB 0.25 V |
| cdd | +0.24% | pmos ss 125 C, switch point |
| cds | -2817% (-3.0 aF against -0.10 aF) | pmos ff -40 C, L 1.73 um, weak inversion |
| csd | -248% (-1.7 aF against -0.50 aF) | pmos ff -40 C, L 3.87 um, VGS 0.81 V, VDS 1.85 V, VSB 0.25 V |
| cjd, cjs | +1.7%, +1.9% | pmos ss 125 C, VSB 0.25 V |

The rows of cdg to cjs come from a later run on tables that hold these quantities, built with `bin/gimsize --tables /tmp/helperD/tables --jobs 4 tables --sizing` and checked with `checks/tables.py --out /tmp/helperD/check /tmp/helperD/tables` before they were copied to `build/tables`. Its lines of the other quantities were the same as those of `build/check/tables.txt`. Each of these rows is the largest error over the six points of the six tables, taken from the rows of the check's `comparisons`, whereas the line that the check prints for a quantity is the point nearest its bound. The same run's largest errors of the first thirteen quantities are larger than the lines in the table: id +62% (nmos ff -40 C, L 0.52 um), sfl +161%, gm/gds -44%, cgs -45% (pmos ff -40 C, L 3.87 um), cdb -30%, cgg -12.6% and gm/ID -6.6%. cdg, csg and css are off where cgs is. Near threshold at L 3.87 um they are off by 31% to 44% in the PMOS tables and by 2.6% at most in the NMOS tables, and in weak inversion by up to +17%, +29% and +41% (pmos ss 125 C, L 1.73 um). At the strong-inversion points and the switch point they are within 0.35%. cds, blended plainly, is off by 6.2% at most at the strong-inversion points and the switch point (L 7.07 um, VSB 1.25 V), and by +9.2% near threshold. At the weak-inversion points cds is below 0.3 fF, and a lookup is off by up to several times its value, 0.61 fF at most. csd is 0.1 fF or less in saturation, so its relative error is large there, but a lookup is off by 1.3 aF at most.

The large errors sit in weak inversion between two VSB points (0.5 V apart) or two short lengths (0.45 and 0.6 um), and near VDS = 0 for the flicker density, which goes as VDS squared there. gm/ID, the capacitances in strong inversion and the voltages stay within a few percent. A lookup by gm/ID blends grid lines at the same gm/ID, which keeps gm/ID itself exact. For a device in weak inversion at a VSB off the grid, take currents and conductances from a lookup by gm/ID rather than by VGS, or simulate the device.

The tables are for fingers of 10 um. Narrower fingers do not follow W scaling: with 1.5 um fingers an earlier version of the check found 2.1 times the ID per um of W of a 10 um finger at nmos ff -40 C, L 0.52 um, in weak inversion. The op-amp's sizing keeps fingers of about 10 um for the pair, the bias sources and MP6, but its narrowest single finger (MNC, 0.89 um) reads up to 20% low in gm against ngspice (`doc/sizing.md`).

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
