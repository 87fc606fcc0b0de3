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

### Regions

Every device is given its region by one rule. The input pair is in subthreshold when its VGS is below the table's vth at the device's own bias. The inversion coefficient (IC) is found from gm/ID and the table's weak-inversion limit, the greatest gm/ID of the curve at the same length, VDS and VSB, as IC = (1 - g)/g^2 with g = (gm/ID)/limit. A device is in weak inversion for an IC under 0.1, in moderate inversion from 0.1 to 10 and in strong inversion above 10. The report prints VGS, vth, their difference, IC and the region of every device at both bias ends (140 uA and 70 uA of tail) at every table point, with the IC of the pair beside its subthreshold verdict. For M3 the voltages are magnitudes, because the PMOS table holds vth as a negative number.

`make size` fails, with a FAIL line that names the point, the bias end and the device, when any of these rules is missed:

| device | bias | rule |
|---|---|---|
| M1 | end of phase (35 uA per side) | gm1 R of at least 1.5 with R = 2 kOhm |
| M1 | end of phase | VGS below vth |
| M1 | both ends | Cs = cgg - cgd plus the wiring allowance within 0.25 pF per side |
| M3 | both ends (35 uA and 70 uA per side) | IC from 0.1 to 10 |

Each rule applies at all seven table points. The limit and the wiring allowance are the design file's summing_node_limit and summing_node_wiring. The allowance is 30 fF, which stands until the layout gives the real figure.

### Sizing

M3 and M4 are sized first, because their region does not depend on the pair. Their width is the least that keeps the greatest IC over the table points and both bias ends at load_ic_max = 9, which is set at ss_m40 at the high bias. The margin below 10 is kept for the drain level that the output stage sets. In the first-stage sizing the load's drain sits at its own VSG. The amplifier's evaluation (see the amplifier below) puts it at the replica's gate level instead, where M3's IC reaches 9.56 at ss_m40 and the high bias. M1 and M2 are then sized for gm1 R with the drain level that M3 sets, and the widest need is at ss_85.

| device | W / L | fingers | sized at | by |
|---|---|---|---|---|
| M1, M2 | 180.64 um / 0.45 um | 4 units of 4 fingers | ss_85, 35 uA | gm1 R = 1.50 |
| M3, M4 | 53.22 um / 0.5 um | 6 | ss_m40, 70 uA | IC = 9.00 |

The short length keeps gm/gds of the load above 140 at every point and both ends, and gives less gate capacitance and a higher fT than the 1 um of the earlier sizing. At tt and the end-of-phase bias the pair runs at gm/ID = 25.2 (IC 0.23) with gm/gds = 43, and the load at gm/ID = 11.3 (IC 2.9). Moderate inversion at the high bias forces the load's gm/ID up at the low bias, so gm3/gm1 comes out at 0.447 at tt rather than the 0.3 of the earlier sizing. With gamma from the tables, equation (2) then gives gamma_amp = 1.007 at tt.

| point | M1 VGS - vth, end of phase | M1 IC, end of phase | M3 IC, high bias | M3 IC, end of phase |
|---|---|---|---|---|
| tt_27 | -17 mV | 0.23 | 5.79 | 2.90 |
| ss_85 | -31 mV | 0.19 | 4.60 | 2.28 |
| ss_m40 | -2 mV | 0.32 | 9.00 | 4.55 |
| ff_m40 | -2 mV | 0.30 | 8.38 | 4.25 |
| ff_85 | -31 mV | 0.18 | 4.28 | 2.13 |
| sf_27 | -17 mV | 0.23 | 5.69 | 2.86 |
| fs_27 | -17 mV | 0.22 | 5.90 | 2.96 |

Note that the pair is only 2 mV below vth at -40 C. At the high bias it is above vth at every point (2 to 22 mV), which the rule allows.

### Summing node

The summing node's capacitance to ground is Cs = cgg - cgd of M1 plus the wiring allowance. M1's cgd is left out of Cs because it ties the summing node to the first-stage output, which swings about three times as much as the output near the loop's crossover. The loop model stamps it there as a feedback path of its own. The report gives Cs and, beside it, the whole cgg plus wiring at both bias ends and every point.

| point | Cs, high bias | Cs, end of phase | cgg plus wiring, high bias | cgg plus wiring, end of phase |
|---|---|---|---|---|
| tt_27 | 0.2031 pF | 0.1820 pF | 0.2482 pF | 0.2273 pF |
| ss_85 | 0.1934 pF | 0.1739 pF | 0.2376 pF | 0.2182 pF |
| ss_m40 | 0.2101 pF | 0.1892 pF | 0.2548 pF | 0.2340 pF |
| ff_m40 | 0.2190 pF | 0.1962 pF | 0.2649 pF | 0.2423 pF |
| ff_85 | 0.2004 pF | 0.1796 pF | 0.2459 pF | 0.2251 pF |
| sf_27 | 0.2011 pF | 0.1805 pF | 0.2456 pF | 0.2251 pF |
| fs_27 | 0.2050 pF | 0.1837 pF | 0.2509 pF | 0.2296 pF |

Cs stays within 0.25 pF everywhere, at most 0.2190 pF at ff_m40 and the high bias. The whole cgg plus 30 fF of wiring is over 0.25 pF at the high bias at ss_m40, ff_m40 and fs_27, because the pair is already at the least width that gm1 R allows. tests/test_sizing.py keeps that stricter figure as a strict expected failure, and signoff/pending lists it.

### Cost of going deeper

The report closes the first stage with the cost of placing the pair further below vth, at its sizing point, and of placing the load at a lower IC, at its own.

| M1 at ss_85, 35 uA | width | cgg per side | gm/ID | gm1 R |
|---|---|---|---|---|
| as sized, 31 mV below vth | 180.6 um | 0.188 pF | 21.43 | 1.50 |
| 81 mV below vth | 581.9 um | 0.534 pF | 23.84 | 1.67 |
| 131 mV below vth | 2041 um | 1.743 pF | 24.90 | 1.74 |

| M3 at ss_m40, 70 uA | width | cgg | gm/ID |
|---|---|---|---|
| as sized, IC 9 | 53.22 um | 0.092 pF | 9.47 |
| IC 3 | 162.5 um | 0.262 pF | 14.57 |
| IC 1 | 491.0 um | 0.710 pF | 20.73 |

With the tail fixed, a deeper pair gains little gm1 R for a large rise of the summing-node capacitance, because gm/ID is close to its weak-inversion limit already.

### Noise and gain

Note that gamma_amp at the end of the phase exceeds 1.0 at every point except the two at -40 C. At ss_85 it is 1.036 with gm1 R of 1.50, and by equation (1) the amplifier's share of the noise is then 2 gamma_amp/(1 + gm1 R) = 0.83 kT/C1, above the 0.8 kT/C1 that the noise budget leaves. ff_85 gives the same 0.83 kT/C1. tests/test_sizing.py keeps gamma_amp within 0.8 to 1.0 at tt as a strict expected failure. Equation (1) holds for a single-stage amplifier, though, and the noise model of the integrator (see Stability and noise of the integrator), which integrates this amplifier's own transfer functions, gives the pair and its loads 0.49 kT/C1 per side at ss_85 and the whole integrator 73.33 uV against the 80 uV of the noise row. Note also that gm/gds of the pair falls from 69 to 43 at L = 0.45 um, which the gain of the amplifier must allow for.

The report also gives the gain bounds. Equation (5) asks for 40.1 dB at OSR 20 and C1/C2 = 16. Equation (6) asks for 44.0 dB for the idle pattern of the modulator (p = 254.0 mV per side, see the modulator below) and a dead zone of 10 uV, so the open-loop gain needed is 44.0 dB, set by (6).

The figures of this section are those that `make size` printed at commit 571fe46, and the gain bounds those that it printed at commit 4b10ea4.

### Models and checks

The equations (1) to (6) of the reference paper are coded once in sympy (embsizer/equations.py) and turned into numpy functions. The noise model (embsizer/noise_model.py) integrates the noise transfer of a small-signal network from 1 kHz to 10 GHz. Its first use is the single-stage amplifier for which equation (1) was derived, which it reproduces within 0.1 %.

`embsizer noise-split` runs the first stage alone in a .noise analysis at tt and compares the load-to-pair noise power ratio at 10 MHz with the one that equation (2) implies (gm3/gm1 weighted by the two devices' own gamma). `make check-noise-split` gives 0.611 from .noise against 0.593 from equation (2), with gm3/gm1 = 0.447 in the run, and the limit is 25 %.

`make inpair-op` holds M1 at tt and the end-of-phase bias against the tables with a single .op. It gives gm = 0.881 mS (0.879 mS from the tables) and VGS = 0.682 V against a vth of 0.699 V, so the pair is in subthreshold there too, with cgg = 191 fF.

### The input pair cell

The first cell is the input pair `inpair` (M1, M2 and their dummies). Its netlist comes from templates/inpair.spice.j2 and its layout from embsizer/layout/inpair.py with the PDK's own PCells (nmosHV, ptap1), both from the committed sizing file. Every other row of the specification is open and listed in signoff/pending.

| port | function |
|---|---|
| d1, d2 | drains of M1 and M2 |
| g1, g2 | gates of M1 and M2 (the summing nodes) |
| tail | common source, fed by the tail current source |
| vss | ground, substrate and guard ring |

M1 and M2 are split into four unit devices each (45.16 um by 0.45 um, four fingers) in two rows, ordered D A B B A D over D B A A B D, so that both devices share one centroid and every row ends in a dummy tied to vss. A closed ptap ring tied to vss surrounds the group. The routing is in Metal1 and Metal2, and the ports are labelled on Metal1 in the top cell.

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

phics rises 28 ns after the amplifying phase starts (close_delay), when the slewing part of the step is over, and falls 17 ns before the next amplifying phase (open_lead), so that the tail is high for the last 17 ns of the sampling phase and the first 28 ns of the amplifying phase. Each time is counted to the middle of the edge. phics_b leads the rising edge and lags the falling edge by 1 ns, and both clocks have 0.5 ns edges. These times are in section [varsource] of design/integrator.toml, and the sizing search sets them.

`embsizer size` sizes the cell at tt from the tables. Every mirror device is made of equal units (1.84 um by 1 um, one finger), whose width puts M14 at gm/ID = 8 with iref = 10 uA shared by its two units. M13 is then given the even number of units that brings the high tail nearest 140 uA with its drain at the pair's tail level at the high bias (0.498 V at tt). That number is 30, so M13:M14:M15 = 15:1:1 rather than the plan's 14:1:1, because M13 sits about 0.35 V lower in VDS than the diode and 14:1:1 leaves the tail 3.5 % low. The tail comes out at 144.8 uA with phics open and 72.6 uA with it closed, 3.4 % and 3.7 % over the first stage's targets, and `make size` fails beyond 5 %. C_CS is a cap_cmim of 5.72 um square (50 fF). The switches are 0.3 um by 0.45 um, the smallest the PCells draw, to keep their charge off the common gate.

### Predicting the tail

`embsizer predict varsource` (`make predict`) integrates the common gate through the clock period from the tables, at every table point, and writes build/predict/schematic/varsource.toml with one waveform per point beside it. The common gate follows

    C_G dV/dt = iref - I14(V) - I15(Vg15, V)

where C_G is C_CS plus the gate capacitances of M13 and M14 from the tables. The gate of M15 is a second node, joined to the common gate through MS1 and pulled to vss through MS2, with both switches' currents and the charge that their gates push into both nodes on every clock edge taken from the tables. The drain of M15 stays on the common gate, so the charge of its channel (cdg in the tables) is handed to the common gate whenever g15 moves. A single-node form of the same equation, which joined and released M15 in one step, missed the transient by 6 to 10 % at the three points below, all of it at the edges.

The prediction also fits the closed forms to both edges: the overdrive as V_f tanh(t/tau + c) on the rise and V_f coth(t/tau + c) on the fall for square-law devices, and a logistic current in subthreshold. The report names the form that fits better and gives its time constants, the tail at the start and end of the amplifying phase, and the time the tail needs after phics opens to come within 1 % of its high value. `make size` fails when that time is not shorter than open_lead, the 17 ns between the opening of phics and the start of the amplifying phase, at tt, ss_85 or ff_m40.

| point | passives | tail level | high | low | start of phi2 | return to 1 % | fall tau | rise tau |
|---|---|---|---|---|---|---|---|---|
| tt_27 | typical | 0.498 V | 144.75 uA | 72.56 uA | 144.55 uA | 14.1 ns | 4.54 ns | 6.25 ns |
| ss_85 | wcs | 0.469 V | 144.32 uA | 72.44 uA | 143.90 uA | 15.8 ns | 5.10 ns | 7.08 ns |
| ff_m40 | bcs | 0.530 V | 145.17 uA | 72.71 uA | 145.08 uA | 12.6 ns | 4.09 ns | 5.57 ns |

The time constants are those of the square-law forms, which fit better at these three points, within 0.6 % of the high current in rms. By hand, C_G/((k14 + k15) V_f) = 2 C_G/(gm14 + gm15) with C_G = 243 fF at tt gives 4.61 ns for the fall, against the fitted 4.54 ns. Note that the plan's first cut (iref of 5 uA, a ratio of 28 and M13 at the pair's gm/ID with L = 0.45 um) starts the amplifying phase at only 83 % to 89 % of its high value, and tests/test_varsource.py holds that it misses.

### Holding the prediction against a transient

`embsizer check tanh` (`make check-tanh`) runs the cell alone for four clock periods in ngspice at tt, ss at 85 C with wcs passives and ff at -40 C with bcs passives. Ideal sources give phics, phics_b and iref, and the tail pin is held at the pair's tail level by a voltage source. The check takes the largest difference between the predicted and the simulated tail current over the last period, which must stay within 5 % of the high current at every point.

| point | largest difference |
|---|---|
| tt_27 | 2.97 % |
| ss_85 | 2.38 % |
| ff_m40 | 3.90 % |

The figures of both tables are those that `make predict` and `make check-tanh` printed at commit b6c6559.

### Drawing

The mirror units are placed in two rows inside the matched group `varsource_match_mirror`, with a dummy tied to vss at every row end and a closed ptap ring tied to vss around them. The rows are point-symmetric about the centre of the group, with M14 and M15 as pairs in the middle, so that M13, M14 and M15 each have their centroid at the centre. The sources run in Metal1 to the ring, and Metal2 tracks take the drains and gates to Metal1 straps right of the ring. The switches sit in one row right of the straps, below C_CS, the kit's cmim, whose top plate is taken down to the iref strap and whose bottom plate to the ring by via stacks. The ports are labelled on Metal1 in the top cell. The internal net g15 is labelled on its strap as well, so that the project's own checks can name it, and the extracted netlist keeps it internal.

## The amplifier

The amplifier `dynamp` follows sections II.B to II.E of the reference paper and keeps its device names. It instances the input pair and the variable current source as cells, and adds the loads M3 and M4, the class-AB output stage with its trim sources, both common-mode loops, the Miller networks and a bias network. embsizer/topology.py describes it once, and templates/dynamp.spice.j2 renders it into build/netlist/dynamp.spice. It is simulated on the schematic only, because its layout is not drawn yet.

| pin | function |
|---|---|
| inp, inn | inputs, the gates of M1 and M2 (the integrator's summing nodes) |
| outp, outn | outputs |
| vcmo | output common-mode reference, 1.65 V, the charge level of the refresh banks and the hold level of the Miller capacitors' output plates |
| iref | reference current input, 10 uA into the chip |
| phics, phics_b | bias switch clock of the variable current source, high for the low tail |
| phi1, phi1_b | sampling phase and its complement; the Miller networks and refresh bank A are connected while phi1 is high |
| phi2, phi2_b | amplifying phase and its complement; both plates of each Miller capacitor are held and refresh bank B is connected while phi2 is high |
| vdd, vss | 3.3 V and ground |
| oc | gate of the output common-mode pull-downs, labelled on the existing net; only testbenches connect to it |

### Operation

The first-stage outputs d1 and d2 drive the PMOS output devices M5 and M6. Each output is also pulled down by a mirror fed from the opposite branch: M7, driven by d2, feeds the diode M9, and M10 copies it onto outp, so that outp is pushed by M5 and pulled by M10 in opposite sense to the same input. M8, M11 and M12 do the same for outn. M10 and M12 are sized from the tables to carry 0.86 to 0.95 of the opposite pull-up's current (0.90 to 1.08 in ngspice, see sizing), so that when both pull-ups move together (in slewing and at every tail step) the output stage keeps most of its common mode by itself. The PMOS trim sources MP1 and MP2 feed each output about 10.5 uA from the bias line, and the output common-mode pull-downs MCM1 and MCM2 take what M10 and M12 leave of the pull-ups and the trim sources, about 12.8 uA each.

The output stage's quiescent current does not follow the tail. A replica M5R, a quarter of M5, carries a fixed 5 uA from iref, and the first-stage common-mode loop holds the common mode of d1 and d2 at the replica's gate level, so that M5 and M6 carry about 21 uA at both tail levels. Each of d1, d2 and the replica's gate goes through a buffer made of an NMOS follower and a PMOS follower. The buffered d1 and d2 are averaged by two rppd resistors of 20 kOhm into node cm, and an NMOS-input amplifier compares cm with the buffered replica level and drives the load gates lg. The replica's own buffer takes the followers' level shift, so only the followers' mismatch offsets the loop. A 50 fF cap_cmim from lg to each of d1 and d2 compensates the loop.

The output common-mode loop is switched-capacitor. Each output has two refresh banks of 100 fF (cap_cmim) that take turns. Bank A sits between its output and oc while phi1 is high and is charged to vcmo and the refresh level ocr while phi2 is high, and bank B the other way round. The bank that enters carries exactly vcmo less ocr, so the loop resets in every phase and needs no error amplifier. The outputs settle at oc plus vcmo less ocr. ocr therefore has to equal the gate level that MCM needs, and it comes from a copy of one output half scaled down four times (copies of M5 and M7 on rg, of MP on the bias line, of M9 and M10, and of MCM). An NMOS follower holds the copy's drains near vcmo, because with the copy of MCM diode-connected they sat 0.9 V lower and the outputs settled 40 mV low. The copy of MCM is narrowed to 0.95 of its share to centre the settled common mode on vcmo. Each switch on oc has a dummy of half its width in antiphase, which takes back the charge that the switch leaves on oc in the gap between the phases. oc has no DC path, so the static testbenches hold it with a servo (see benches).

Each Miller network runs from a first-stage output through a PMOS switch, the capacitor Cc (0.8 pF, cap_cmim), the resistor Rc (2.6 kOhm, rppd) and a transmission gate to its output, all closed while phi1 is high. While phi2 is high the first-stage plate of Cc is held at the quiescent level of d1 and d2 by a second replica of M5 (M5H), and the other plate at vcmo. The networks therefore never load the outputs while they settle and never float.

The bias network mirrors iref from an NMOS diode into every NMOS sink, and through a PMOS diode into every PMOS source. One PMOS source feeds the variable current source's iref, because the voltage at that pin moves with phics and cannot bias anything else. Every bias device is made of units of 3 um by 3 um (NMOS) or 6 um by 3 um (PMOS).

### Sizing

The devices outside the first stage and the current source are sized by hand in the [amplifier], [amplifier_devices] and [amplifier_units] sections of design/integrator.toml. `embsizer size` copies them into the sizing file and evaluates the whole amplifier from the tables at both bias ends of every table point. It chains the bias network, the fed current source, the replica, the pair at its own tail level, the loads, the output stage, the pull-down, the trim source and the copy of the output half into one operating point, and reports the tail, M5's current, the regions of M3 and M5, the level of d1 and d2, the pull-down share, MCM's current, the gate level oc that MCM needs, the refresh level ocr, the estimated offset of the output common mode (oc less ocr) and the predicted gain.

`make size` fails when M5's current differs between the two bias ends by more than 10 % at any point, when M3 and M5 are not in the same region at either end, or when the pull-down share (M10's current over M5's) leaves 0.85 to 0.95 (share_min and share_max of the design file). At every point and both ends both M3 and M5 are in moderate inversion (M5 at IC 3.1 to 6.9, M3 at IC 2.4 to 9.6), and M5's current changes by at most 0.5 % between the ends.

| point | share | MCM | oc | ocr | estimated offset |
|---|---|---|---|---|---|
| tt_27 | 0.897 | 12.74 uA | 0.660 V | 0.669 V | -9.2 mV |
| ss_85 | 0.859 | 13.48 uA | 0.700 V | 0.706 V | -6.5 mV |
| ss_m40 | 0.895 | 12.77 uA | 0.764 V | 0.763 V | +1.0 mV |
| ff_m40 | 0.948 | 11.74 uA | 0.617 V | 0.630 V | -12.3 mV |
| ff_85 | 0.900 | 12.72 uA | 0.552 V | 0.572 V | -19.7 mV |
| sf_27 | 0.886 | 12.99 uA | 0.696 V | 0.702 V | -6.0 mV |
| fs_27 | 0.909 | 12.50 uA | 0.623 V | 0.635 V | -12.5 mV |

The figures are those of the low bias, from which the high bias differs by at most 0.1 mV in the offset and 0.001 in the share. The share is set at ss_85 and ff_m40, at the two ends of the range. In ngspice the share is higher and spreads further. An .op of dynamp with the tail low and the servo on oc gives 0.902, 0.965 and 1.075 at ss_hot, tt and ff_cold, so the tables read it 5 to 12 % low. That spread (1.19 from the least to the greatest) is more than the range allows (1.12), so no width of M10 alone brings the simulated share within 0.85 to 0.95 (5 um in five fingers gave 0.818 to 0.963, and 4.5 um gave 0.734 to 0.859). The miss stands in signoff/pending. The settling and supply rows are met with the shares that ngspice gives, and above 1 MCM still carries 8.9 uA, because the trim source feeds it. tests/test_amplifier.py holds the tables' share, oc and ocr at tt within 10 % of that .op (7.0, 5.1 and 7.1 % apart). The estimated offset leaves out the charge of the switches and the outputs' move in the settle bench, which measures -3.3, -3.6 and -1.6 mV at tt, ss_hot and ff_cold (see the integrator).

| branch at tt_27 | high tail | low tail | average | plan |
|---|---|---|---|---|
| tail (M13) | 152.2 uA | 76.6 uA | 91.7 uA | 140, 70 and 84 uA |
| output stage, both sides | 43.9 uA | 43.7 uA | 43.7 uA | 40 uA |
| trim sources MP1 and MP2 | 21.0 uA | 21.0 uA | 21.0 uA | 20 uA |
| class-AB mirrors | 11.5 uA | 11.4 uA | 11.4 uA | 10 and 5 uA |
| followers | 7.8 uA | 7.8 uA | 7.8 uA | 8 uA |
| first-stage common-mode amplifier | 3.8 uA | 3.8 uA | 3.8 uA | |
| copy of the output half and its follower | 10.9 uA | 10.9 uA | 10.9 uA | 3 uA |
| iref and bias | 36.3 uA | 36.3 uA | 36.3 uA | 10 uA |
| total | 287.3 uA | 211.4 uA | 226.6 uA | about 170 uA |

The average takes the tail high for the share of the period that bias_high_share of the design file gives, and leaves out the switches' charge. That share was 0.2 at that commit, with both phics edges 20 ns from the start of the amplifying phase, and it is 0.225 on the searched design. The settle bench measures 226.3 uA at tt. The tail is 8.7 % over the plan's 140 uA, 3.4 % from the current source's own sizing and 5 % from the PMOS feed, whose VSD is about 1.6 V above that of its diode. The bias branch is three times the plan's, because of the PMOS diode (5 uA), the feed (10.5 uA) and the replicas (5 uA each), and the copy of the output half draws 10.9 uA against the plan's 3 uA. The sizing search is to win this current back. The figures of this section are those that `make size` printed at commit 1fabed1, before its commit.

### Gain prediction

`embsizer predict amplifier` (part of `make predict`) takes the operating point of each specification corner at both bias ends and solves a small nodal model of the differential half circuit, with every device's gm, gds, cgg and cgd from the tables. The pair's cgd is stamped between the summing node and the first-stage output. oc holds still for a differential signal, so MCM and MP load the output with their gds alone. The predicted gains (V/V) go to build/predict/schematic, one file per set of conditions (process, temperature, supply and the resistor and capacitor corners), for example tt_27C_3.3V_res-typ_cap-typ.toml with the keys gain_high and gain_low of section [openloop]. The prediction of the extracted netlist will go to build/predict/extracted.

### Benches

Both testbenches drive dynamp from ideal sources (vdd, iref, vcmo, the clocks) with the Miller networks in their amplifying-phase state, and load each output with cload. Each output is fed back to the opposite input through 1 GH, taking only the differential output, so the inputs sit at vcmi (1.2 V) and the outputs at their own common mode for the operating point, while the ac run sees the open loop. Because oc has no DC path, a noiseless source drives oc through 1 GH as a servo, 0.7 V plus 0.4 V times tanh(1000 (output common mode less vcmo)), which holds the output common mode at vcmo at DC and leaves oc to the banks from 1 kHz up. A linear servo of gain 1000 left ngspice without an operating point at some swing levels, and the bounded form converges. The operating point starts from oc at 0.7 V and the outputs at vcmo (.nodeset), because from zero ngspice found none at ff_cold and in some mismatch samples. The post script embsizer/bench.py reads what each run printed, prints the servo's level of oc, judges the DC levels and prints the figures.

| bench | setting | figures |
|---|---|---|
| openloop | phics open (high tail), then closed (low tail) | gain_db at each end, the outputs' and oc's DC levels, high_iout_ua and low_iout_ua (mean quiescent current of M5 and M6), iout_spread_pct, and gain_error_pct against the prediction for the run's conditions at a corner run |
| swing | low tail, the differential output set so that outp takes every 0.25 V from 0.4 V to 2.9 V | gain_db and the level of oc at each level, swing_least_db |

A run whose outputs stray more than 50 mV from vcmo (openloop) or from their target level (swing) prints no gain for that end or level and exits with an error, so that the whole run gives no value. A run with no matching prediction fails in the same way.

| corner | gain, high / low tail | oc, high / low tail | output current, high / low | gain error, high / low | least swing gain |
|---|---|---|---|---|---|
| tt | 62.34 / 62.38 dB | 0.6140 / 0.6139 V | 15.83 / 15.72 uA | 7.0 to 7.3 % | 60.56 dB |
| ss_hot | 62.46 / 62.51 dB | 0.6579 / 0.6578 V | 15.83 / 15.72 uA | 4.9 to 5.1 % | 60.16 dB |
| ff_cold | 62.05 / 62.10 dB | 0.5634 / 0.5633 V | 15.84 / 15.73 uA | 11.4 to 11.5 % | 60.81 dB |

Over the 30 mismatch samples at tt the gain is at least 61.47 dB and the least swing gain 59.79 dB. These figures are those of `signoff sim` runs of each bench on the schematic of the searched design at commit ecf3e37, whose output stage has three fingers in place of the hand design's four (21 uA per side, 62.30 dB at worst, commit 1fabed1). The gain rose by about 4 dB with the change, because the 150 kOhm sense resistors no longer load the outputs. The swing figures are taken with the servo holding the output common mode on vcmo, so they leave out the offset of the settled common mode that mismatch of the copy of the output half gives in use (see the integrator's settle bench).

### Common-mode loops

`make check-cm-loop` renders the test variant dynamp_cmbreak from the same template. In it the gate of the first-stage common-mode amplifier MC1 is cut from the averaging node, which comes out as the port cm_sense beside the cut gate cm_gate, and the gates of MCM1 and MCM2 are cut from oc and come out as oc_gate. For each loop, corner and bias end, `embsizer check cm-loop` closes the cut for DC through 1 GH, drives the gate side through 1 F, closes the other cut with 1 mOhm, and takes the loop gain L = -v(sense)/v(gate) from an ac run, with oc as the output loop's sense node. The bench's servo holds oc_gate at DC through 1 GH, as the static benches hold oc, and starts its operating point at 0.7 V (.nodeset), without which ngspice found none at ff_cold. The margin is 180 degrees plus the continuous phase of L at its unity crossing. A loop whose gain is not positive at 1 kHz, that has no single unity crossing, or whose margin exceeds 180 degrees fails, and so does a run whose output common mode lies more than 50 mV from vcmo. Each margin must be at least 45 degrees.

| loop | tt, high / low | ss_hot, high / low | ff_cold, high / low | unity crossing |
|---|---|---|---|---|
| first stage | 55.2 / 52.7 deg | 58.6 / 56.3 deg | 51.5 / 48.8 deg | 16 to 26 MHz |
| output | 93.0 / 92.9 deg | 92.7 / 92.7 deg | 93.4 / 93.4 deg | 28 to 34 MHz |

The output loop is a single pole. Its gain at 1 kHz is only 16 to 19 (the gm of MCM into the outputs' own conductance), so the loop crosses with its output pole alone. The outputs' common mode lies within 0.33 mV of vcmo in every run, with oc at 0.628 V, 0.675 V and 0.573 V at tt, ss_hot and ff_cold. These margins are those that `make check-cm-loop` printed at commit 1fabed1. The method is checked on a stand-in of ideal elements (tests/cases/cm_loop_standin.spice), whose margins it measures within 0.003 degrees of the hand figures.

The first-stage loop holds d1 and d2 only in the static state. In the settle bench the common mode of d1 and d2 rises by about 0.2 V when the tail falls at the phics edge in the amplifying phase and falls by about 55 mV when it rises before the next, and it takes 40 to 60 ns to come back. These figures are from the hand design of commit 1fabed1, whose phics edges lay 20 ns from the start of the amplifying phase on either side. This sets the last millivolts of the outputs' settling at ss_hot and the hold (see the integrator).

## The integrator

The integrator cell contains C1 and C2 of both halves, the switches of both phases and dynamp. C1 is 32 and C2 is 2 cap_cmim units of 0.125 pF, repeated as instances in the netlist, as they will be in the capacitor array. In phi1 a transmission gate (SN and SP) puts the input on the bottom plate of C1 while an NMOS (ST) holds the top plate at vcmi. In phi2 a second transmission gate and an rppd of 1.5 kOhm take the bottom plate to the reference, and a second NMOS joins the top plate to the summing node. The summing node of each half drives the amplifier input whose output that half's C2 feeds back from, so each half integrates without inversion: outp moves by C1/C2 times inp less refp in every amplifying phase. fbp and fbn are the output plates of C2, which the parent joins to outp and outn. The sizes are in sections [integrator] and [integrator_devices] of the design file, and `make size` copies them into the sizing file.

The template has a test variant, integrator_ccon, in which the amplifier's Miller switches are held on and its plate holds off in both phases, so Cc stays on the outputs during phi2. It serves only the review run of finding V2.

The Miller plates are held during phi2 by a replica of M5 of their own (M5H, fed like M5R). When the plates were held at M5R's gate, the output common mode's charge that they carry moved the first-stage loop's target at every phase change, and the outputs crept by about 9 mV for 100 ns after the step.

### Settle bench

benches/settle.spice runs the clocks for two periods with the input equal to the reference and the outputs starting at vcmo less and plus 0.5 V. In the second amplifying phase the input moves by 62.5 mV per side, C1 samples it in the third period, and that period's amplifying phase is stretched to 1 us so that its end gives the settled value of each output. A normal sampling phase follows for the hold. Each period begins with phi1, and phi1 is high at the start so that C1 has a DC path. The summing nodes have none, so the deck starts them with .ic at vcmi plus the reference common mode less the input common mode. oc has none either. At the operating point oc meets the refresh level only through the off switch of the bank being charged, and ngspice finds no operating point on a node that leakage alone holds, so a switch that opens as the run starts ties oc to ocr for the operating point. The bank across the outputs then holds the charge of the periodic state. The .param oc_start sets another start (0 V or more) for the start-up check. The 1 pF load stays connected, as the locked rows have it, and a .param setting connects it in phi1 only. The post script reads the waveforms that the deck writes and prints these figures:

| figure | meaning |
|---|---|
| settle_ns | time from the start of the stretched amplifying phase until the output stays within 1 mV of its value at the end of that phase, for each output |
| hold_mv | the output at the end of the following sampling phase less its settled value, as a magnitude, for each output |
| kick_mv | the greatest distance from the settled value during that sampling phase, for each output |
| supply_ua | the vdd current, iref included, averaged over the second period |
| cm_change_mv | the output common mode at the end of the second settled amplifying phase less that at the end of the first |
| cm_offset_mv | the settled output common mode less vcmo |
| settle_error_pct | the settling model's time against the slower output, at a corner run |

A run in which an output does not move by 1 V within 10 %, or whose output common mode changes by more than 1 mV between the two settled periods, prints its figures and exits with an error, so that the run gives no value. The second rule holds the refresh to its periodic level before the step is judged.

| run | worse output | supply | cm_change_mv | cm_offset_mv | hold, worse output |
|---|---|---|---|---|---|
| tt | 69.31 ns | 210.1 uA | -0.059 | -7.02 | 0.81 mV |
| ss_hot | 77.81 ns | 208.7 uA | -0.040 | -6.79 | 3.74 mV |
| ff_cold | 61.95 ns | 212.2 uA | -0.135 | -6.91 | 3.87 mV |
| 40 samples at tt | 67.18 to 76.14 ns | 198.2 to 219.4 uA | -0.59 to +0.42 | -46.0 to +61.5 | up to 10.2 mV |

These are the figures of `signoff sim signoff/integrator.toml settle --schematic` at each corner and over the samples at tt (40 samples of signoff's fixed-seed draw, of which the first 30 make the mismatch rows), on the searched design at commit ecf3e37. The hand design (commit 1fabed1) settled in 65.35, 77.37 and 55.65 ns at 224.9 to 228.3 uA and held within 8.9 to 14.4 mV.

The settling and hold figures are those of the step that the bench makes, centred on vcmo, with the outputs moving from vcmo less and plus 0.5 V to vcmo plus and minus 0.5 V. This is also the modulator model's largest move, and the settle check and the sizing search run the same step. A 1 V step that is not centred on vcmo can miss the settling row on the schematic. At ss_hot it misses both for a step that starts at vcmo and for steps into either end of the 0.4 V to 2.9 V range, and at tt over mismatch samples it misses for steps into the range ends. In these steps the differential output settles in time, but the slower output is held by the output common mode, which the tail's fall at the phics edge throws off. The settling_mc40 stretch row is therefore met on the schematic for the centred step only (76.14 ns at most over the 40 samples). The hold can also be much larger for other steps, because an output that ends near the low end of the range moves much further in the sampling phase that follows.

The settled common mode spreads over the samples because the copy of the output half that sets ocr is a quarter of its size. The spread in the table is that of signoff's draw, and mismatch of the copy can put the settled common mode much further from vcmo in other samples.

### Output common mode

Before this change each output took 120 to 171 ns to settle within 1 mV while the differential part took 44 to 71 ns. The output common mode was thrown off by the class-AB slewing and by the tail's steps, and the error amplifier of the old loop, with its rppd sense resistors, needed 35 to 40 ns per time constant. The output stage now keeps most of its common mode by itself (pull-downs at 0.90 to 1.08 of the opposite pull-up in ngspice), and the switched-capacitor loop has the gm of MCM into the outputs alone, which crosses unity at 28 to 34 MHz.

A single refresh bank with a refresh capacitor of a third of the sense capacitor left the common mode moving by 13 to 32 mV from one settled period to the next. The two banks that take turns reset the loop in each phase. What remains is the share of the bank's error that the capacitance of oc itself (mostly the gates of MCM) keeps from one phase to the next, 2 to 4 %, which is why the bench starts oc at the refresh level. Started at 0.70 V instead of the 0.63 V of the refresh level at tt, the common mode still moved 2.6 mV between the settled periods.

The hold is not met. It is set by the difference of output common mode between the end of phi1 and the end of phi2. With the tail held at its low value through the whole run the hold is 0.30 mV at tt, so the charge of the banks' switches is not the cause. The cause is the tail's return in phi1, open_lead before phi2 (17 ns on the searched design). On the hand design, with open_lead at 20 ns, the first stage's common mode fell by about 55 mV as the tail rose and rang back over 40 to 60 ns, M5 and M6 followed it, and MCM carried the part of that change that M10 and M12 did not, so the outputs ended phi1 up to 19 mV off the level of phi2. Three attempts were made on the causes, in scratch runs of the settle bench outside CI, at tt unless named, on netlists of this change with each variation made by hand.

| attempt | hold, worse output | supply | what it shows |
|---|---|---|---|
| as built, phics 20 ns before phi2 | 11.4 mV (8.9 and 14.4 at ss_hot and ff_cold) | 226 uA | |
| pull-down share raised from 0.87 to 0.95 (M10 of 5.5 um) | 12.0 mV | 219 uA | the share cuts the output's part of the disturbance but not the mirror's lag |
| phics opened 55, 65 and 75 ns before phi2, so the first stage recovers before phi1 ends | 1.2, 0.63 and 0.99 mV at tt, 7.6, 3.0 and 1.5 mV at ss_hot | 231 to 242 uA | the first stage recovers too slowly at ss_hot, and the current nears the limit |
| phics opened at the end of phi1 (open_lead 0 and 3 ns) | 0.15 to 0.32 mV and 0.25 to 0.48 mV at three corners | 211 to 216 uA | no tail step falls in phi1, settling is unchanged (66.0, 78.1 and 56.6 ns), but the tail is then not back within 1 % when phi2 starts, which `make size` requires |
| sizing search (Sizing search), 40 trials with open_lead of 16 to 30 ns | 0.81 mV at tt, 3.74 and 3.87 mV at ss_hot and ff_cold | 210 uA | the output stage, the feedback and the phics edges cut the worst hold from 14.4 to 3.9 mV, but the tail's return in phi1 still sets it at the slow and fast corners |

The first-stage loop's speed is therefore what the hold needs. The sizing search, which does not size that loop, brought the hold to 3.87 mV at worst, and the settle check's rows stay listed. The attempts' figures are from scratch runs on two earlier prototypes of this change (refresh level from a copy of MCM alone, no dummies), so they are not checked by CI.

The switched load puts a common-mode step of about 0.2 V on the outputs in the gap between the phases, when neither bank holds oc and the outputs carry no load. Without the dummies on oc, outp then moved only 0.8996 V in the stepped phase at ss_hot, counted from the first instant of the phase, and the settle check could not judge the run. With them it moves 0.918 to 0.930 V in the switched setting, and 0.98 V from the end of the sampling phase before.

### Settle check

`embsizer check settle` (`make check-settle`, part of `make`) runs benches/settle.spice in ngspice in the project's own settings. It changes the deck's .param lines for each setting and fails when a line is not there. It puts the corner's models, temperature and parameters from the locked limits file in front of the deck, and judges each run with the functions of the settle bench's post script. Each output must settle within 80 ns of the start of the stepped amplifying phase, and at the end of the sampling phase after it must lie within 1 mV of its settled value. In every judged setting the output common mode must change by at most 1 mV between the settled periods, and in the locked setting it must settle within 10 mV of vcmo. A run that ngspice fails, whose step is not 1 V within 10 %, or whose log or waveforms are missing fails the check.

| setting | change to the deck | corners | rows |
|---|---|---|---|
| switched | load_switched = 1, so the load is connected in phi1 only and returns with the charge of its last sample | tt, ss_hot, ff_cold | settle_ns, hold_mv, cm_change_mv |
| cm_high | incm = 1.75 V, refcm = 1.65 V | tt, ss_hot, ff_cold | settle_ns, hold_mv, cm_change_mv |
| cm_low | incm = 1.55 V, refcm = 1.65 V | tt, ss_hot, ff_cold | settle_ns, hold_mv, cm_change_mv |
| locked | none, the load stays connected | tt, ss_hot, ff_cold | hold_mv, cm_change_mv, cm_offset_mv (the settling of this setting is the sign-off row) |

Each run has its own folder under build/check/settle, and two run at a time with one ngspice thread each. The check prints settle_ns, hold_mv and kick_mv of both outputs, supply_ua, cm_change_mv and cm_offset_mv for every run, and its last line is PASS or FAIL. The twelve runs took 95 s on two workers.

| setting | tt, settle / hold | ss_hot, settle / hold | ff_cold, settle / hold | largest kick | common mode off vcmo |
|---|---|---|---|---|---|
| switched | 73.4 ns / 2.523 mV | 70.74 ns / 2.635 mV | 66.59 ns / 8.89 mV | 899.9 mV | -6.83 to -6.45 mV |
| cm_high | 69.2 ns / 0.9754 mV | 77.57 ns / 3.707 mV | 61.93 ns / 3.509 mV | 219.6 mV | -6.96 to -6.86 mV |
| cm_low | 69.42 ns / 0.6946 mV | 78.14 ns / 3.672 mV | 61.98 ns / 4.212 mV | 210.8 mV | -6.98 to -6.78 mV |
| locked | 69.31 ns / 0.8091 mV | 77.81 ns / 3.744 mV | 61.95 ns / 3.866 mV | 215.3 mV | -7.02 to -6.79 mV |

Each figure is the worse of the two outputs, as `make check-settle` printed it on the searched design at commit ecf3e37, and the change between the settled periods is at most 0.14 mV in every run. Every setting settles in time and holds within 1 mV at tt, except the switched load, but none holds at ss_hot and ff_cold, so all four are listed in signoff/pending. The hand design of commit 1fabed1 held within 8.7 to 19.0 mV in the same runs. The judging is checked on an integrator stand-in of ideal elements (tests/cases/settle/integrator_standin.spice), and tests/test_settle_check.py holds its figures to those that the post script prints.

`make review-v2` runs `embsizer check settle --setting ccon`. It settles the ccon variant of the integrator, in which Cc stays on the outputs in both phases, in the locked setting at tt beside the clean integrator. The ccon variant settles in 142 ns and the clean integrator in 69.31 ns on the searched design (165.1 and 65.35 ns on the hand design). The two runs take about 15 s on two cores, so the target is part of `make`. The locked setting runs only at tt here, so a pass there never shows its listed row stale; only a run at all three of its corners can.

### Start-up and the servo's level

`embsizer check startup` (`make check-startup`, part of `make`) runs sim/startup.spice, the integrator for 20 periods with the input equal to the reference and both outputs started at vcmo, at tt, ss_hot and ff_cold. One run starts oc at the refresh level, as the settle bench does, and two more start it at 0 V and at vdd. The check also runs benches/openloop.spice at each corner. Two rows of the project's own are judged at every corner:

| item | rule |
|---|---|
| oc_level | oc at the end of the 20th amplifying phase of the run from the refresh level lies within 5 mV of the servo's level in the openloop bench with the tail low |
| start_low, start_high | the output common mode at the end of the 20th amplifying phase lies within 1 mV of the run from the refresh level, and no output leaves 0 V to 3.3 V |

| corner | servo's oc | transient's oc | difference | from 0 V, within 1 mV from | from vdd, within 1 mV from | lowest output from vdd |
|---|---|---|---|---|---|---|
| tt | 0.62789 V | 0.62786 V | -0.022 mV | period 2 | period 5 | -2.7 mV |
| ss_hot | 0.67525 V | 0.67532 V | +0.076 mV | period 2 | period 5 | -2.0 mV |
| ff_cold | 0.57331 V | 0.57308 V | -0.232 mV | period 2 | period 6 | -1.3 mV |

The level of the servo is that of the circuit itself, and from either rail the loop reaches its periodic level well within 20 periods. From vdd, though, the outputs, which oc at vdd first holds at ground, dip by 1.3 to 2.7 mV below vss for about 0.5 ns at the first phi1 edge, and the check counts that as leaving the supply, so the three start_high items stand in signoff/pending. A failing item passes the check only while signoff/pending lists it as embsizer:startup:ITEM:CORNER, and a listed item that passes fails the check. The twelve runs took 175 s on two workers. Note that sim/startup.spice sets the phics times in its own .param line, which the sizing search does not rewrite, so it still closes and opens phics 20 ns from the start of the amplifying phase, the hand design's times, rather than the searched 28 ns and 17 ns. The check's figures are held against a stand-in of ideal elements (tests/cases/startup) whose periods and levels tests/test_startup.py works out by hand.

## Integrator pins

The integrator's inputs must keep this rule, because the summing nodes settle at vcmi plus the reference common mode less the input common mode.

| pin | function | rule |
|---|---|---|
| inp, inn | input, sampled on C1 in phi1 | common mode equal to that of refp and refn within 0.1 V |
| refp, refn | reference (DAC) input, connected to C1 in phi2 | common mode equal to that of inp and inn within 0.1 V |
| vcmi | summing-node common mode | 1.2 V |
| vcmo | output common mode | 1.65 V |
| oc | gate of the amplifier's output common-mode pull-downs, labelled on the existing net | left open in use, and only static testbenches drive it |

The input and reference full scale is 1 V differential peak (0.5 V per side) about a common mode of 1.65 V (vcm_input in the design file). With C1/C2 = 16, the outputs stay inside 0.4 V to 2.9 V only while the input less the reference stays under about 78 mV per side in each amplifying phase, which the modulator below ensures.

Each 200 ns period begins with the sampling phase, and the amplifying phase takes its second 100 ns. The settle bench (benches/settle.spice) and the start-up check (sim/startup.spice) switch phi1 and phi2 inside the phases as below, with times counted from the start of the amplifying phase.

| clock | rises | falls |
|---|---|---|
| phi1 | 101 ns to 101.5 ns | 1.5 ns to 1 ns before the start |
| phi2 | 1 ns to 1.5 ns | 98.5 ns to 99 ns |

Settling is timed from the start of the amplifying phase, not from the rise of phi2, so a clock generator with a longer non-overlap delays the settling by as much.

## Settling of the amplifying phase

`embsizer predict settle` (the last step of `make predict`) steps the integrator through the amplifying phase of the settle bench's step, in which each output moves 1 V from half a step below vcmo to half a step above it. C1 starts with 62.5 mV across it, and its charge reaches C2 only through R, the phi2 path of one C1, so R C1 is a pole of the signal path. The model solves a differential half and a common-mode half together. The differential nodes are the bottom plate of C1, the summing node, the first-stage output, both class-AB mirror nodes and the output. The common-mode nodes are the bottom plate of C1, the summing node, the output and oc.

| part | taken from |
|---|---|
| tail current | the trajectory of `embsizer predict varsource` at the same point, time 0 at the start of the amplifying phase, held at its low value after phics would open |
| input pair | a tanh of the summing node with the tail of each instant, so the pair can steer its whole tail |
| gm1, gds1, Cs, M1's cgd, the first-stage and output capacitances, MCM's cgg and cgd | the amplifier's operating points at both bias ends, interpolated linearly in tail current |
| loads M3 and M4, output devices M5 and M6, class-AB mirrors M7 to M12, trim sources MP1 and MP2, output common-mode pull-downs MCM1 and MCM2 | large-signal currents from the tables at their own gate and drain levels, which also set the output current limit |
| first-stage outputs' common mode | the level of d1 and d2 at each bias end, interpolated in tail current like the other operating-point values |
| R | the bottom-plate transmission gate and the top-plate NMOS in triode at the tables' least vds (50 mV), with sources at the reference (1.65 V) and the summing node (1.2 V), plus the rppd at the corner's sheet resistance |
| C1, C2, the 50 fF first-stage compensation capacitors and the sensing refresh bank of 100 fF on each output | cap_cmim at the corner's capacitor corner |
| load | cload (1 pF) on each output throughout, as the locked benches connect it |

Cs is M1's cgg less its cgd plus the summing-node wiring of the design file. The cgd is placed between the summing node and the first-stage output, and M5's cgd between the first-stage output and the output. For the differential half oc holds still, so the sensing bank loads the output to ground. The Miller networks are left out, because both their plates are held during phi2. The phi2 switches close at once 1.25 ns into the phase, at the middle of the settle bench's phi2 edge. The tables stop at a vsb of 1.6 V, so the transmission gate, whose source sits 1.65 V from both bulks, is read at 1.6 V.

The common-mode half carries what the differential half leaves out. The output stage's currents are taken at both outputs, and their average drives the output common mode. It is the part of the change of M5 plus M6 that M10 and M12 do not carry, both while the first stage swings far and at the tail's fall, where the first-stage outputs move from one bias end's level to the other's. The common mode reaches oc through the sensing bank and MCM's cgd, against MCM's own gate capacitance, and MCM1 and MCM2 pull it back from oc's actual level. The first-stage outputs hold still for the common mode, so M5's cgd goes to ground. The pair's sources follow its gates, which leaves only M1's cgd and the wiring on the summing node, and C2 loads the output in series with C1. The loop's time constant is therefore

    tau_cm = (C_out + C2 C1/(C1 + C2) + C_bank (1 - k)) / (k gm_MCM + g_out),  k = C_bank/(C_bank + C_oc)

with C_out the output's capacitance to ground (cload and the drains of M5, M10, MCM and MP), C_bank the sensing bank plus MCM's cgd, C_oc MCM's cgg less its cgd, and g_out the gds of M5, M10, MCM and MP. Each output is the differential half plus or minus the common mode.

The model runs to 1 us. settle_ns is the time from the start of the amplifying phase until the slower output stays within 1 mV of its value at 1 us, as in the settle bench. It is written as settle_ns of section [settle] in build/predict/schematic/KEY.toml, beside the other sections of that file, with the differential half's own time (differential_ns), the common mode's time constant (common_tau_ns) and its largest move (common_peak_mv), and the settle bench's post script compares settle_ns with the run's slower output. The same network around an ideal amplifier gives the ideal time, which must come to ln(1000) R C1 after the switches close.

| corner | R | R C1 | largest share of the tail steered | differential | settle_ns | common-mode peak | tau_cm | ideal amplifier | ln(1000) R C1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1885 Ohm | 7.55 ns | 51.9 % | 57.14 ns | 61.80 ns | 50.2 mV | 6.55 ns | 53.4 ns | 52.1 ns |
| ss_hot | 2173 Ohm | 9.56 ns | 45.8 % | 71.43 ns | 73.90 ns | 44.1 mV | 7.31 ns | 67.3 ns | 66.0 ns |
| ff_cold | 1624 Ohm | 5.86 ns | 59.4 % | 45.70 ns | 53.06 ns | 55.9 mV | 5.91 ns | 41.7 ns | 40.5 ns |

These figures are those that `embsizer predict settle` printed at commit 9952fbc. The pair never steers 90 % of its tail, so the first stage does not slew at this step, and the amplifier adds 3.7 to 4.1 ns to the ideal time in the differential half. The rppd provides 76 to 84 % of R. The common mode rises by 44 to 56 mV while the first-stage outputs swing apart, because M5 and M6 together carry more than the mirrors hand to M10 and M12, and it comes back as the swing dies away, not at tau_cm alone. It adds 2.5 to 7.4 ns to the differential time.

The settle bench (`signoff sim signoff/integrator.toml settle --schematic --samples 0`, run at each corner at commit 9952fbc) measures the slower output at 65.35, 77.37 and 55.65 ns at tt, ss_hot and ff_cold. The model is 5.4 %, 4.5 % and 4.6 % short, where the differential model alone (commit 131e2f4) was 13.1 %, 7.9 % and 19.35 % short. On the searched design (commit ecf3e37, rppd of 1.0 kOhm, phics closing 28 ns into the phase) the model gives 79.06, 87.78 and 70.15 ns, of which the differential half is 47.30, 58.15 and 39.65 ns, and the bench measures 69.31, 77.81 and 61.95 ns, so the model now runs 14.07 %, 12.82 % and 13.23 % long. Its common mode peaks at 76 to 87 mV and adds 30 to 32 ns to the differential half, more than the bench shows.

The model leaves out the first-stage common-mode loop's own transient. The settle bench shows the common mode of d1 and d2 rising by about 0.2 V at the tail's fall and taking 40 to 60 ns to return, which moves M5 and M6 together. The model moves d1 and d2 only between the operating points' levels of the two ends, which differ by under 1 mV. The model also leaves out the charge that the switches inject, the parasitic capacitance of the switches and the rppd, and the rppd's temperature coefficient (about 1 % at 85 C and at -40 C). The tables read the pull-down share 5 to 12 % lower than ngspice does (see the amplifier's sizing), so the model's common-mode current may be too large, which would partly offset the missing transient of the first stage.

tests/test_settling.py holds the model against four figures. With an ideal amplifier it gives ln(1000) R C1 within 2 %. An ngspice deck of the integrator's own netlist at tt, with dynamp replaced by a VCVS of gain 10^6 in that deck only, settles within 10 % of the model's ideal time, which guards R and C1. The output common-mode loop's time constant at tt and the low bias, and the 1/e decay of a 5 mV common-mode move in the model, lie within 5 % of the formula above worked by hand with the devices' values from the tables and the capacitors from the sizing (6.45 ns by hand, 6.55 ns and 6.46 ns in the model). The average supply current of the amplifier's operating points, with each end weighted by the time the predicted tail spends there, lies within 15 % of the settle bench's supply_ua at tt. That test reads the run that `signoff sim signoff/integrator.toml settle --corner tt --schematic --samples 0` leaves in build/signoff, and fails when the run is missing.

## Sizing search

`make search` runs `embsizer search`, which sizes the output stage, the output common-mode feedback, the phi2 path's rppd and the phics edges with the benches in the loop. optuna's TPE sampler draws each trial from a fixed seed (20261224), over a fixed count of 40 trials, and starts from the hand design. A trial writes its values into a copy of design/integrator.toml, sizes it with `embsizer size` (every rule of `make size` holds), renders the four netlists and runs the settle bench at tt, ss_hot and ff_cold. When the slower output settles within 80 ns at every corner, it also runs the openloop, loop and noise benches at the same corners. Every run has its own folder under build/search, two run at a time with one ngspice thread each, and each is measured by the benches' own post scripts, without predictions.

| variable | range | sets |
|---|---|---|
| output_fingers | 3 to 5 | M5 and M6 at 5 um per finger, M10 and M12 with the same count, and the design file's output_current at 5 uA per finger |
| pull_down_finger | 1.35 to 1.36 um | each finger of M10 and M12, and so the pull-down share |
| trim_fingers | 6 to 10 | MP1 and MP2 at 6 um per finger |
| refresh_cap | 70 to 150 fF | each refresh bank capacitor |
| refresh_switch | 0.6 to 1.6 um | RT, the banks' transmission gates |
| oc_switch | 0.6 to 1.0 um | RS, the banks' switches on oc, with RD at half its width |
| replica_trim | 0.92 to 0.98 | the copy of MCM that sets the refresh level |
| series_resistance | 1.0 to 1.6 kOhm | the rppd of the phi2 path |
| close_delay | 14 to 34 ns | phics closing after the amplifying phase starts |
| open_lead | 16 to 30 ns | phics opening before the next amplifying phase |

The objective is the average of the three corners' supply_ua. A trial is feasible when the slower output settles within 72 ns and holds within 1 mV at every corner, and every other binding row (supply current, dc_gain, pm_amplify, pm_sample and noise) meets its limit. A trial whose sizing fails, or whose run fails or gives no figure, is recorded as failed and gives the sampler nothing. The feasible trial of least current is chosen. Without one, the chosen trial is the one that meets every row of the specification and falls least short of the targets, each shortfall counted as a share of its target. The choice is written into design/integrator.toml and its phics edges into the .param line of benches/settle.spice, and the report, doc/search.md, lists every trial. You then run `make size` and copy build/sizing/integrator.sizing.toml to design/. CI never runs the search. tests/test_search.py runs it on a stand-in and shows that the same seed gives the same trials and choice, and that a trial whose run fails is counted as failed and never chosen.

The committed search ran from commit 37a5e97 and took 49.4 minutes on two cores (`taskset -c 0,1`); its choice was adopted at commit ecf3e37. Of its 40 trials 38 completed and 27 settled within 80 ns at every corner. Trial 7 failed because its refresh had not reached its periodic level (the output common mode moved 1.31 mV between the settled periods at ff_cold), and trial 34 because the loop bench found no operating point at ff_cold. A second run of `make search` on a clean clone of commit 702529c gave the same 40 trials, figure for figure, chose trial 23 again and left the design file and the settle deck unchanged. No trial was feasible. The fastest trial settled in 73.45 ns and the smallest hold was 3.87 mV, both at ss_hot or ff_cold, so trial 23 was chosen as the one least short of the targets.

| design | average supply | slower output, worst | hold, worst | pm_sample | noise |
|---|---|---|---|---|---|
| hand design (trial 0) | 226.50 uA | 77.37 ns | 14.43 mV | 71.89 deg | 73.52 uV |
| trial 23, chosen | 210.34 uA | 77.81 ns | 3.87 mV | 67.61 deg | 73.26 uV |
| trial 38, fastest | 220.18 uA | 73.45 ns | 8.10 mV | 71.55 deg | 74.77 uV |
| trial 27, least current | 208.82 uA | 76.35 ns | 7.13 mV | 67.62 deg | 73.20 uV |

The chosen design has three output fingers (15 um), M10 fingers of 1.35 um, six trim fingers, refresh capacitors of 100 fF, RT of 0.8 um, replica_trim 0.935, an rppd of 1.0 kOhm, and phics closing 28 ns into the phase and opening 17 ns before the next. It draws 16 uA less than the hand design, holds within 3.9 mV instead of 14.4 mV, and settles 0.44 ns slower at ss_hot.

The search stops short of 72 ns because the output common mode, more than the differential half, now sets the slower output. In the settling model of the chosen design at ss_85 the differential half settles in 58.2 ns and the common mode adds 29.6 ns (87.8 ns in all, against 77.8 ns on the bench). The common mode is thrown off when the tail falls and comes back at the pace of the first-stage common-mode loop, which no searched variable sets. The rppd's range ends at 1.0 kOhm, where R is 1.62 kOhm in all at ss_hot and ln(1000) R C1 is already 49 ns, so a lower rppd would shorten only the differential part, at the cost of phase margin. The fastest trial (73.45 ns) draws 10 uA more than the chosen one.

The hold stops at about 4 mV because the tail must return at least 16 ns before phi2 to be within 1 % of its high value when the phase starts, which `make size` requires, and the first stage has not recovered from that step when phi1 ends at ss_hot and ff_cold. At tt the chosen design holds within 0.81 mV.

Two earlier runs of the search, outside the committed one, set its ranges. In the first, the high tail was a variable with the low tail at half of it. All 17 trials that moved it failed `make size`, because the first stage's rules hold the low tail at 70 uA (M1 leaves subthreshold above it, and gm1 R or the summing node fails below it). Since M15 is drawn in even units beside M14's two, the high tail can only be 140 or 210 uA, and 210 uA failed gm1 R at ss_85 and the tail's return. The high tail therefore stays at 140 uA. In the second, with wider ranges and without the rppd, every trial with M10 fingers of 1.37 um failed the pull-down share at ff_m40 (0.955), trials with the phics lead under 16 ns failed the tail's return, and no trial away from the hand design settled within 80 ns.

## Static twin

The static twin is the integrator with its tail fixed, and the twin_saving row compares the dynamic bias against it. The twin's netlists come from the same templates as the integrator's. Its bench holds phics open for the whole run, so M15 never joins M14 and the tail stays at the current of M13 through every period. The twin has its own design file, design/twin.toml, in which varsource.static_units gives M13's unit count and first_stage.tail_high its current at tt. `make size` then takes that count as it is and checks only the high tail, because the twin never reaches its low one. The pair is sized at tail_low as in the integrator.

`make search-twin` runs the sizing search on the twin, with the same variables, targets and seed, less the phics edges and with static_units (16 to 36, even) in their place, over 20 trials. The supply row does not bind the twin, whose current is the figure sought. It took 13.1 minutes on two cores and chose trial 1, with a fixed tail of 16 units (75 uA), three output fingers, an rppd of 1.15 kOhm and refresh capacitors of 90 fF (doc/twin_search.md). That twin settles within 69.84 ns and holds within 0.51 mV at every corner, with 68.11 degrees of margin and 78.52 uV of noise at worst. Twelve of the 20 trials failed. Ten of them failed because the amplifier's evaluation stops on a table lookup of the NMOS follower at ss_m40 for some M13 counts (18, 20, 26 and 32 units), and two at 22 units because gm1 R at ss_85 came to 1.500, just under its bound of 1.5. That miss is listed in signoff/pending, and tests/test_search.py keeps the case of 18 units as an expected failure.

`make twin` (part of `make` and of `make signoff`) sizes the twin from design/twin.toml into build/sizing/twin.sizing.toml, with its report in build/sizing/twin.txt. It then renders the integrator, dynamp, inpair and varsource netlists of the committed copy, design/twin.sizing.toml, into build/netlist/twin. Sign-off holds the committed copy equal to the rebuilt file, as it does for the integrator. To adopt a new twin sizing, you run `make twin`, copy the file to design/ and run `make twin` again.

### Twin bench

The twin bench is the command `python -m embsizer.twin`, which signoff runs once at each corner. It renders benches/settle.spice twice in the run folder and runs the two decks one after the other, each in a sub-folder of its own with one ngspice thread. Both decks include the corner's header that signoff writes ($SIGNOFF_HEADER, with the models, temperature, seed and parameters).

| run | cells | static_tail |
|---|---|---|
| dynamic | the integrator, dynamp, inpair and varsource that signoff hands over ($SIGNOFF_NETLIST) | 0 |
| twin | the four netlists in build/netlist/twin | 1 |

With static_tail at 1 the deck holds phics at 0 V and phics_b at vdd for the whole run. At 0 the clocked phics is unchanged, and `signoff sim signoff/integrator.toml settle --corner tt --schematic --samples 0` printed the same figures at commit 3ca1324, which added the parameter, as at its parent. The twin's cells carry the same subcircuit names as the integrator's, so the two sets never share a deck. The bench fails when a subcircuit is defined twice in one deck or when a deck's netlists define no integrator.

Each run is measured with the settle check's own measurement. A run whose step is not 1 V within 10 %, or whose output common mode moves by more than 1 mV between the settled periods, fails the bench, as does a failed ngspice run, a missing netlist or a log that cannot be read. The bench prints these figures:

| figure | meaning |
|---|---|
| dynamic_supply_ua | the vdd current of the dynamic run, iref included, averaged over the second period |
| twin_supply_ua | the same for the twin |
| dynamic_settle_ns | the settling time of the dynamic run's slower output |
| twin_settle_ns | the settling time of the twin's slower output |
| twin_hold_mv | the hold of the twin's worse output |
| saving_pct | 100 (twin_supply_ua - dynamic_supply_ua) / twin_supply_ua, negative when the twin draws less |

Only saving_pct has a row (twin_saving, at least 25 %), and it is a stretch row, which gates nothing. Note that the twin has no layout, so after extraction the dynamic run takes the extracted cells while the twin stays on its schematic.

| corner | dynamic supply | twin supply | saving_pct | dynamic settling | twin settling | twin hold |
|---|---|---|---|---|---|---|
| tt | 210.13 uA | 200.51 uA | -4.80 | 69.31 ns | 59.15 ns | 0.44 mV |
| ss_hot | 208.66 uA | 199.01 uA | -4.85 | 77.81 ns | 69.84 ns | 0.51 mV |
| ff_cold | 212.24 uA | 202.47 uA | -4.83 | 61.95 ns | 50.14 ns | 0.36 mV |

These figures are those of `signoff sim signoff/integrator.toml twin --corner CORNER --schematic --samples 0` at commit ecf3e37, with both designs as the searches chose them. One twin run takes 12 to 14 s, and the bench about 25 s per corner. The dynamic bias saves nothing here. The searched twin draws 4.8 % less current, settles 8 to 12 ns sooner and holds within 1 mV, where the dynamic integrator does not. The row is a stretch row, which gates nothing, and its miss is listed in signoff/pending as the project's own row embsizer:twin:saving. This is the outcome that finding V6 of the design review foresaw. At this step the pair never steers more than 53 to 68 % of its tail (settling model, Settling of the amplifying phase), so the first stage never slews and the high tail buys no speed, while its fall throws off the output common mode, which then sets the slower output. The twin's tail of 75 uA is close to the dynamic design's low tail of 70 uA, and its first stage was sized for 70 uA in both designs.

tests/test_twin.py checks the bench on the settle fixture and on the integrator stand-in, with a load that phics switches, through ngspice. The stand-in's twin run draws none of that load, which shows that static_tail holds phics open.

## Stability and noise of the integrator

The loop and noise benches hold the clocks static, so the integrator has the DC path that only a bench gives it. Each adds 1 nS from each summing node to vcmi and a differential conductance across the pair of C2, both as noiseless controlled sources. The differential source drives 0.5 nS times ((fbp - fbn) - (sump - sumn)) into sump and the opposite into sumn, so it sets no common mode. A plain 1 nS from sump to fbp would pull each summing node to 1.425 V, halfway to vcmo. The corner of the path lies near 640 Hz in the sampling phase and near 70 Hz in the amplifying phase, below the 1 kHz start of the noise integral. oc is driven by the same servo as in the openloop bench. Each bench prints the levels of the summing nodes, the outputs and oc in every static state. In the loop bench a state whose summing node lies more than 50 mV from vcmi, or whose output lies more than 50 mV from vcmo, prints a margin of 0 degrees, which fails its row. The noise bench has no failing figure to print for such a state, so it fails the run.

### Loop bench

benches/loop.spice breaks the loop at each output with a Tian probe: a 0 V source from outp to fbp and a current source into fbp, with the n side the same at 180 degrees. Each static state runs two ac sweeps from 10 Hz to 10 GHz, one with 1 V in the sources and one with 1 A in the current sources, and writes the differential halves of v(fbp) and of the source current. The post script forms the voltage return ratio Tv = (1 - v)/v and the current return ratio Ti = i/(1 - i) and the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), so that 1 + T is zero at the poles of the closed loop. The margin is 180 degrees plus the continuous phase of T at its unity crossing. A loop whose gain at 10 Hz has no positive real part, that does not cross unity exactly once going down, or whose margin reads above 180 degrees prints a margin of 0 degrees with the reason, so a wrapped phase cannot pass an unstable loop. An unstable loop whose phase falls through -180 degrees before unity prints its negative margin. Either fails the row with a figure, which is what lets a fault be caught, where a run that gave no value could not be. A run whose probe files or levels cannot be read fails.

| state | clocks | tail | figure |
|---|---|---|---|
| amplify high, amplify low | phi2 on, C1 from the summing node through the phi2 path to the reference | phics open, then closed | pm_amplify_deg |
| sample high, sample low | phi1 on, C1 between the input and vcmi, the Miller networks connected | phics open, then closed | pm_sample_deg |

The load of 1 pF per output stays connected in every state, as the locked rows have it. The .param load_share scales it, and the project's own row below sets it to 0. A voltage-controlled switch in series with the load was tried first, and it left the load off in the ac runs (the output pole moved about eight times higher), so the bench scales the capacitor instead. At a corner run the post script prints pm_error_pct for each state against the loop model.

| corner | pm_amplify, high / low | pm_sample, high / low | pm_error_pct |
|---|---|---|---|
| tt | 84.23 / 76.80 deg | 72.61 / 71.53 deg | 2.54 to 3.78 % |
| ss_hot | 84.32 / 77.81 deg | 75.16 / 74.89 deg | 1.82 to 2.09 % |
| ff_cold | 83.85 / 76.00 deg | 69.00 / 67.61 deg | 3.17 to 4.92 % |

Over 30 mismatch samples at tt the amplifying-phase margin is 75.99 to 85.83 degrees and the sampling-phase margin 67.47 to 74.17 degrees. These figures are those of `signoff sim signoff/integrator.toml loop --schematic` on the searched design at commit ecf3e37. At tt the loop crosses unity at 44 to 60 MHz. The hand design (commit 7659578) gave 73.58 degrees at worst in the amplifying phase and 71.89 in the sampling phase.

### Noise bench

The noise that the integrator keeps is the differential voltage across the two C1 when a phase ends. benches/noise.spice reads it with a noiseless source, (tp - bp) - (tn - bn), in two .noise runs from 1 kHz to 10 GHz at 20 points per decade. The sampling run holds phi1 on, with C1 between the input and vcmi. The amplifying run holds phi2 on with the tail low, where the phase ends, and the loop closed through C2. The post script integrates each density on log frequency, holds each integral within 2 % of ngspice's own, and prints their sum in power as noise_uvrms, with no scaling by C2/C1. At a corner run it prints noise_error_pct for the total and amplify_error_pct for the amplifying run against the noise model.

| corner | sampling | amplifying | noise_uvrms | noise_error_pct | amplify_error_pct |
|---|---|---|---|---|---|
| tt | 45.49 uV | 52.06 uV | 69.17 uV | 0.81 % | 1.41 % |
| ss_hot | 47.51 uV | 55.73 uV | 73.26 uV | 0.35 % | 0.43 % |
| ff_cold | 42.09 uV | 46.70 uV | 62.90 uV | 0.78 % | 1.69 % |

Over 30 mismatch samples at tt the noise is 68.42 to 69.81 uV. These figures are those of `signoff sim signoff/integrator.toml noise --schematic` on the searched design at commit ecf3e37 (73.52 uV at worst on the hand design, commit 7659578).

The noise figures hold with the 1 pF load on each output through the amplifying run, as the locked rows have it. In use the next stage takes its load away in phi2, which raises the noise, and at 85 C with bcs passives the schematic then misses the noise row (signoff/pending, unbuilt:crossings).

### Loop model

`embsizer predict loop` (part of `make predict`) builds the differential half of the integrator in each phase from the amplifier's operating points at both bias ends and solves it with the same Tian probe as the bench. The half holds C2 and the benches' DC path, the summing node with Cs = M1's cgg less its cgd, the pair's cgd stamped between the summing node and the other half's first-stage output, the first-stage output with gm1, its conductance, its capacitance and M5's cgd to the output, the class-AB mirror node, and the output with M5's gm, the mirror's path through M10, the output conductance and every capacitance on it, the load and the sensing refresh bank included. In the amplifying phase C1 goes from the summing node through R, the phi2 path of `embsizer predict settle`, to ground. In the sampling phase the off top-plate switch loads the summing node, and the Miller network joins the first-stage output to the output through the phi1 switches at their levels from the tables, Cc at the corner's capacitor corner and Rc at the corner's sheet resistance. The schematic has no summing-node wiring, so its prediction takes none. The margins go to section [loop] of build/predict/schematic/KEY.toml.

| corner | amplify, high / low | sample, high / low |
|---|---|---|
| tt | 78.57 / 76.43 deg | 75.19 / 76.52 deg |
| ss_hot | 77.04 / 75.71 deg | 72.83 / 74.72 deg |
| ff_cold | 79.80 / 76.99 deg | 75.53 / 75.82 deg |

These are the figures that `make predict` printed at commit 7659578. The model lies 0.6 to 3.2 degrees above the probe in every state. tests/test_loop_model.py holds it against a hand calculation of the feedback factor C2 (1 + s R C1)/((C1 + C2 + Cs) + s R C1 (C2 + Cs)) with the amplifier's two poles, with the pair's and M5's cgd and the mirror taken out. The two agree within 0.2 degrees at both ends at tt, and the same calculation with the pole and the zero of the feedback factor swapped misses by 62 and 74 degrees. The same file runs the probe at tt and shows that the form with the pair's cgd lumped into a grounded Cs misses it by 28.2 degrees at most (45.25 degrees in the sampling phase at the high tail against 73.48), against 2.7 degrees with the cgd stamped.

### Noise model

`embsizer predict noise` (part of `make predict`) gives the sampling part as 2 kT/C1 and the amplifying part from the loop model's half in the amplifying phase, with the probe shorted, at the low tail. Each source's density reaches the voltage across C1 (the summing node less C1's bottom plate) through the half circuit, and each half's devices add once to the differential voltage, so the half's density counts twice.

| source | node | density |
|---|---|---|
| phi2 path | C1's bottom plate | 4 k T/R |
| input pair and loads | first-stage output | 4 k T gamma_amp gm1, with gamma_amp = gamma (1 + gm3/gm1) of equation (2) and M1's gamma from the tables |
| flicker of M1 and M3 | first-stage output | the tables' drain flicker density at 1 kHz at each device's width, falling as 1/f |
| M5, M10, MCM, MP | output | 4 k T gamma gm of each device |
| M7, M9 | class-AB mirror node | 4 k T gamma gm of each device |

The tables' flicker density is interpolated in its logarithm, because it falls about as 1/L^3 between the grid's lengths. Per side in units of kT/C1 at tt, the phi2 path gives 0.79, the pair and loads 0.46, their flicker 0.05 and the output stage and mirror 0.01, 1.31 in all against the 1 of the sampling phase. tests/test_integrator_noise.py holds the phi2 path to kT/C1 with the summing node held, and the amplifier's share to gamma_amp/(gm1 R) when gm1 R is large.

| corner | sampling | amplifying | total |
|---|---|---|---|
| tt | 45.50 uV | 52.03 uV | 69.12 uV |
| ss_hot | 47.41 uV | 55.94 uV | 73.33 uV |
| ff_cold | 42.24 uV | 46.86 uV | 63.09 uV |

These are the figures that `make predict` printed at commit 7659578.

### Own rows of the static benches

`embsizer check static` (`make check-static`, part of `make`) runs the loop and noise decks in ngspice in the project's own settings, with the corner's models, temperature and parameters from the locked limits file, two runs at a time.

| item | setting | rule |
|---|---|---|
| unloaded | loop bench with load_share = 0 | the amplifying-phase margin at both bias ends is at least 55 degrees, because the next stage takes its load away in phi2 in use |
| sampling | noise bench | the sampling run lies within 5 % of 2 kT/C1, with C1 at the corner's capacitor corner |

| corner | unloaded, high / low | sampling against 2 kT/C1 |
|---|---|---|
| tt | 67.14 / 70.22 deg | 45.50 against 45.50 uV |
| ss_hot | 66.69 / 71.46 deg | 47.52 against 47.41 uV |
| ff_cold | 65.77 / 67.59 deg | 42.10 against 42.24 uV |

These are the figures that `make check-static` printed at commit ecf3e37, on the searched design with the rppd of the phi2 path at 1.0 kOhm. Every item is met. With the 1.5 kOhm of the hand design (commit 7659578) the margin without the load was only 49.50 to 56.62 degrees. Without the load the output pole rises about eight times, and the loop then crossed at 230 to 370 MHz, above the pole of the feedback factor near 200 MHz, where its phase lead is gone. A lower R moves that lead up. The hand design kept 1.5 kOhm because the settling model of the time, which left out the output common mode, fell 27 to 40 % short of the runs at 1.0 kOhm. The model now carries the output common mode, and the search chose 1.0 kOhm.

## Modulator and full scale

The integrator is the first of three in a feedforward loop whose noise transfer function is (1 - z^-1)^3. The integrators feed the quantizer with gains 3, 3 and 1, and the input is fed forward to the quantizer too, so the first integrator carries only shaped quantization error. The quantizer and DAC have 6 bits (64 levels), the full scale is 1 V differential peak and the OSR is 20. You set the loop in the [modulator] section of design/integrator.toml and the common modes in [conditions].

C1/C2 is the first integrator's coefficient, so each output moves by 16 times the input less the DAC output (per side) in every amplifying phase. The later integrators take the first one's output divided by 16, which keeps the noise transfer function whatever C1/C2 is. The model in embsizer/modulator.py runs 32768 samples with seed 1 and a sine at -1 dBFS in bin 271 (41.35 kHz, the prime bin nearest a third of the band), and takes the SQNR in band through a periodic Hann window.

`embsizer check modulator` (`make check-modulator`, part of `make`) runs the model and fails when a rule below is broken. A diverging loop, a figure that is not a number, an overloaded quantizer and a missing or garbled design or specification also fail it. Its last line is PASS or FAIL.

| rule | limit | design field |
|---|---|---|
| each output, vcmo plus or minus the first integrator's largest excursion | 0.4 V to 2.9 V, the specification's output_swing range | swing_low, swing_high |
| largest move of an output in one amplifying phase | 1 V, the step of the specification's settling row | settle_step |
| SQNR in band above the SNR of equation (4) | 10 dB | sqnr_margin |

The SNR of equation (4) is taken at the full scale with the maximum of the specification's noise row (80 uV rms), which the check reads from the specification, and an in-band share of 1/OSR.

| figure | value |
|---|---|
| first integrator per side | +0.4897 V to -0.4948 V about vcmo |
| outputs | 1.1552 V to 2.1448 V |
| largest move in one phase | 0.9482 V per side |
| quantizer input | at most 0.4971 V per side against 0.5079 V, no overload |
| SQNR in band | 106.21 dB |
| in-band noise and SNR of equation (4) | 17.89 uV, 91.94 dB (88.94 dB with the paper's 3 dB margin) |
| SQNR above that SNR | 14.27 dB |
| idle pattern p, input grounded | 253.968 mV per side |

These figures are those that `make check-modulator` printed at commit 4b10ea4. The textbook SQNR of this loop is 106.57 dB at -1 dBFS, and tests/test_modulator.py holds the model within 1 dB of it.

Note that the largest move is close to its limit. The model's own bound is 16 times four quantizer steps, 1.0159 V per side. A run of the model outside CI with seeds 0 to 11 gave moves of 0.9368 V to 0.9903 V and SQNRs of 106.17 dB to 107.45 dB, without overload.

Equation (6) takes p from the same model with the input grounded. p is half the peak-to-peak swing of the first integrator's output per side over the last three quarters of the run. The grounded loop falls into patterns of period 4, in which the DAC steps through plus or minus half a step and one and a half steps and the first integrator moves in multiples of 8 steps. For seed 1 p is 16 steps. In the same run with seeds 0 to 11, seed 1 gave the smallest p, and nine of the twelve seeds gave 24 steps (380.952 mV), for which bound (6) is 45.81 dB instead of 44.05 dB. Both lie under the 50 dB of the dc_gain row.

## Setting up

You need Python 3.11, GNU make, patch, ngspice, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. The Python packages (numpy, scipy, sympy, optuna, klayout, spicelib, jinja2, matplotlib and pytest) are installed by make into .venv in the clone. Every named package is served by PyPI, so none is replaced.

    make          # netlist, layout and own checks on the bundled design file
    make test     # own checks, unit tests and the whole sign-off
    make search   # the sizing search of the integrator, about 50 minutes on two cores
    make search-twin   # the same for the static twin

`make` builds the tables, sizes the first stage and the variable current source and evaluates the amplifier, writes the netlists of inpair, varsource and dynamp into build/netlist and the layouts of inpair and varsource into build/gds, then runs the guard-ring rule and the centroid check on both drawn cells, the noise split check, the modulator check, the tail, gain, settling, loop-gain and noise predictions, the tail's transient check, the common-mode loop check, the settle check, the start-up check, the check of the static benches' own rows and the review run of the Miller network held on in phi2, and it sizes and netlists the static twin (`make twin`). `make charts` redraws the design charts, and `make inpair-op` holds the operating point of M1 against the tables with a single ngspice .op.

## Sign-off

Sign-off is the command `signoff`, which the project needs but does not contain. `make test` runs the project's own checks and unit tests, then `signoff run signoff/integrator.toml` whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

The project's own checks are:

| check | command | rule |
|---|---|---|
| noise split | `embsizer noise-split` | the first stage's load-to-pair noise ratio from .noise lies within 25 % of the one that equation (2) implies |
| modulator | `embsizer check modulator` | in the modulator model, the outputs stay within 0.4 V to 2.9 V, move by at most the 1 V step in one phase and give an SQNR at least 10 dB above the SNR of equation (4), without overload |
| tail return | `embsizer size`, `embsizer predict varsource` | the predicted tail is back within 1 % of its high value before the amplifying phase at tt_27, ss_85 and ff_m40 |
| tail transient | `embsizer check tanh` | the predicted tail current lies within 5 % of the high current of a transient of varsource over its last period, at the same three points |
| common-mode loops | `embsizer check cm-loop` | both common-mode loops of dynamp have at least 45 degrees of margin at tt, ss_hot and ff_cold and both bias ends |
| settle | `embsizer check settle` | each output settles within 80 ns and holds within 1 mV with the switched load and at both ends of the common-mode tolerance at tt, ss_hot and ff_cold, and holds within 1 mV in the locked setting at the same corners, where the output common mode must also settle within 10 mV of vcmo; in every setting the output common mode changes by at most 1 mV between the settled periods |
| start-up | `embsizer check startup` | oc of a 20-period transient lies within 5 mV of the level that the static benches' servo gives, and from oc at 0 V and at vdd the output common mode comes within 1 mV of the periodic run by the 20th period without an output leaving the supply, at tt, ss_hot and ff_cold |
| static benches | `embsizer check static` | without the load the amplifying-phase margin is at least 55 degrees at both bias ends, and the sampling run of the noise bench lies within 5 % of 2 kT/C1, at tt, ss_hot and ff_cold |
| bench levels | `embsizer.bench`, the post script of the openloop, swing, settle, loop and noise benches | the outputs lie within 50 mV of vcmo, or of their target level, before a gain is printed, and a prediction for the run's conditions exists; in the settle bench each output moves by 1 V within 10 % and the output common mode changes by at most 1 mV between the settled periods; in the loop and noise benches each summing node lies within 50 mV of vcmi and each output within 50 mV of vcmo in every static state, the loop gain is a negative feedback with a single unity crossing and a margin of at most 180 degrees, and each noise integral lies within 2 % of ngspice's own |
| guard ring | `embsizer check rings GDS --cell CELL` | every MOS device of a matched group lies inside a closed tap ring of the right type, tied to its supply |
| centroid | `embsizer check centroid GDS --cell CELL --device NAME GATE DRAIN ... --dummy vss`, or `--nets NET1 NET2` in place of the devices for a pair | every gate finger of the matched group (the whole cell if it has none) is a dummy or belongs to exactly one device, which is told apart by its gate and drain nets (`?` for an unlabelled net). Each device's area-weighted centroid lies within 5 nm of the group's centre in x and in y, and every row ends in a dummy at both ends. A pair given by `--nets` is read from the whole cell and told apart by its gates alone, and its two centroids coincide within 5 nm. |

A matched group is a subcell whose name contains `_match_`. Five faults of the project's own are planted in copies by sign-off. The guard_ring fault applies tests/faults/guard_ring.patch, which removes the ring from the generator, and the guard-ring rule must then fail. The gm_swap_split fault applies tests/faults/gm_swap.patch, which exchanges gm1 and gm3 in equation (2), and the noise split check must then fail. The gm_swap fault applies the same patch, rebuilds the noise prediction and must fail the amplify_noise_prediction row. The comp_unswitched fault applies tests/faults/comp_unswitched.patch, which ties off the gates of the Miller network's phi1 switches and ties on its hold switches, so the network is held in both phases, and the pm_sample row must then fail. The m15_oversized fault applies tests/faults/m15_oversized.patch, which widens M15 to the least even unit count that brings the low tail to a third of its sized value or below (12 units, 21.4 uA against 70 uA), and the settling row of the specification must then fail. tests/test_faults.py recomputes the count from the sizing file. Every fault is caught on the schematic in the CI run of commit 702529c, on the searched design. The m15_oversized copy settles in 83.47 to 112.19 ns against 77.81 ns at most clean. The comp_unswitched copy's sampling-phase margin is 38.07 to 54.21 degrees against 67.61 degrees at least clean. The gm_swap copy's amplifying-phase prediction lies 21.71 to 23.22 % off the runs against 1.69 % at most clean. On the hand design the gm_swap entry was not caught (18.9 to 19.8 %), because its rppd of 1.5 kOhm carried more of the amplifying phase's noise, which the swapped equation (2) leaves unchanged. The noise split check catches the same patch on either design.

## Binding rows on the schematic

No cell of the amplifier or the integrator is drawn yet, so signoff judges every row on the schematic only, and each row stays in signoff/pending until it holds after extraction. The worst figure of each binding row on the schematic:

| row | limit | worst at the corners | worst over 30 samples at tt | run |
|---|---|---|---|---|
| dc_gain | at least 50 dB | 62.05 dB (ff_cold) | 61.47 dB | `signoff sim ... openloop --schematic` |
| settling | at most 80 ns | 77.81 ns (ss_hot), centred step only | 76.14 ns, centred step only | `signoff sim ... settle --schematic` |
| noise | at most 80 uV | 73.26 uV (ss_hot) | 69.81 uV | `signoff sim ... noise --schematic` |
| supply_current | at most 250 uA | 212.24 uA (ff_cold) | 219.44 uA | `signoff sim ... settle --schematic` |
| output_swing | at least 40 dB | 60.16 dB (ss_hot), common mode held on vcmo | 59.79 dB, common mode held on vcmo | `signoff sim ... swing --schematic` |
| pm_amplify | at least 55 deg | 76.00 deg (ff_cold) | 75.99 deg | `signoff sim ... loop --schematic` |
| pm_sample | at least 55 deg | 67.61 deg (ff_cold) | 67.47 deg | `signoff sim ... loop --schematic` |

Every run was made on the searched design at commit ecf3e37. Other 1 V steps miss the settling row on the schematic, at ss_hot for steps that are not centred on vcmo (from vcmo, and into either end of the 0.4 V to 2.9 V range) and at tt over mismatch samples for steps into the range ends (see Settle bench). On the schematic gain_prediction is met within 11.48 % (ff_cold), settling_prediction within 14.07 % (tt), pm_prediction within 4.92 % (ff_cold), noise_prediction within 0.81 % (tt) and amplify_noise_prediction within 1.69 % (ff_cold). The hand design before the search (runs at commits 1fabed1 and 7659578) gave 62.30 dB, 77.37 ns, 73.52 uV, 228.35 uA, 60.34 dB, 73.58 deg and 71.89 deg at the corners.

## Specification

signoff/integrator.limits.toml is copied from the locked specification with `make lock`, which CI never calls. A row that is not met stays in signoff/pending with its reason. No limit is changed here.

## Layout of the repository

| folder | contents |
|---|---|
| embsizer/ | the Python package and its command `embsizer` |
| templates/ | Jinja2 netlist templates |
| design/ | the design files of the integrator and of its static twin, and their committed sizing files |
| sim/ | ngspice decks of the project's own runs |
| benches/ | the sign-off testbenches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test cases (tests/cases), fixtures from elsewhere (tests/fixtures) and fault patches (tests/faults) |
| doc/ | the design review table, the CI budget and the reports of the sizing searches |
