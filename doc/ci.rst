=========
CI Budget
=========

1. Stage Times
==============

The CI job (``.ci/run``) prints the time of each stage, and every budget must
hold on a machine of 2 cores. The job was run on a fresh clone of commit
27f3261 with an empty ``HOME`` under ``taskset -c 0,1``, while three other
jobs used the machine's other cores, and its stage times are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Stage
     - Time
     - Budget
   * - packages, tools, set-up
     - 2 s
     -
   * - build (crates fetched and built)
     - 40 s
     -
   * - views (``tiles primitives`` and ``tiles ota``)
     - 1 s
     - 10 s
   * - tests (187 Rust tests; pytest, 430 cases passed and 19 listed
       misses, 412 s of it)
     - 423 s
     -
   * - ``signoff run signoff/ota.toml``, the schematic at eleven corners and
       40 mismatch samples with the ``op`` and ``loop`` benches (145 s), and
       two faults (45 s)
     - 191 s
     - 25 min
   * - ``signoff run signoff/primitives.toml``, eighteen cells, four
       benches and one fault
     - 37 s
     - 6 min
   * - whole job
     - 694 s
     - 45 min, never more than 60 min

The build stage is the compilation of the crate and its dependencies, and the
views stage the two ``tiles`` runs alone. Most of the test stage is ngspice:
the pair, mirror, resistor and MiM benches with planted errors, one
extraction each for the resistor and MiM hand values, one corner of the bias
range study, the grid node of every table's corner, the junction checks, the
OTA's design check at eleven corners, its operating-point check at eleven
corners on two netlists, its enable transient, the loop bench against
Middlebrook's injection and the hand model at tt_27c. The run at
commit 0c6d6a8, before the OTA, took 332 s, of which 238 s were the tests.
