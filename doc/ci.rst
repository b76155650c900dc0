=========
CI Budget
=========

1. Stage Times
==============

The CI job (``.ci/run``) prints the time of each stage, and every budget must
hold on a machine of 2 cores. The job was run on a fresh clone of commit
5f8fc4b with an empty ``HOME`` under ``taskset -c 0,1``, and its stage times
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
   * - views (crates fetched and built)
     - 42 s
     - 10 s for ``tiles primitives`` and ``tiles ota`` together
   * - tests (``cargo test`` and pytest)
     - 96 s
     -
   * - ``signoff run signoff/primitives.toml``
     - 17 s
     - 6 min
   * - whole job
     - 157 s
     - 45 min, never more than 60 min

The test stage took 58 s at commit 1fcf5db, before the four ngspice cases of
the pair as a load were added. The views stage is mostly the compilation of the
crate and its dependencies. The ``tiles primitives`` run inside it wrote the
three pair cells in 8 ms on the same two cores, run alone after the job.
