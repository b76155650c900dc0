=========
CI Budget
=========

1. Stage Times
==============

The CI job (``.ci/run``) prints the time of each stage, and every budget must
hold on a machine of 2 cores. The job was run on a fresh clone of commit
7b2bd75 (step 10, with the ``startup`` and ``powerdown`` benches and the servo
check) with an empty ``HOME`` under ``taskset -c 0,1`` on an otherwise idle
machine, and its stage times are listed below. It ended ``9 passed, 0
failed``; the OTA sign-off ended in SIGNOFF OPEN with only the rows of
``signoff/pending`` open, and the primitives' sign-off in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Stage
     - Time
     - Budget
   * - packages, tools, set-up
     - 3 s
     -
   * - build (crates fetched and built)
     - 56 s
     -
   * - views (``tiles primitives`` and ``tiles ota``)
     - 0 s
     - 10 s
   * - tests (195 Rust tests; pytest as two processes side by side, 789
       cases passed and 28 listed misses, 356 s for the named files and
       465 s for the rest)
     - 478 s
     -
   * - ``signoff run signoff/ota.toml``, the schematic at eleven corners with
       the ``op``, ``loop``, ``rejection``, ``noise``, ``thd``, ``startup``
       and ``powerdown`` benches and 40 mismatch samples of ``op``, ``loop``,
       ``rejection`` and ``startup`` (669 s), and two faults (65 s)
     - 735 s
     - 25 min
   * - ``signoff run signoff/primitives.toml``, eighteen cells, four
       benches and one fault
     - 37 s
     - 6 min
   * - whole job
     - 1309 s
     - 45 min, never more than 60 min

The build stage is the compilation of the crate and its dependencies, and the
views stage the two ``tiles`` runs alone. Most of the test stage is ngspice:
the pair, mirror, resistor and MiM benches with planted errors, one
extraction each for the resistor and MiM hand values, one corner of the bias
range study, the grid node of every table's corner, the junction checks, the
OTA's design check at eleven corners, its operating-point check at eleven
corners on two netlists, its enable transient, the servo check's loops at
eleven corners, the start-up tests with their hand estimate, the loop bench against
Middlebrook's injection, the hand model, the noise sum and the CMRR check at
tt_27c, and the THD check's one run of 1.5 ms at tt_27c (150 s on one core).
``make test`` runs pytest as two processes, one with the files named in the
``Makefile`` and one with every other file, so both cores carry ngspice runs;
on one core each the split gave 346 s and 327 s of test time at commit
d809603, and 356 s and 465 s in the run above.

2. The Faults' Builds
=====================

``signoff run`` builds each planted fault with ``make views`` in a copy of
the project, and the two OTA faults run side by side. Until step 9,
``.ci/run`` exported ``CARGO_TARGET_DIR`` into the main tree's ``build/``, so
both copies compiled into one target folder and took whichever ``tiles``
binary was there when they wrote their netlists. The faults could not be
shown before step 9 in any case, so this stayed hidden. At commit 2c23138
the build log of ``m6_shrink`` waited for the folder's lock and then
compiled nothing, because ``cc_quarter``'s copy had just built its own
binary there, and its netlist held M6 at full width. It read the same gain
as the design without the fault, 60.46 dB at ss_0c. ``signoff run`` on a
clone of commit c00742a, the same design, run without the export, caught it
(35.0 to 59.4 dB). The Makefile now sets the folder under each copy's own
``build/``.

3. Earlier Runs
===============

The job on a fresh clone of commit 2c23138 (step 9, stage 2 in the mirror
form) took 1424 s: 3 s of set-up, 57 s of build, 421 s of tests (187 Rust
tests; 661 cases passed and 22 listed misses, 406 s and 361 s in the two
pytest processes), 892 s in the OTA sign-off (836 s of benches, 55 s of
faults) and 51 s in the primitives' sign-off. Its OTA sign-off ended in
SIGNOFF FAIL, because the planted fault ``m6_shrink`` was built with the
other fault's binary (section 2). A run on a fresh clone of commit 8cc1d5c
(step 10 before its docs) gave 3 s of set-up, 56 s of build and 710 s of
tests on a machine whose session ended before the sign-off stages had run,
so its whole time is not known.

The job on a fresh clone of commit c11f842, step 8 with the shorter ``thd``
run and pytest as two processes, took 1402 s: 362 s of tests and 942 s in the
OTA sign-off. The same job on a fresh clone of commit d809603, whose ``thd`` bench ran
2 ms and kept the period from 1 to 2 ms, whose THD check ran 3 ms, and whose
pytest ran as one process, took 2050 s on two otherwise idle cores: 823 s of
tests (of which 292 s were the THD check) and 1130 s in the OTA sign-off.
The design review after steps 6 to 8 measured 63 min 46 s for a clean clone
of step 8's commit under ``taskset -c 0,1`` (its record, section 7), with
1367 s of tests and 2340 s in the OTA sign-off; what made that run slower
than the 2050 s above was not looked into. The run at commit
27f3261, before the rejection, noise and distortion benches, took 694 s, and
the run at commit 0c6d6a8, before the OTA, took 332 s, of which 238 s were
the tests.
