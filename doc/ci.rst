=========
CI Budget
=========

1. Stage Times
==============

The CI job (``.ci/run``) prints the time of each stage, and every budget must
hold on a machine of 2 cores. The job was run on a fresh clone of commit
c11f842 with an empty ``HOME`` under ``taskset -c 0,1``, while other jobs of
this work used some of the machine's other cores, and its stage times are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Stage
     - Time
     - Budget
   * - packages, tools, set-up
     - 4 s
     -
   * - build (crates fetched and built)
     - 50 s
     -
   * - views (``tiles primitives`` and ``tiles ota``)
     - 0 s
     - 10 s
   * - tests (187 Rust tests; pytest as two processes side by side, 574
       cases passed and 20 listed misses, 350 s and 336 s)
     - 362 s
     -
   * - ``signoff run signoff/ota.toml``, the schematic at eleven corners with
       the ``op``, ``loop``, ``rejection``, ``noise`` and ``thd`` benches and
       40 mismatch samples of ``op``, ``loop`` and ``rejection`` (888 s), and
       two faults (53 s)
     - 942 s
     - 25 min
   * - ``signoff run signoff/primitives.toml``, eighteen cells, four
       benches and one fault
     - 44 s
     - 6 min
   * - whole job
     - 1402 s
     - 45 min, never more than 60 min

The build stage is the compilation of the crate and its dependencies, and the
views stage the two ``tiles`` runs alone. Most of the test stage is ngspice:
the pair, mirror, resistor and MiM benches with planted errors, one
extraction each for the resistor and MiM hand values, one corner of the bias
range study, the grid node of every table's corner, the junction checks, the
OTA's design check at eleven corners, its operating-point check at eleven
corners on two netlists, its enable transient, the loop bench against
Middlebrook's injection, the hand model, the noise sum and the CMRR check at
tt_27c, and the THD check's one run of 1.5 ms at tt_27c (150 s on one core).
``make test`` runs pytest as two processes, one with the files named in the
``Makefile`` and one with every other file, so both cores carry ngspice runs;
on one core each the split gave 346 s and 327 s of test time at commit
d809603.

2. Earlier Runs
===============

The same job on a fresh clone of commit d809603, whose ``thd`` bench ran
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
