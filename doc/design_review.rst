Design review
=============

The integrator plan (the embsizer architecture) was reviewed before any
design work began. The findings came from reading the plan and from hand
calculation with small numerical models, and no circuit was simulated for
them. The plan was then fixed, and no requirement was eased. Equation
numbers refer to *A Rail-to-Rail Low-Power Dynamic CMOS Amplifier for
Switched-Capacitor Filters in High-Performance ADC*. The findings
themselves are written up in *Design review of the integrator plan*, and
this page keeps the result: for every finding, the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it.

A second review of the plan raised three further cases, also by reading.
Two of them were then shown with a behavioural integrator in ngspice, and
the third needs the transistor-level amplifier.

Where a covering test is not built yet, the row names the step of the
roadmap (the embsizer architecture, section Roadmap) that adds it. The
steps are named by their content:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - step
     - content
   * - skeleton step
     - project skeleton, input pair cell with its guard ring, the
       guard-ring rule and its fault (built)
   * - tables step
     - gm/ID, gm/gds and fT tables at all corners, with their lookups
   * - equations step
     - the paper's equations with unit tests, first stage placed in
       subthreshold and moderate inversion
   * - current source step
     - the variable current source and its tanh prediction (built)
   * - bench step
     - the whole amplifier and integrator from templates, with the
       testbenches, sized at tt on the schematic (the amplifier with its
       openloop and swing benches is built)
   * - corner step
     - sizing over corners, the static twin, the comp_unswitched and
       m15_oversized faults
   * - layout step
     - the capacitor array, the router and the whole integrator layout
   * - extraction step
     - the project's own extractor, sign-off after extraction at three corners
   * - prediction step
     - predictions after extraction, the gm_swap fault, the trnoise study
   * - mismatch step
     - mismatch runs, the 300-run target, the crossings, the datasheet

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The summing nodes have no DC path in the static-phase benches, so
       .op, .ac and .noise fail to converge or bias the input pair off.
       With an offset near 2 mV the outputs of a mismatch sample rail.
     - serious
     - sump and sumn are ports on the existing net. Every static-phase
       bench adds noiseless 1 nS conductances from each summing node to
       vcmi and across each C2, prints the DC levels and fails when they
       stray more than 50 mV from vcmi and vcmo.
     - Built on the schematic, with the DC path across C2 made
       differential (finding C4). The loop and noise benches print the
       levels of every static state and fail a state off them
       (tests/test_probe.py holds 50.1 mV off to a failure and 49.9 mV
       to a pass for each node). In ``signoff sim`` at commit 7659578 the
       summing nodes lie within 2.5 mV of vcmi and the outputs within
       5.3 mV of vcmo at three corners and over 30 samples. The openloop
       bench holds its inputs at vcmi through its own feedback. After
       extraction the rows wait for the layout.
   * - S2
     - Equation (1) does not bound this amplifier's noise,
       because the loop crosses well above 1/(R C1). At the draft's gm1
       of 0.15 mS the amplifier share gave 88 to 101 uV rms against
       80 uV.
     - serious
     - gm1 R of about 1.5 at the end of the phase (gm1 near 0.65 mS, a
       tail near 50 uA), current budget redone at about 145 uA. Sizing
       integrates the noise transfer functions, and equation (1) stays
       as the closed form.
     - The sizing holds gm1 R at 1.5 or more at the end-of-phase bias
       at every table point (tests/test_sizing.py), and a single .op of
       M1 holds its gm against the tables (tests/test_pair_op.py). The
       noise model reproduces equation (1) on the single-stage amplifier
       within 2 % (tests/test_noise_model.py), and equation (1) itself is
       held to hand calculations (tests/test_equations.py). The noise
       bench gives 63.51 to 73.52 uV at three corners and at most
       70.08 uV over 30 samples, and the noise model of the integrator
       (``embsizer predict noise``) meets noise_prediction within 0.69 %
       and amplify_noise_prediction within 1.44 % (``signoff sim`` at
       commit 7659578). The amplifier adds 0.46 kT/C1 per side at tt,
       and tests/test_integrator_noise.py holds its share to
       gamma_amp/(gm1 R) when gm1 R is large.
   * - S3
     - The noise was to be read at the output and referred through
       C2/C1, which also counts the summing-node noise and overstates
       the amplifier share by 12 to 17 %.
     - serious
     - Both .noise runs are read as the differential voltage across C1
       and added in power, with no scaling.
     - Built on the schematic. benches/noise.spice reads both runs as
       (tp - bp) - (tn - bn) and the post script adds them in power
       unscaled. ``make check-static`` holds the sampling run to 2 kT/C1
       within 5 % at three corners (within 0.32 % at commit 7659578),
       and tests/test_loop_bench.py holds the bench on a stand-in to a
       hand figure.
   * - S4
     - The gm_swap fault raised the noise prediction by only about 29 %
       at gm3/gm1 = 0.5, so a clean prediction 8 % low would let the
       swap pass the 20 % row.
     - serious
     - gm3/gm1 near 0.3, so the swap moves the prediction by over 50 %,
       and the first-stage noise split check as the sure catch. The
       fault has two [[fault]] entries.
     - The first-stage noise split check (tests/test_noise_split.py)
       compares the .noise split with equation (2) within 25 %, and the
       [[fault]] gm_swap_split must fail it. The sizing puts gm3/gm1 at
       0.44 at tt, not 0.30 (tests/test_sizing.py lists that miss). The
       second entry, gm_swap, must fail amplify_noise_prediction. On
       the hand design it was not caught, because the swap raised the
       prediction by only 18.9 to 19.8 % against the run while the phi2
       path carried most of the amplifying phase's noise. On the searched
       design, whose rppd is 1.0 kOhm, the CI run of commit 702529c
       caught it at 21.71 to 23.22 % on the schematic.
   * - S5
     - With C2 = 0.5 pF and a 3:1 tail the crossover moves about 5:1 and
       the amplifying-phase margin falls to 46 to 52 degrees at one bias
       end.
     - serious
     - C2 = 0.25 pF, a tail range near 2:1, a second stage that follows
       the tail only weakly, class-AB mirror devices at L = 0.45 um, and
       a loop model checked at six points.
     - Built on the schematic. pm_amplify is 73.58 to 76.62 degrees at
       both bias ends at three corners and at least 72.55 degrees over
       30 samples, and the loop model meets pm_prediction within 4.17 %
       at all six points (``signoff sim`` at commit 7659578). Without the
       load, as in use, the high end falls to 49.5 to 50.5 degrees, which
       ``make check-static`` lists as a miss. After extraction the rows
       wait for the layout.
   * - S6
     - A single source follower shifts the load gate level by 0.75 V to
       0.9 V, which starves M5 at the low tail or leaves it blind to the
       tail.
     - serious
     - Complementary follower pairs with near-zero shift, a replica bias
       as the fallback, and a sizing check from the tables that M3 and
       M5 share a region at both bias ends.
     - Built on the schematic. Each first-stage output and the replica's
       gate go through an NMOS and a PMOS follower, and the replica takes
       the followers' shift into its own branch, so the loop compares
       equal shifts. `make size` reports the regions of M3 and M5 at both
       bias ends and every table point and fails when they differ
       (embsizer/amplifier.py, tests/test_amplifier.py); both are
       moderate everywhere. The openloop bench gives dc_gain at the low
       bias and the swing bench runs at the low bias, both met on the
       schematic at tt, ss_hot and ff_cold and over 30 mismatch samples.
       After extraction they wait for the layout of dynamp.
   * - S7
     - The trnoise check compared the held output, a random walk because
       C2 is never reset, with .noise, and its statistical error was
       twice too large.
     - serious
     - First differences of successive held samples over at least 400
       periods, with a limit of three standard errors (1/sqrt(2N)).
     - Not built. The trnoise test on the static case comes with the
       prediction step.
   * - S8
     - R C1 is a pole of the signal path, so 0.1 % takes ln(1000) R C1,
       83 ns at tt for R of 3 kOhm and 100 ns at ss_hot.
     - serious
     - R C1 under about 9 ns at ss_hot (R near 2 kOhm), R made of a wide
       switch and an rppd resistor, and R C1 treated as a signal pole in
       the settling model.
     - The settling model (`embsizer predict settle`) has R C1 as a pole
       of the signal path. tests/test_settling.py holds its time with an
       ideal amplifier to ln(1000) R C1 within 2 % and to an ngspice run
       of the integrator's switched network within 10 %. The settling row
       comes with the bench step at tt and the extraction step at ss_hot,
       and the settling_prediction row with the prediction step.
   * - S9
     - A Miller capacitor of 0.3 to 0.5 pF gives only 51 to 55 degrees in
       the sampling phase over the bias ends and corners.
     - serious
     - Cc of 0.7 to 1 pF with Rc of rppd.
     - Built on the schematic with Cc of 0.8 pF and Rc of 2.6 kOhm.
       pm_sample is 71.89 to 74.80 degrees at both bias ends at three
       corners and at least 72.78 degrees over 30 samples (``signoff sim``
       at commit 7659578).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - An unstable loop with a wrapped phase reads a margin near
       340 degrees, so comp_unswitched could pass.
     - minor
     - The phase is taken with cph, the loop-gain sign is checked at DC,
       and a failing figure is printed when there is no single unity
       crossing or the margin exceeds 180 degrees.
     - Built. The loop bench unwraps the phase, checks that the loop
       gain at 10 Hz has a positive real part, and prints a margin of
       0 degrees without a single unity crossing or above 180 degrees.
       tests/test_probe.py plants an unstable loop whose wrapped phase
       would read 109 or over 180 degrees (it prints its negative
       margin), two and three unity crossings, positive feedback and a
       right-half-plane pole, and each prints a failing margin. The
       comp_unswitched fault is planted by ``signoff run``.
   * - M2
     - The 0.1 % settling band had no reference, and finite gain leaves
       the output 0.3 % to 3 % short of the ideal step.
     - minor
     - The band is 1 mV around the run's own settled value, taken from
       the same step with its amplifying phase stretched to 1 us.
     - Not built. The settle bench comes with the bench step.
   * - M3
     - The Miller network reconnects with a stale voltage, and a 1 V
       output move kicks the first-stage output by about 0.7 V at the
       start of phi1 while the next stage samples.
     - minor
     - The free plate is held at the quiescent level during phi2, and
       hold_mv (at most 1 mV) is a row of the project's own.
     - Built on the schematic, not met. ``embsizer check settle`` judges
       hold_mv of each output against 1 mV and prints the kick's peak
       beside it. With the output common-mode change the locked setting
       holds 8.94 to 14.43 mV off at tt, ss_hot and ff_cold with kicks up
       to 219.6 mV, and with the switched load the hold is up to 18.98 mV
       (ff_cold) with kicks up to 908.4 mV. The hold is set by the output
       common mode's difference between the phases (see C1). Both stand
       in signoff/pending.
   * - M4
     - Predictions keyed by corner name would compare a crossing run at
       another temperature with the 85 C prediction, and the crossings
       had no tables.
     - minor
     - Predictions are keyed by process, temperature, supply and
       passives, tables exist for every point used, and a failing figure
       is printed when no prediction matches.
     - Not built. The tables come with the tables step, the keyed lookup
       with the prediction step and the crossing runs with the mismatch
       step.
   * - M5
     - Once the low tail is set by noise, tripling M15 lowers it by only
       25 %, so m15_oversized might not fail settling.
     - minor
     - The patch sets the low tail to a third of its sized value,
       computed from the sizing file.
     - Built and caught. tests/faults/m15_oversized.patch widens
       M15 from 2 to 12 units, the least even count that brings the low
       tail to a third of the sized 70 uA or below (21.4 uA), and
       tests/test_faults.py recomputes the count from the sizing file.
       In ``signoff run signoff/integrator.toml --only faults`` on commit
       91a1f74 the settling row failed on the clean copy too, because the
       settle bench had no post script there yet and the clean integrator
       does not settle in 80 ns. The post script runs in signoff since
       commit 023e05e, but the clean integrator missed the settling row
       until the output common-mode change met it. On that change the
       faulted copy's settling row fails at 98.2 ns (ss_hot) against
       77.4 ns clean, in ``signoff run signoff/integrator.toml --only
       faults`` at commit 1fabed1.
   * - M6
     - After a full build the schematic check would read extracted
       predictions from the shared folder.
     - minor
     - Separate folders, build/predict/schematic and
       build/predict/extracted.
     - Not built. Comes with the prediction step.
   * - M7
     - The size step overwrote the committed sizing file before sign-off,
       so [[rebuilt]] compared the file with itself.
     - minor
     - The rebuilt file goes to build/sizing.
     - Not built. The [[rebuilt]] entry comes with the committed sizing
       file.
   * - M8
     - The CI count left out the twin bench and the m15 fault (9 settle
       runs) and the short benches (132 runs).
     - minor
     - Every run is counted per bench, and one extracted settle run is
       timed as soon as the layout exists against a budget of 20 s per
       run.
     - Not built. The timed settle run comes with the layout and
       extraction steps, and the CI budget page records it.

Second review
-------------

Cases 1 and 3 were run on a behavioural fully differential integrator in
ngspice. It is a review testbench with ideal elements, not a model of the
block:

- four ideal switches per side with 1 kOhm each, so R is 2 kOhm in both
  phases
- an ideal amplifier with a differential gain of 1e5, its output common
  mode held at vcmo = 1.65 V and each output limited to 0.4 V to 2.9 V
- C1 = 4 pF, C2 = 0.25 pF and a summing-node capacitance Cs = 0.2 pF per
  side
- a 5 MS/s two-phase clock, 100 ns per phase with 5 ns of non-overlap at
  each edge
- vcmi = 1.0 V

You can repeat the runs with ``make review``. Each run gets its own folder under
build/review, and the run names in the table are those folders. The script
prints every figure quoted here and a verdict line per case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With C1/C2 = 16 the integrator clips at any ordinary reference
       level. A single-bit reference of 0.5 V per side asks each output
       for an 8 V move in one phase, and the outputs end at 0.4 V and
       2.9 V (run case1/reference_500mV). The step gain is 15.997
       (case1/input_62p5mV), so only 78.1 mV of input minus reference
       per side stays linear. A 78 mV difference gives a 1.248 V step
       within 0.02 % (case1/input_78mV) and 79 mV clips
       (case1/input_79mV). The plan gives no input or reference full
       scale, and its settle bench steps by about 62 mV.
     - serious
     - Holds for the plan. The full scale goes into the design file and
       equation (4) is checked at that scale.
     - The behavioural runs of case 1, held to C1/C2 by
       tests/test_review_cases.py. The full scale (1 V differential peak)
       is in the design file, and `embsizer check modulator` holds the
       first integrator's swing and largest move and the SQNR against
       equation (4) at that scale at every build.
   * - R2
     - The load is permanent in the benches but switched in use. The
       next stage samples in phi1, so cload is absent in phi2 and the
       loop gain rises about 4 times, the crossover moves up about 2.7
       times and the feedback lead falls from 55 to about 43 degrees. In
       phi1 the load returns with its old charge. These figures are from
       reasoning and were not simulated.
     - serious
     - Holds for the plan by reasoning. Rows of the project's own for
       the phi2 margin and settling without cload, and for phi1 settling
       to 1 mV after a charged 1 pF is connected.
     - ``embsizer check settle`` runs the settle bench with the load
       connected in phi1 only at tt, ss_hot and ff_cold, against 80 ns
       and 1 mV. With the output common-mode change it settles in
       78.48 ns at most (ss_hot) and holds 18.98 mV off at most
       (ff_cold), and the hold's miss is listed in signoff/pending. The phi2 margin without cload comes
       with the loop bench.
   * - R3
     - If the input and reference common modes differ, the summing nodes
       move to vcmi plus the reference common mode minus the input common
       mode. With 1.65 V at the input and 1.0 V at the reference they
       reach 0.416 V after one period, 0.351 V after three and 0.350 V
       after eight (case3/unequal). That leaves the input pair at most
       0.35 V between gate and source, about half of the 0.68 V that M1
       needs at its end-of-phase bias (make inpair-op), so the pair is
       switched off. This last step is reasoning, because the testbench
       amplifier is ideal. With equal common modes the summing nodes stay
       at 1.000 V (case3/equal).
     - serious
     - Holds for the plan. The design file states that the input and
       reference common modes must be equal within 0.1 V. At the ends of
       that tolerance the summing nodes settle at 0.900 V
       (case3/tolerance_low) and 1.100 V (case3/tolerance_high).
     - The behavioural runs of case 3, held to the charge balance by
       tests/test_review_cases.py. ``embsizer check settle`` runs the
       settle bench at both ends of the tolerance (input common mode
       1.75 V and 1.55 V against 1.65 V) at tt, ss_hot and ff_cold. With
       the output common-mode change both ends settle in 78.07 ns at
       most (ss_hot), and their hold of up to 14.8 mV is listed in
       signoff/pending.

Review of the revised plan
--------------------------

The plan was revised after the first stage was sized from the tables and
after the second review: the full scale and the modulator were set, the
input pair moved to L = 0.45 um with a summing-node budget of 0.25 pF, the
tail became 140 uA high and 70 uA low, iref became 10 uA with
M13:M14:M15 = 14:1:1, and vcmi became 1.2 V. One reviewer read the changed
parts by hand calculation and small numerical nodal models, and no circuit
was simulated for them. The plan was then fixed, and no requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The output stage followed the tail through the first-stage
       common-mode scheme, so gm_out rose from 0.12 to 0.24 mS with gm1 at
       the high-bias end, which gives 39 to 43 degrees in the amplifying
       phase.
     - serious
     - The output stage's quiescent current is fixed from iref. The
       first-stage common-mode loop regulates to the gate level of a
       replica of M5 fed by a fixed fraction of iref, 40 uA for both sides
       all period.
     - Partly built. The first-stage common-mode loop holds d1 and d2 at
       the buffered gate level of M5R, a quarter of M5 fed with 5 uA. The
       openloop bench prints the quiescent current of M5 and M6 at both
       bias ends (21.11 and 20.96 uA at tt, 0.7 % apart, in the sign-off
       run of commit 8704dfb), and `make size` fails when the two differ
       by more than 10 % at any table point (0.5 % at most from the
       tables). With the load, pm_amplify holds 73.58 to 76.62 degrees at
       both bias ends (see S5).
   * - V2
     - Cc stayed on the output during phi2, so linear settling grew from
       63.6 to 77.1 ns at tt and from 57.2 to 76.8 ns at ff at -40 C.
     - serious
     - Both plates of Cc are held during phi2, the first-stage side at its
       quiescent level and the output side at vcmo. hold_mv is the output
       at the end of phi1 less the output at the end of phi2.
     - Built on the schematic. ``make review-v2`` runs
       ``embsizer check settle --setting ccon``, which settles the ccon
       variant of the integrator (Cc on the outputs in both phases) in
       the locked settle bench at tt beside the clean integrator. With the
       output common-mode change the slower output settles in 165.1 ns
       with the ccon variant and in 65.35 ns clean, so holding both plates
       is what keeps the clean integrator within the 80 ns row. hold_mv
       and the kick are covered under M3.
   * - V3
     - The loop model lumped the pair's Cgd into a grounded Cs, which
       misses the sampling-phase margin at tt, high bias, by 20 to 35 %
       (47.6 degrees lumped, 59.4 to 70.4 degrees with 10 to 30 fF
       stamped).
     - serious
     - The loop model stamps the tables' cgd between the summing node and
       the first-stage output in both phases and takes Cs = cgg - cgd plus
       wiring.
     - Built on the schematic. The loop model (embsizer/loop_model.py)
       stamps the pair's cgd in both phases and meets pm_prediction within
       4.17 %. tests/test_loop_model.py runs the probe at tt and shows the
       lumped form missing it by up to 28.2 degrees (45.25 against 73.48
       degrees in the sampling phase at the high tail), against 2.7
       degrees with the cgd stamped.
   * - V4
     - The tail could not return in time. With iref of 5 uA (a ratio of
       28) and M13 at the pair's gm/ID, the tail starts the amplifying
       phase near 95 % of its high value.
     - minor
     - iref of 10 uA, small C_CS, M13 at a lower gm/ID than the pair, and
       vcmi of 1.2 V for its headroom. The sized cell has M13:M14:M15 =
       15:1:1 (see the README), M14 at gm/ID = 8 with L = 1 um, and C_CS of
       50 fF.
     - tests/test_varsource.py predicts the plan's first cut (5 uA, ratio
       28, M13 at gm/ID = 25 with L = 0.45 um) at tt, ss at 85 C and ff
       at -40 C, where it starts the amplifying phase at 86 %, 83 % and
       89 % of its high value, and the same ratio with the sized unit at
       tt, which starts at 97.5 %. Each must miss the 1 % return. The same
       file holds the sized cell within 1 % at all three corners, and
       `make size` fails when it is not. `embsizer check tanh` holds the
       prediction against a transient of the cell at the three corners.
   * - V5
     - The stability numbers used Cs = 0.2 pF. At 0.25 pF the largest lead
       is 53.1 degrees and the sampling-phase feedback factor 0.50, and
       the modelled gm1 range left out tt and ff at -40 C at the high bias.
     - minor
     - The plan's table and text were updated, and the loop model covers
       those points.
     - Built. The loop model runs at both bias ends of tt, ss_hot and
       ff_cold, where gm1 at the high tail is 1.66 mS at tt, and its
       summing node takes Cs from the tables.
   * - V6
     - In a linear model at ss 85 C a static twin with a 70 uA tail settles
       in 66 ns against 69 ns for the dynamic bias, so the saving row can
       come out negative.
     - minor
     - The twin study shows where the high tail pays (slewing) and
       shortens the high windows where it does not. The stretch row stays
       printed whatever it shows.
     - Built, and the case came true. The twin bench of sign-off runs
       the settle bench on the integrator and on a static twin, both
       chosen by the sizing search (``make search`` and
       ``make search-twin``). On the schematic at commit ecf3e37 the
       twin, with a fixed tail of 75 uA, draws 199.0 to 202.5 uA against
       208.7 to 212.2 uA and settles 8 to 12 ns sooner, so saving_pct is
       -4.80 to -4.85 % at three corners. The stretch row stays printed,
       and its miss is listed as embsizer:twin:saving.

Output common-mode change
-------------------------

The integrator as built settled differentially in time but not per output,
so the plan replaced the output common-mode loop with a switched-capacitor
feedback on the gates of MCM1 and MCM2, raised the pull-down share to 0.85
to 0.95 and added the trim sources MP1 and MP2. The findings on this change
came from reading and hand calculation, with no circuit simulated for them.
The findings are written up in *Design review of the integrator plan*,
section Review of the output common-mode change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The NMOS refresh switches on oc leave about 1.1 fC there at the end
       of each phi1, which moves each output by about 5.5 mV between the
       phases, so the hold stays over 1 mV.
     - serious
     - Two identical refresh banks per output take turns between the
       output and oc, each charged to vcmo less the refresh level in the
       other phase, so the charge of the phase edges cancels. Each switch
       on oc has a dummy of half its width in antiphase. With the tail
       held low the hold is 0.30 mV at tt (scratch run of the prototype),
       so the remaining difference between the phases comes from the
       tail's return 20 ns before phi2 (see the README, section Output
       common mode).
     - Built on the schematic, not met. ``make check-settle`` runs the
       locked setting at tt, ss_hot and ff_cold and gives hold_mv of 11.39,
       8.94 and 14.43 mV against 1 mV. The rows stand in signoff/pending
       with the attempts on them in the README.
   * - C2
     - The settle bench starts from an operating point at which oc is set
       by leakage alone, and a refresh capacitor of a third of the sense
       capacitor removes only a third of the error in each period, so the
       two settled periods are not yet periodic.
     - serious
     - The two banks reset the loop in each phase, because the bank that
       enters carries exactly vcmo less the refresh level. The bench starts
       oc at the refresh level through a switch that is closed only for
       the operating point. The post script prints cm_change_mv, the
       output common mode's change between the two settled periods, and
       fails the run when it exceeds 1 mV.
     - The settle bench in ``signoff run`` (cm_change_mv of -0.206 to
       -0.077 mV at three corners and -0.89 to +0.43 mV over the 40 samples
       at tt) and its tests in tests/test_settle_check.py, the change of
       every setting of ``make check-settle``, and ``make check-startup``,
       which starts oc at 0 V and at vdd and holds the output common mode
       within 1 mV of the periodic run by the 20th period. From 0 V it is
       there from period 2, from vdd from period 5 or 6. The start from vdd
       is listed as a miss because the outputs dip 1.3 to 2.7 mV below vss
       at the first phi1 edge.
   * - C3
     - Finding oc by a transient in each of the 132 static runs would add
       14 to 28 minutes to CI on two cores.
     - serious
     - The openloop and swing benches drive oc from a noiseless servo of
       the bench through 1 GH, which holds the output common mode at vcmo
       at DC only and prints the level of oc. The common-mode loop check
       holds the cut gates of MCM1 and MCM2 the same way.
     - ``make check-startup`` compares the servo's level at the low tail
       with oc at the end of the 20th amplifying phase of a transient at
       each corner, within 5 mV (0.022, 0.076 and 0.232 mV apart at tt,
       ss_hot and ff_cold). The CI time is in doc/ci_budget.md. The loop
       and noise benches drive oc from the same servo.
   * - C4
     - A plain 1 nS from each summing node to its C2 plate, beside the
       1 nS to vcmi, holds the summing nodes at (vcmi + vcmo)/2 =
       1.425 V, 225 mV off vcmi, so every loop and noise run would fail
       its DC levels with the pair at the wrong tail level.
     - serious
     - The conductance across C2 acts on the differential only, a pair of
       controlled sources injecting 0.5 nS times ((fbp - fbn) -
       (sump - sumn)), and the 1 nS to vcmi sets the common mode.
     - The loop and noise benches (see S1). tests/test_loop_model.py
       runs the loop bench with the plain conductance in its place and
       finds sump and sumn at 1.4249 V in all four states, 224.9 mV off
       vcmi, which fails the levels, while the bench as built passes.
