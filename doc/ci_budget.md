# CI budget

CI must end within 60 minutes on two cores. Every entry below is one whole run of `.ci/run` on a clean clone of main with an empty HOME, pinned to two cores with `taskset -c 0,1`, with the locked specification beside the clone as CI has it.

| commit | what runs | wall time | peak memory |
|---|---|---|---|
| 081636e | Debian and Python installs, 58 unit tests, `signoff run` on the input pair (drc 8 s, lvs and pex under 1 s, the guard_ring fault 3 s) | 47 s | 420 MB |
| a719cba | as above, plus the tables of all seven points (34 s), 236 unit tests (8 s) and the charts' tests | 88 s | 528 MB |
| a381125 | as above, plus the first-stage sizing, 447 unit tests (12 s), the [[rebuilt]] sizing file and the gm_swap_split fault (both faults 11 s) | 115 s | 528 MB |
| 2c9181f | as above, plus the variable current source: its sizing with the tail prediction at three corners, `make predict` at seven table points, `make check-tanh` (three 4-period transients), the varsource layout with the guard-ring and centroid checks, 543 unit tests (52 s) and drc, lvs and pex on both cells | 195 s | 568 MB |
| cc241e3 | as above, plus the amplifier: its evaluation at seven table points, `make predict` with the gain at three corners, `make check-cm-loop` (12 ac runs), 833 unit tests (72 s), and the openloop and swing benches in `signoff run` at three corners and 30 mismatch samples each (spec 264 s, faults 32 s) | 521 s | not read |
| 23b3121 | as above, plus the modulator check, the integrator, `make check-settle` (10 settle runs, 50 s) and `make review-v2`, 967 unit tests (91 s), the settle bench in `signoff run` at three corners and 40 mismatch samples (spec 427 s with the other benches) and the m15_oversized fault (faults 58 s); the run failed only on three schematic items of the settling rows that signoff/pending did not list yet | 13 min 4 s | 568 MB |
| 6bda86a | as above, with the output common-mode change: `make check-cm-loop` with the switched-capacitor loop (12 ac runs), `make check-settle` (12 settle runs, 79 s), the new `make check-startup` (3 openloop runs and 9 transients of 20 periods, 184 s), 1117 unit tests (105 s), and `signoff run` with the settle bench met on the schematic (spec 734 s, faults 71 s with m15_oversized caught) | 22 min 41 s | 568 MB |
| ec9c1d7 | as above, plus the loop and noise benches: `make predict` with the loop and noise models, the new `make check-static` (3 loop and 3 noise runs, 31 s), 1453 unit tests (132 s), and `signoff run` with the loop and noise benches at three corners and 30 mismatch samples each (spec 998 s) and the comp_unswitched and gm_swap faults (faults 87 s, comp_unswitched caught) | 27 min 57 s | 568 MB |
| 702529c | as above, with the searched integrator and static twin: `make twin` (the twin's sizing and netlists), `make check-settle` (12 runs, 89 s), `make check-startup` (182 s), `make check-static` (35 s), 1541 unit tests (169 s), and `signoff run` with the twin bench at three corners (spec 1204 s) and five faults (106 s, all caught); the run failed only on the gm_swap row of signoff/pending, which the caught fault left with nothing to fail under | 33 min 31 s | 568 MB |
| c946ab0 | as above, with the gm_swap row gone and the netlists and layouts rendered before the unit tests: 1541 unit tests (202 s), and `signoff run` with spec 1314 s and faults 99 s, all five caught | 36 min 59 s | 568 MB |
| aa60e67 | as above, with changes to the documents only, on a slower host, where one table point took 18 to 20 s on one core against about 8.5 s in the run of a719cba: the tables in 64 s, `make check-settle` 194 s, `make check-startup` 461 s, 1548 unit tests (347 s), and `signoff run` with spec 2197 s and faults 169 s, all five caught | 65 min 16 s | 568 MB |
| 26b76a1 | as above, with this table and signoff/pending changed, on the same host: the tables in 65 s, `make check-settle` 197 s, `make check-startup` 425 s, 1548 unit tests (382 s), and `signoff run` with spec 2274 s and faults 158 s, all five caught | 67 min 17 s | 568 MB |

The time was read with `/usr/bin/time` around `taskset -c 0,1 bash .ci/run` (with `-v` for the peak memory, which the run of cc241e3 did not take). The runs of aa60e67 and 26b76a1 went over the 60 minutes and each took 179 % of CPU. Two table points run alone afterwards, on the otherwise idle host, took 18.4 to 20.0 s each, as in the run, so the host's cores and not other load set the time. signoff/pending lists the miss. The Python packages came from the registry on that run, and the Debian packages were already installed, so apt-get only checked them.

## Tables

The tables of all seven table points are built by `embsizer tables` in one worker pool, one ngspice run per point and one thread per run. The target is under 60 s on two cores.

| commit | points | wall time on two cores | peak memory |
|---|---|---|---|
| a719cba | tt_27, ss_85, ss_m40, ff_m40, ff_85, sf_27 and fs_27, both devices | 34.2 s | 528 MB |

The time is the one that `embsizer tables` printed inside the CI run of the same commit, and the peak memory is that of the whole CI run, which the tables set. One point takes about 8.5 s, of which the nested DC sweeps take about two thirds and the .noise grid the rest.

## ngspice threads

ngspice takes its thread count from its own variable num_threads, not from OMP_NUM_THREADS. Before every run was held to one thread, the three transients of `make check-tanh` took 6 min 46 s on two cores, against 20 s after, because each run spread over both cores and the runs fought for them. embsizer's runner now appends `set num_threads=1` to the kit's .spiceinit in every run folder.

## Plan

The plan budgets 5 minutes for the installs, 8 for tables, sizing, netlists, layout and extraction, 10 for the unit tests and the project's own ngspice checks, and 30 for the sign-off. The openloop and swing benches are the first to run at the corners and the mismatch samples. In the run of cc241e3 their 66 runs took 264 s on two cores, about 8 core-seconds a run, most of it in the swing bench's eleven operating points and ac runs.

## Loop and noise benches

One loop run at tt on the schematic (one operating point and two ac sweeps of 161 points in each of four states) takes about 15 s on one core, and one noise run (two .noise sweeps of 141 points) about 6 s. Sign-off runs each at three corners and 30 mismatch samples. The comp_unswitched fault runs the loop bench at three corners on a clean copy and on the faulted copy, and the gm_swap fault rebuilds the noise prediction and runs the noise bench the same way. `make check-static` adds three loop and three noise runs.

## Settle bench

One settle run at tt on the schematic took 10.76 s of wall time on one core (`taskset -c 4 signoff sim signoff/integrator.toml settle --corner tt --schematic --samples 0` at commit c290e83, signoff's set-up and the post script included). The run simulates 1.602 us with its time step capped at 0.2 ns. Capped at 0.05 ns it took about 35 s and gave the same figures within 0.03 ns and 0.03 mV. Sign-off runs the bench at three corners and 40 mismatch samples, and the m15_oversized fault runs the whole specification again on a clean copy, one run at a time, before it runs the faulted copy.

## Sizing search

CI never runs the sizing search, which evaluates one design per trial with the settle bench and, where it settles within 80 ns, the openloop, loop and noise benches, each at three corners. A trial takes about 20 s when its sizing fails, about 47 s when it stops after the settle bench and about 82 s in full, two runs at a time on two cores.

| search | trials | wall time on two cores |
|---|---|---|
| `make search` at commit 37a5e97 | 40 | 49.4 min |
| `make search-twin` at commit 37a5e97 | 20 | 13.1 min |
| `make search` at commit 702529c, the same search again | 40 | 54.9 min, beside a CI run on two other cores |

The times are those that the searches printed, each pinned with `taskset` to two cores of its own.

