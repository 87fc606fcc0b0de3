# embsizer

embsizer sizes, draws and signs off a dynamically biased switched-capacitor amplifier on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Its block is the first integrator of a discrete-time delta-sigma loop filter, after "A Rail-to-Rail Low-Power Dynamic CMOS Amplifier for Switched-Capacitor Filters in High-Performance ADC". The amplifier's tail current decays through the amplifying phase, its phase margin is set by the zero that the switch resistance makes with C1, and its noise is sampled kT/C. embsizer follows the operating point through the phase instead of freezing one gm/ID point.

The integrator runs at 3.3 V and 5 MS/s with a 100 ns amplifying phase, C1 = 4 pF and C2 = 0.25 pF per side, and a 1 pF load per output. The specification is signoff/integrator.limits.toml, a locked copy that is never edited here.

## What is built

embsizer sizes from gm/ID tables of the PDK's own models. `embsizer tables` runs one ngspice process per table point, which loads that point's section of cornerMOShv.lib once and sweeps sg13_hv_nmos and sg13_hv_pmos at every length of the grid. The tables go to build/lut/POINT/DEVICE.npz and are rebuilt from source, never committed.

| table point | process | temperature |
|---|---|---|
| tt_27 | tt | 27 C |
| ss_85, ss_m40 | ss | 85 C, -40 C |
| ff_85, ff_m40 | ff | 85 C, -40 C |
| sf_27, fs_27 | sf, fs | 27 C |

| axis | grid |
|---|---|
| L | 0.45 um (NMOS) or 0.4 um (PMOS), 0.5, 0.6, 0.7, 0.8, 1, 1.3, 2, 3, 5 and 10 um |
| VGS | 0.1 V to 3.3 V in 25 mV steps |
| VDS | 0.05 V to 3.3 V in 0.25 V steps |
| VSB | 0, 0.15, 0.3, 0.45, 0.6, 0.8, 1, 1.3 and 1.6 V |

Each table holds ids, gm, gds, gmb, vth and the total capacitances cgg, cgs, cgd, cdd and cdg (PSP's intrinsic values with the overlap and junction parts added) for a reference device of four 10 um fingers. A small grid of .noise runs at VDS = 1.8 V and VSB = 0 adds the drain current noise at 1 kHz and the thermal noise factor gamma, which is the white part of a fit to the spectrum from 1 kHz to 1 GHz.

`embsizer lookup POINT DEVICE --gm-id G --id I --length L --vds V --vsb V` returns W, VGS, gm, gds, gm/gds, fT, Cgg and gamma for a target gm/ID. Lookups interpolate ln(ids) by cubic Hermite steps whose slopes are the table's own gm, gmb and gds, and they never extrapolate. You get the best results with a length on the grid, in saturation, and with fingers near 10 um. The errors that the tests found outside that range are listed in signoff/pending. `embsizer charts` draws the design charts in doc/charts.

## Sizing the first stage

The first stage is the NMOS pair M1, M2 with the PMOS loads M3, M4, after section II.B of the reference paper. `embsizer size` places it from design/integrator.toml and the tables, and writes build/sizing/integrator.sizing.toml and a report (build/sizing/first_stage.txt). The committed copy, design/integrator.sizing.toml, is what the netlists and layouts read, and sign-off holds it equal to the rebuilt file. To adopt a new sizing, you run `make size` and copy the file.

The pair is sized for gm1 R of at least 1.5 at the end-of-phase bias (35 uA per side, R = 2 kOhm) at every table point, as the noise budget asks, with its sources at vcmi = 1.2 V less VGS. The widest need is at ss_85, which sets M1 and M2 to 247.20 um by 0.6 um. At tt the pair then runs at gm/ID = 25.3 (subthreshold by the design's bound of 22 S/A, inversion coefficient 0.27) with gm/gds = 69. M3 and M4 are sized for gm3/gm1 = 0.3 at tt, which puts them in moderate inversion (gm/ID = 7.6) at 40.38 um by 1 um, and gives gamma_amp = 0.92 from equation (2) with gamma from the tables. Note that M3 is in strong inversion at the high bias (inversion coefficient 15.7 at tt), which the amplifier's sizing must still mend. The report lists the region, gm/ID, gm/gds and fT of both devices at both bias ends (140 uA and 70 uA of tail) and every table point, and `make size` fails when gm1 R, the subthreshold bound or the load's region is missed.

Note that the pair's gate capacitance is about 0.33 pF per side at this size (single .op, `make inpair-op`), well above the 0.2 pF of summing-node capacitance that the plan's phase-margin estimate assumes. The loop model of a later step has to carry it.

The report also gives the gain bounds. Equation (5) asks for 40.1 dB at OSR 20 and C1/C2 = 16. Equation (6) asks for 47.0 dB for the idle pattern of a second-order single-bit loop (a1 = a2 = 0.5, p = 0.5 V at the model's 1 V reference) and a dead zone of 10 uV. The block's own full scale is not set yet, so the second figure is the model's.

The equations (1) to (6) of the reference paper are coded once in sympy (embsizer/equations.py) and turned into numpy functions. The noise model (embsizer/noise_model.py) integrates the noise transfer of a small-signal network from 1 kHz to 10 GHz. Its first use is the single-stage amplifier for which equation (1) was derived, which it reproduces within 0.1 %.

`embsizer noise-split` runs the first stage alone in a .noise analysis at tt and compares the load-to-pair noise power ratio at 10 MHz with the one that equation (2) implies (gm3/gm1 weighted by the two devices' own gamma). The run gives 0.415 against 0.415, and the limit is 25 %.

The first cell is the input pair `inpair` (M1, M2 and their dummies). Its netlist comes from templates/inpair.spice.j2 and its layout from embsizer/layout/inpair.py with the PDK's own PCells (nmosHV, ptap1), both from the committed sizing file. Every other row of the specification is open and listed in signoff/pending.

| port | function |
|---|---|
| d1, d2 | drains of M1 and M2 |
| g1, g2 | gates of M1 and M2 (the summing nodes) |
| tail | common source, fed by the tail current source |
| vss | ground, substrate and guard ring |

M1 and M2 are split into four unit devices each (66.60 um by 0.6 um, four fingers) in two rows, ordered D A B B A D over D B A A B D, so that both devices share one centroid and every row ends in a dummy tied to vss. A closed ptap ring tied to vss surrounds the group. The routing is in Metal1 and Metal2, and the ports are labelled on Metal1 in the top cell.

## The variable current source

The tail of the first stage comes from the variable current source `varsource`, after section II.C of the reference paper. M14 is the diode on iref and M13 mirrors it into the tail. While phics is high, the NMOS switch MS1 joins the gate of M15 (net g15) to the common gate, M15 becomes a second diode beside M14, and the tail falls towards half its value. While phics_b is high, the NMOS MS2 holds g15 at vss, so M15 is off and never floats. C_CS sits from the common gate to vss and sets, with the gate capacitances, how fast the tail moves.

| port | function |
|---|---|
| iref | reference current input, drain and gate of M14, top plate of C_CS |
| phics | high while M15 is joined, which lowers the tail |
| phics_b | complement of phics, non-overlapping: it falls before phics rises and rises after phics falls |
| tail | drain of M13, the tail current of the first stage |
| vdd | a rail carried across the cell for the level above; no device of the cell uses it |
| vss | ground, substrate, guard ring and bottom plate of C_CS |

phics rises 20 ns after the amplifying phase starts, when the slewing part of the step is over, and falls 20 ns before the next amplifying phase, so that the tail is high for the last 20 ns of the sampling phase and the first 20 ns of the amplifying phase. phics_b leads the rising edge and lags the falling edge by 1 ns, and both clocks have 0.5 ns edges. These times are in design/integrator.toml.

`embsizer size` sizes the cell at tt from the tables. Every mirror device is made of equal units (1.84 um by 1 um, one finger), whose width puts M14 at gm/ID = 8 with iref = 10 uA shared by its two units. M13 is then given the even number of units that brings the high tail nearest 140 uA with its drain at the pair's tail level at the high bias (0.461 V at tt). That number is 30, so M13:M14:M15 = 15:1:1 rather than the plan's 14:1:1, because M13 sits about 0.38 V lower in VDS than the diode and 14:1:1 leaves the tail 4 % low. The tail comes out at 144.1 uA with phics open and 72.2 uA with it closed, 2.9 % and 3.1 % over the first stage's targets, and `make size` fails beyond 5 %. C_CS is a cap_cmim of 5.72 um square (50 fF). The switches are 0.3 um by 0.45 um, the smallest the PCells draw, to keep their charge off the common gate.

### Predicting the tail

`embsizer predict varsource` (`make predict`) integrates the common gate through the clock period from the tables, at every table point, and writes build/predict/schematic/varsource.toml with one waveform per point beside it. The common gate follows

    C_G dV/dt = iref - I14(V) - I15(Vg15, V)

where C_G is C_CS plus the gate capacitances of M13 and M14 from the tables. The gate of M15 is a second node, joined to the common gate through MS1 and pulled to vss through MS2, with both switches' currents and the charge that their gates push into both nodes on every clock edge taken from the tables. The drain of M15 stays on the common gate, so the charge of its channel (cdg in the tables) is handed to the common gate whenever g15 moves. A single-node form of the same equation, which joined and released M15 in one step, missed the transient by 6 to 10 % at the three points below, all of it at the edges.

The prediction also fits the closed forms to both edges: the overdrive as V_f tanh(t/tau + c) on the rise and V_f coth(t/tau + c) on the fall for square-law devices, and a logistic current in subthreshold. The report names the form that fits better and gives its time constants, the tail at the start and end of the amplifying phase, and the time the tail needs after phics opens to come within 1 % of its high value. `make size` fails when that time is not shorter than the 20 ns before the amplifying phase at tt, ss_85 or ff_m40.

| point | passives | tail level | high | low | start of phi2 | return to 1 % | fall tau | rise tau |
|---|---|---|---|---|---|---|---|---|
| tt_27 | typical | 0.461 V | 144.07 uA | 72.18 uA | 143.86 uA | 14.1 ns | 4.55 ns | 6.27 ns |
| ss_85 | wcs | 0.448 V | 143.91 uA | 72.23 uA | 143.48 uA | 15.8 ns | 5.10 ns | 7.08 ns |
| ff_m40 | bcs | 0.478 V | 144.18 uA | 72.13 uA | 144.09 uA | 12.6 ns | 4.10 ns | 5.58 ns |

The time constants are those of the square-law forms, which fit better at these three points, within 0.6 % of the high current in rms. By hand, C_G/((k14 + k15) V_f) = 2 C_G/(gm14 + gm15) with C_G = 243 fF at tt gives 4.61 ns for the fall, against the fitted 4.55 ns. Note that the plan's first cut (iref of 5 uA, a ratio of 28 and M13 at the pair's gm/ID with L = 0.45 um) starts the amplifying phase at only 83 % to 89 % of its high value, and tests/test_varsource.py holds that it misses.

### Holding the prediction against a transient

`embsizer check tanh` (`make check-tanh`) runs the cell alone for four clock periods in ngspice at tt, ss at 85 C with wcs passives and ff at -40 C with bcs passives. Ideal sources give phics, phics_b and iref, and the tail pin is held at the pair's tail level by a voltage source. The check takes the largest difference between the predicted and the simulated tail current over the last period, which must stay within 5 % of the high current at every point.

| point | largest difference |
|---|---|
| tt_27 | 3.10 % |
| ss_85 | 2.45 % |
| ff_m40 | 4.11 % |

The figures of both tables are those that `make test` printed in the CI run of commit 2c9181f.

### Drawing

The mirror units are placed in two rows inside the matched group `varsource_match_mirror`, with a dummy tied to vss at every row end and a closed ptap ring tied to vss around them. The rows are point-symmetric about the centre of the group, with M14 and M15 as pairs in the middle, so that M13, M14 and M15 each have their centroid at the centre. The sources run in Metal1 to the ring, and Metal2 tracks take the drains and gates to Metal1 straps right of the ring. The switches sit in one row right of the straps, below C_CS, the kit's cmim, whose top plate is taken down to the iref strap and whose bottom plate to the ring by via stacks. The ports are labelled on Metal1 in the top cell. The internal net g15 is labelled on its strap as well, so that the project's own checks can name it, and the extracted netlist keeps it internal.

## Integrator pins

The integrator is not built yet. Its inputs must keep this rule, because the summing nodes settle at vcmi plus the reference common mode less the input common mode.

| pin | function | rule |
|---|---|---|
| inp, inn | input, sampled on C1 in phi1 | common mode equal to that of refp and refn within 0.1 V |
| refp, refn | reference (DAC) input, connected to C1 in phi2 | common mode equal to that of inp and inn within 0.1 V |
| vcmi | summing-node common mode | 1.2 V |
| vcmo | output common mode | 1.65 V |

With C1/C2 = 16, the outputs stay inside 0.4 V to 2.9 V only while the input less the reference stays under about 78 mV per side in each amplifying phase. The input and reference full scale are not set yet.

## Setting up

You need Python 3.11, GNU make, patch, ngspice, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. The Python packages (numpy, scipy, sympy, optuna, klayout, spicelib, jinja2, matplotlib and pytest) are installed by make into .venv in the clone. Every named package is served by PyPI, so none is replaced.

    make          # netlist, layout and own checks on the bundled design file
    make test     # own checks, unit tests and the whole sign-off

`make` builds the tables, sizes the first stage and the variable current source, writes the netlists and layouts of inpair and varsource into build/netlist and build/gds, then runs the guard-ring rule and the centroid check on both cells, the noise split check, the tail prediction and its transient check. `make charts` redraws the design charts, and `make inpair-op` holds the operating point of M1 against the tables with a single ngspice .op.

## Sign-off

Sign-off is the command `signoff`, which the project needs but does not contain. `make test` runs the project's own checks and unit tests, then `signoff run signoff/integrator.toml` whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

The project's own checks are:

| check | command | rule |
|---|---|---|
| noise split | `embsizer noise-split` | the first stage's load-to-pair noise ratio from .noise lies within 25 % of the one that equation (2) implies |
| tail return | `embsizer size`, `embsizer predict varsource` | the predicted tail is back within 1 % of its high value before the amplifying phase at tt_27, ss_85 and ff_m40 |
| tail transient | `embsizer check tanh` | the predicted tail current lies within 5 % of the high current of a transient of varsource over its last period, at the same three points |
| guard ring | `embsizer check rings GDS --cell CELL` | every MOS device of a matched group lies inside a closed tap ring of the right type, tied to its supply |
| centroid | `embsizer check centroid GDS --cell CELL --device NAME GATE DRAIN ... --dummy vss`, or `--nets NET1 NET2` in place of the devices for a pair | every gate finger of the matched group (the whole cell if it has none) is a dummy or belongs to exactly one device, which is told apart by its gate and drain nets (`?` for an unlabelled net). Each device's area-weighted centroid lies within 5 nm of the group's centre in x and in y, and every row ends in a dummy at both ends. A pair given by `--nets` is read from the whole cell and told apart by its gates alone, and its two centroids coincide within 5 nm. |

A matched group is a subcell whose name contains `_match_`. Two faults of the project's own are planted in copies by sign-off. The guard_ring fault applies tests/faults/guard_ring.patch, which removes the ring from the generator, and the guard-ring rule must then fail. The gm_swap_split fault applies tests/faults/gm_swap_split.patch, which exchanges gm1 and gm3 in equation (2), and the noise split check must then fail.

## Specification

signoff/integrator.limits.toml is copied from the locked specification with `make lock`, which CI never calls. A row that is not met stays in signoff/pending with its reason. No limit is changed here.

## Layout of the repository

| folder | contents |
|---|---|
| embsizer/ | the Python package and its command `embsizer` |
| templates/ | Jinja2 netlist templates |
| design/ | the design file |
| sim/ | ngspice decks of the project's own runs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test cases (tests/cases), fixtures from elsewhere (tests/fixtures) and fault patches (tests/faults) |
| doc/ | the design review table and the CI budget |
