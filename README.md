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

The pair is sized for gm1 R of at least 1.5 at the end-of-phase bias (35 uA per side, R = 2 kOhm) at every table point, as the noise budget asks. The widest need is at ss_85, which sets M1 and M2 to 266.40 um by 0.6 um. At tt the pair then runs at gm/ID = 25.4 (subthreshold by the design's bound of 22 S/A, inversion coefficient 0.24) with gm/gds = 72. M3 and M4 are sized for gm3/gm1 = 0.3 at tt, which puts them in moderate inversion (gm/ID = 7.6) at 40.70 um by 1 um, and gives gamma_amp = 0.91 from equation (2) with gamma from the tables. The report lists the region, gm/ID, gm/gds and fT of both devices at both bias ends (140 uA and 70 uA of tail) and every table point, and `make size` fails when gm1 R, the subthreshold bound or the load's region is missed.

Note that the pair's gate capacitance is about 0.36 pF per side at this size (single .op, `make inpair-op`), well above the 0.2 pF of summing-node capacitance that the plan's phase-margin estimate assumes. The loop model of a later step has to carry it.

The report also gives the gain bounds. Equation (5) asks for 40.1 dB at OSR 20 and C1/C2 = 16. Equation (6) asks for 47.0 dB for the idle pattern of a second-order single-bit loop (a1 = a2 = 0.5, p = 0.5 V at the model's 1 V reference) and a dead zone of 10 uV. The block's own full scale is not set yet, so the second figure is the model's.

The equations (1) to (6) of the reference paper are coded once in sympy (embsizer/equations.py) and turned into numpy functions. The noise model (embsizer/noise_model.py) integrates the noise transfer of a small-signal network from 1 kHz to 10 GHz. Its first use is the single-stage amplifier for which equation (1) was derived, which it reproduces within 0.1 %.

`embsizer noise-split` runs the first stage alone in a .noise analysis at tt and compares the load-to-pair noise power ratio at 10 MHz with the one that equation (2) implies (gm3/gm1 weighted by the two devices' own gamma). The run gives 0.412 against 0.418, and the limit is 25 %.

The first cell is the input pair `inpair` (M1, M2 and their dummies). Its netlist comes from templates/inpair.spice.j2 and its layout from embsizer/layout/inpair.py with the PDK's own PCells (nmosHV, ptap1), both from the committed sizing file. Every other row of the specification is open and listed in signoff/pending.

| port | function |
|---|---|
| d1, d2 | drains of M1 and M2 |
| g1, g2 | gates of M1 and M2 (the summing nodes) |
| tail | common source, fed by the tail current source |
| vss | ground, substrate and guard ring |

M1 and M2 are split into four unit devices each (66.60 um by 0.6 um, four fingers) in two rows, ordered D A B B A D over D B A A B D, so that both devices share one centroid and every row ends in a dummy tied to vss. A closed ptap ring tied to vss surrounds the group. The routing is in Metal1 and Metal2, and the ports are labelled on Metal1 in the top cell.

The second cell is the variable current source `varsource`. M14 is the diode on iref, M13 mirrors it into the tail, and M15 is joined to M14 by the transmission gate MS1, MS2 while phics is high. While phics is low, MS3 holds the gate of M15 (net g15) at vss. C_CS is connected from iref, the common gate of M13 and M14, to vss. The netlist comes from templates/varsource.spice.j2 and the layout from embsizer/layout/varsource.py, both from the topology in embsizer/topology.py.

| port | function |
|---|---|
| iref | reference current input, drain and gate of M14, top plate of C_CS |
| phics, phics_b | switch phase and its complement |
| tail | drain of M13, the tail current of the first stage |
| vdd | NWell of MS2 |
| vss | ground, substrate, guard ring and bottom plate of C_CS |

The mirror units (1.84 um by 1 um, one finger) are placed in the topology's two rows inside the matched group `varsource_match_mirror`, with a dummy tied to vss at every row end and a closed ptap ring tied to vss around them. The rows are ordered so that M13, M14 and M15 each have their centroid at the centre of the group. The sources run in Metal1 to the ring, and Metal2 tracks take the drains and gates to Metal1 straps right of the ring. The switches sit in one row below C_CS, with MS2 in an NWell that a 1 um ntap1 ties to vdd. C_CS is the kit's cmim, whose top plate is taken down to the iref strap and whose bottom plate to the ring by via stacks.

The ports are labelled on Metal1 in the top cell. The internal net g15 is labelled on its strap as well, so that the project's own checks can name it, and the extracted netlist keeps it internal.

## Integrator pins

The integrator is not built yet. Its inputs must keep this rule, because the summing nodes settle at vcmi plus the reference common mode less the input common mode.

| pin | function | rule |
|---|---|---|
| inp, inn | input, sampled on C1 in phi1 | common mode equal to that of refp and refn within 0.1 V |
| refp, refn | reference (DAC) input, connected to C1 in phi2 | common mode equal to that of inp and inn within 0.1 V |
| vcmi | summing-node common mode | 1.0 V |
| vcmo | output common mode | 1.65 V |

With C1/C2 = 16, the outputs stay inside 0.4 V to 2.9 V only while the input less the reference stays under about 78 mV per side in each amplifying phase. The input and reference full scale are not set yet.

## Setting up

You need Python 3.11, GNU make, patch, ngspice, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. The Python packages (numpy, scipy, sympy, optuna, klayout, spicelib, jinja2, matplotlib and pytest) are installed by make into .venv in the clone. Every named package is served by PyPI, so none is replaced.

    make          # netlist, layout and own checks on the bundled design file
    make test     # unit tests and the whole sign-off

`make` builds the tables, sizes the first stage, writes the netlists and layouts of inpair and varsource into build/netlist and build/gds, then runs the guard-ring rule on both cells, the centroid check and the noise split check. `make charts` redraws the design charts, and `make inpair-op` holds the operating point of M1 against the tables with a single ngspice .op.

## Sign-off

Sign-off is the command `signoff`, which the project needs but does not contain. `make test` runs `signoff run signoff/integrator.toml` whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

The project's own layout checks are:

| check | command | rule |
|---|---|---|
| noise split | `embsizer noise-split` | the first stage's load-to-pair noise ratio from .noise lies within 25 % of the one that equation (2) implies |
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
