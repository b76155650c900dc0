=========
CI Budget
=========

1. Stage Times
==============

The CI job (``.ci/run``) prints the time of each stage, and every budget must
hold on a machine of 2 cores. The job was run on a fresh clone of commit
997aec4 with an empty ``HOME`` under ``taskset -c 0,1``, and its stage times
are listed below.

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
     - 44 s
     -
   * - views (``tiles primitives`` and ``tiles ota``)
     - under 1 s
     - 10 s
   * - tests (187 Rust tests; pytest, 351 cases passed and 18 listed
       misses)
     - 399 s
     -
   * - ``signoff run signoff/ota.toml``, the schematic at eleven corners and
       40 mismatch samples
     - 47 s
     -
   * - ``signoff run signoff/primitives.toml``, eighteen cells, four
       benches and one fault
     - 36 s
     - 6 min
   * - whole job
     - 528 s
     - 45 min, never more than 60 min

The build stage is the compilation of the crate and its dependencies, and the
views stage the two ``tiles`` runs alone. Most of the test stage is ngspice:
the pair, mirror, resistor and MiM benches with planted errors, one
extraction each for the resistor and MiM hand values, one corner of the bias
range study, the grid node of every table's corner, the junction checks, the
OTA's design check at eleven corners, its operating-point check at eleven
corners on two netlists, and its enable transient. The run at
commit 0c6d6a8, before the OTA, took 332 s, of which 238 s were the tests.
