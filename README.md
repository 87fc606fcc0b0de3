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

Each table holds ids, gm, gds, gmb, vth and the total capacitances cgg, cgs, cgd and cdd (PSP's intrinsic values with the overlap and junction parts added) for a reference device of four 10 um fingers. A small grid of .noise runs at VDS = 1.8 V and VSB = 0 adds the drain current noise at 1 kHz and the thermal noise factor gamma, which is the white part of a fit to the spectrum from 1 kHz to 1 GHz.

`embsizer lookup POINT DEVICE --gm-id G --id I --length L --vds V --vsb V` returns W, VGS, gm, gds, gm/gds, fT, Cgg and gamma for a target gm/ID. Lookups interpolate ln(ids) by cubic Hermite steps whose slopes are the table's own gm, gmb and gds, and they never extrapolate. You get the best results with a length on the grid, in saturation, and with fingers near 10 um. The errors that the tests found outside that range are listed in signoff/pending. `embsizer charts` draws the design charts in doc/charts.

The first cell is the input pair `inpair` (M1, M2 and their dummies). Its size comes from design/integrator.toml, its netlist from templates/inpair.spice.j2, and its layout from embsizer/layout/inpair.py with the PDK's own PCells (nmosHV, ptap1). Every other row of the specification is open and listed in signoff/pending.

| port | function |
|---|---|
| d1, d2 | drains of M1 and M2 |
| g1, g2 | gates of M1 and M2 (the summing nodes) |
| tail | common source, fed by the tail current source |
| vss | ground, substrate and guard ring |

M1 and M2 are split into four unit devices each (39.88 um by 0.6 um, four fingers) in two rows, ordered D A B B A D over D B A A B D, so that both devices share one centroid and every row ends in a dummy tied to vss. A closed ptap ring tied to vss surrounds the group. The routing is in Metal1 and Metal2, and the ports are labelled on Metal1 in the top cell.

The width comes from the tt_27 table at gm/ID = 24.5 and 25 uA per side (the end-of-phase bias), L = 0.6 um, VDS = 1.34 V and VSB = 0.31 V. The lookup gives W = 159.5 um, gm = 0.613 mS, gm/gds = 71 and Cgg = 230 fF, and `make inpair-op` repeats the point as a single ngspice .op (gm/ID = 24.5). Note that at 85 C the same gm/ID lies so close to the weak-inversion limit that the lookup at ss_85 asks for 1.2 mm of width, so the pair cannot hold gm/ID = 24.5 at the hot corners.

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

`make` builds the tables, writes build/netlist/inpair.spice and build/gds/inpair.gds, then runs the guard-ring rule and the centroid check on the drawn cell. `make charts` redraws the design charts, and `make inpair-op` repeats the .op run behind the first-cut size.

## Sign-off

Sign-off is the command `signoff`, which the project needs but does not contain. `make test` runs `signoff run signoff/integrator.toml` whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

The project's own layout checks are:

| check | command | rule |
|---|---|---|
| guard ring | `embsizer check rings GDS --cell CELL` | every MOS device of a matched group lies inside a closed tap ring of the right type, tied to its supply |
| centroid | `embsizer check centroid GDS --cell CELL --nets g1 g2 --dummy vss` | the centroids of the two devices coincide within 5 nm, and every row ends in a dummy |

A matched group is a subcell whose name contains `_match_`. The guard_ring fault in signoff/integrator.toml applies tests/faults/guard_ring.patch to a copy, which removes the ring from the generator, and the guard-ring rule must then fail.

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
