# embsizer

embsizer sizes, draws and signs off a dynamically biased switched-capacitor amplifier on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Its block is the first integrator of a discrete-time delta-sigma loop filter, after "A Rail-to-Rail Low-Power Dynamic CMOS Amplifier for Switched-Capacitor Filters in High-Performance ADC". The amplifier's tail current decays through the amplifying phase, its phase margin is set by the zero that the switch resistance makes with C1, and its noise is sampled kT/C. embsizer follows the operating point through the phase instead of freezing one gm/ID point.

The integrator runs at 3.3 V and 5 MS/s with a 100 ns amplifying phase, C1 = 4 pF and C2 = 0.25 pF per side, and a 1 pF load per output. The specification is signoff/integrator.limits.toml, a locked copy that is never edited here.

## What is built

The first cell is the input pair `inpair` (M1, M2 and their dummies). Its size comes from design/integrator.toml, its netlist from templates/inpair.spice.j2, and its layout from embsizer/layout/inpair.py with the PDK's own PCells (nmosHV, ptap1). Every other row of the specification is open and listed in signoff/pending.

| port | function |
|---|---|
| d1, d2 | drains of M1 and M2 |
| g1, g2 | gates of M1 and M2 (the summing nodes) |
| tail | common source, fed by the tail current source |
| vss | ground, substrate and guard ring |

M1 and M2 are split into four unit devices each (40 um by 0.6 um, four fingers) in two rows, ordered D A B B A D over D B A A B D, so that both devices share one centroid and every row ends in a dummy tied to vss. A closed ptap ring tied to vss surrounds the group. The routing is in Metal1 and Metal2, and the ports are labelled on Metal1 in the top cell.

The first-cut size was found with a single-point ngspice .op at tt (`make inpair-op`): at 25 uA per side and VG = 1.0 V, a 160 um by 0.6 um device gives gm = 0.614 mS (gm/ID = 24.5) and gm/gds = 70.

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

You need Python 3.11, GNU make, patch, ngspice, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. The Python packages (numpy, scipy, sympy, optuna, klayout, spicelib, jinja2 and pytest) are installed by make into .venv in the clone. Every named package is served by PyPI, so none is replaced.

    make          # netlist, layout and own checks on the bundled design file
    make test     # unit tests and the whole sign-off

`make` writes build/netlist/inpair.spice and build/gds/inpair.gds, then runs the guard-ring rule and the centroid check on the drawn cell. `make inpair-op` repeats the .op run behind the first-cut size.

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
