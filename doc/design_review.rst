=============
Design Review
=============

1. Findings of the Plan Review
==============================

The plan of the OTA and its primitives went through three rounds of review
before any OTA part was drawn. Findings R1 to R12 come from the first round,
R13 to R17 from the second (a reading of the plan and the specification, with
two cases run as the decks of ``benches/review``), and R18 to R21 from a third
reviewer who read the plan as changed by the second round. Each fix below is
now part of the plan, and no limit was changed for any of them.

A finding is rated high when it lets a faulty block pass sign-off or keeps a
block that meets its rows from passing, and medium when it costs time,
accuracy of a side figure or budget. Where the part is not built yet, the last
column names the release step that will cover it and the row of
``signoff/pending`` that keeps it open.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input pair has no tail. At a gate voltage of 0.3 V and one bulk
       bias, its current spreads 14 to 43 times over the eleven corners, so a
       1 MHz unity-gain frequency at fs 0 C costs more than 10 uA at sf 85 C.
     - high
     - ``ota_bias`` servoes each bulk rail so that a replica of M9, M11 and M6
       carries a set fraction of ``IREF``. Its current and ``IREF`` count in
       the quiescent current.
     - Corner spread at fixed and replica bias (step 5), OTA rows at every
       corner (step 6). Pending: ``unbuilt:sizing:lookup_tables``,
       ``unbuilt:ota:bias_cell``.
   * - R2
     - A unity-gain loop around a stage of -10 nS instead of +10 nS showed
       the same 120 dB, 1.5 MHz and crossover phase, and stayed stable. A
       start-up judged against its own final value passes an output stuck at
       a rail.
     - high
     - ``loop`` prints ``gain_db`` with the sign of Re T at its lowest
       frequency. ``startup`` voids its run when the final difference between
       ``OUT`` and ``INP`` exceeds 30 mV.
     - ``loop`` (``benches/loop.sp``, row ``ota:spec:gain/schematic``) and
       ``startup`` (step 9). Pending: ``unbuilt:ota:bench:startup``.
   * - R3
     - CMRR is close to gm over delta-gm. Forty samples of a 40 um2 input
       device gave a sigma of 3.3 % and a worst case of 8 %, near 30 dB
       against the 60 dB row.
     - high
     - None within the area budget. The design note carries the analysis,
       the best figure and three recorded attempts, and the row stays pending
       with its limit unchanged.
     - CMRR study (step 8). Pending: ``unbuilt:ota:study:cmrr_mismatch``.
   * - R4
     - ``signoff`` fails an analog cell whose schematic holds no device, so
       every size of ``guard_ring`` and ``tub`` would fail LVS.
     - high
     - Every size of both is drawn around a kit device, and each isolated
       p-well holds an NMOS whose body is its tap port.
     - Each of the nine primitive cells holds kit devices and passes ``lvs``
       in ``signoff run signoff/primitives.toml`` at commit b6a7f9d: one
       device in each guard ring, and one nfet in each hole of ``tub_s``,
       ``tub_m`` and ``tub_l``, whose body port is that hole's p+ ring
       (``doc/wells.md``).
   * - R5
     - The pair, the tub and the guard ring each drew a p+ ring, so deleting
       the guard ring left two taps and LVS still matched.
     - high
     - The rings of pair and tub can be left out, the guard ring is the input
       well's only tap, and a Rust test counts exactly one p+ ring there.
     - ``ring = false`` on the pair and ``ring = false`` on the tub. The
       Rust tests ``ring_count_of_a_pair_inside_a_guard_ring`` (1 ring with
       the pair's own ring left out, 2 with it) and
       ``guard_ring_is_the_only_tap_of_a_hole_without_its_ring`` (the same
       inside a tub hole). Fault ``input_guard_removed`` follows with the OTA
       layout (step 9), pending ``unbuilt:ota:fault:input_guard_removed``.
   * - R6
     - ``OUT`` is one side of a differential output, so the gain is half the
       product of the stage gains and the unity-gain frequency is
       gm9/(4 pi Cc). R1 and R2 load each output, and a comparison in dB hides
       a factor of two.
     - medium
     - Half gain, gm9/(4 pi Cc), 1/R in each stage, the bulk-driven pair's
       gmb, and a comparison of linear values within 30 %.
     - ``scripts/hand_model.py`` and its test (step 6). Pending:
       ``unbuilt:ota:hand_model``.
   * - R7
     - The sigma of the absolute value of a zero-mean normal value is 0.60
       sigma, so an offset sigma of 4.9 mV would print as 2.96 mV and pass.
     - high
     - Only figures judged sample by sample against a lone maximum are
       printed as absolute values. ``offset_mv`` and ``delta_uv`` are signed.
     - ``{s,m,l}_delta_uv`` are printed signed by ``benches/pair.sp``, with
       the sense case ``test_sign_follows_the_side``. ``offset_mv``:
       step 6, pending ``unbuilt:ota:bench:op``.
   * - R8
     - ``signoff`` matches ``fails`` against one item, and shrinking M6 can
       only lower the current, so no current row can catch ``m6_shrink``.
     - medium
     - One entry with ``fails = "spec:gain"``. If the finished design keeps
       its gain, the fault is listed as a miss and the design is not
       weakened.
     - Step 6. Pending: ``unbuilt:ota:fault:m6_shrink``.
   * - R9
     - With ``parasitics = "c"`` only diffusion areas differ, and a
       systematic offset of about 1e-4 uV is read as a missing unit prefix.
     - high
     - Extraction with ``parasitics = "rc"``, benches at the OTA's highest
       current density and ten times that, and ``as_printed`` where an honest
       value stays tiny.
     - The pair cells are extracted with ``rc`` and benched at 1 and
       10 uA/um. They read 0.36 to 9.67 uV over the three corners, so no
       ``as_printed`` is needed (``doc/pair.md``). The mirror cells are
       extracted with ``rc`` and benched at 1 and 10 uA/um. They read
       0.00005 to 0.0057 % against the 1 % row, and ``signoff`` judged them
       without ``as_printed`` (``doc/mirror.md``).
   * - R10
     - The budgets were set for 8 cores, where a developer's machine or CI
       may have 2. About 320 ngspice runs load the models for about 5 s each.
     - medium
     - Every budget holds on 2 cores, measured under ``taskset -c 0,1``, and
       ``.ci/run`` prints the time of each stage.
     - The CI job timed on a fresh clone under ``taskset -c 0,1``
       (``doc/ci.rst``).
   * - R11
     - Three release steps exceeded three hours, among them a bench step of
       500 samples of four benches (about 80 min on 2 cores).
     - medium
     - Twelve steps, with long runs started in the background at the start
       of their step.
     - A planning finding that no test can cover. Step 1 kept to its scope.
   * - R12
     - Five corners, three temperatures, eight lengths and three voltage axes
       for both devices came to about 20 MB of tables, against 4 MB.
     - medium
     - The grid of the plan's sizing section, and a test that fails above
       4 MB.
     - Size test on ``lut/`` (step 5). Pending:
       ``unbuilt:sizing:lookup_tables``.
   * - R13
     - The gates of stage 2 and of M11 and M12 sit at X1 and X2. The load's
       VSG falls by 93 to 114 mV from 0 to 85 C, which alone changes a stage 2
       NMOS current by 10 to 37 times.
     - high
     - ``ota_bias`` servoes ``VL`` so that a replica stage 1 half circuit has
       its output at ``VCM``.
     - The case is shown by ``benches/review/case1_vsg_temp.sp``
       (``make review``). Fix: step 6, pending ``unbuilt:ota:bias_cell``.
   * - R14
     - An input device's gm changes 9.9 to 12.7 times from 0.3 to 0.4 V at
       the gate, while the rows are judged at one input voltage.
     - medium
     - Rows are judged at ``VCM`` = 0.3 V, the stated condition. ``loop`` and
       ``op`` also print their figures at 0.2 and 0.4 V under their own names
       for the datasheet, and ``step`` and ``thd`` cross the range. Judging
       every row at the ends of the range was not chosen, because the
       specification states its rows at one condition and a biopotential
       front end holds its input at a fixed reference.
     - The case is shown by ``benches/review/case2_input_swing.sp``. Fix:
       ``op`` and ``loop`` print their 0.2 and 0.4 V figures (step 7).
       Pending: ``unbuilt:ota:bench:step``, ``unbuilt:ota:bench:thd``.
   * - R15
     - The plan cut ``VDD`` and the rails with ``EN`` low but named no state
       for ``IREF``, so an ideal source drives an open node.
     - medium
     - ``IREF`` stays on, flows to ground through a defined path in the bias
       cell, and counts in ``ipd_na``.
     - ``powerdown`` and ``startup`` (step 10), both with ``IREF`` at 27.5 nA
       throughout.
   * - R16
     - No bench watched ``VBN``, ``VNR`` or ``VL``, and only ``OUT`` was
       loaded, so a ringing rail servo passes every row.
     - high
     - ``startup`` watches the three rails and runs with and without 10 pF on
       each.
     - ``startup`` (step 10) prints each rail's distance from its operating
       point at the end of both runs; the servo loop check
       (``tests/test_servo.py``) gives each loop's margin with and without the
       load.
   * - R17
     - A final value read at the end of a run of unset length lets a slow
       start-up tail pass.
     - high
     - The final value comes from a separate operating point with ``EN``
       high, and the settling time is the last entry into the 1 % band.
     - ``startup`` (step 10), which also voids a run that ends outside the
       band; ``tests/test_startup.py``.
   * - R18
     - With M6 only sinking, the load's VSG must lie between 0.3 V and about
       0.55 V. A pfet_01v8_lvt of W/L = 4/1 with its bulk on its gate carries
       2.75 uA at 0.3 V (fs 85 C) and 1.3 uA at 0.55 V (sf 0 C), so no current
       fits both corners. A replica left X at 0.37 V at fs 85 C, and a stage 2
       device then drew 4.3 times its current.
     - high
     - The level shift both sources and sinks at VX, and M1 and M4 run at a
       density where VSG stays between 0.1 and 0.5 V at every corner.
     - Load density in the bias range study (step 5), bias cell (step 6).
       Pending: ``unbuilt:ota:bias_cell``.
   * - R19
     - No servo sets the stage 2 bulk-driven cross-coupled pair. A 4 um
       device at VGS = VBS = VDS = 0.3 V spreads 42, 31 and 23 times in
       current at L = 0.5, 1 and 2 um, and 25, 19 and 15 times in gmb, so a
       boost sized at tt latches at the fast hot corner or vanishes at the
       slow cold one.
     - high
     - Its negative conductance is at most half the stage's positive
       conductance at its strongest corner, the gain is budgeted with the
       boost at its weakest corner, and its current counts.
     - Spread in the bias range study (step 5), sizing (step 6). Pending:
       ``unbuilt:ota:netlist``.
   * - R20
     - A fixed current at 0.3 V gate voltage needs ``VBN`` from 0 V
       (sf 85 C) to 0.505 V at L = 2 um, 0.558 V at L = 1 um, and more than
       0.6 V at L = 0.5 um (fs 0 C). A rail that clips at 0 V leaves the
       current 2.9 times high at sf 85 C.
     - high
     - L of at least 2 um for the bulk-biased NMOS unless the study shows a
       shorter length fitting, servo outputs from 0.05 to 0.55 V, and a
       forward-bias limit set by junction and parasitic NPN current.
     - Bias range study (step 5), bias cell (step 6). Pending:
       ``unbuilt:ota:bias_cell``, ``unbuilt:ota:netlist``.
   * - R21
     - A PMOS enable pull-up with its bulk on its gate at 0 V forward-biases
       its junctions by 0.6 V. A 2/0.35 device draws 0.36 uA into its well at
       85 C at every corner, seven times the power-down row.
     - high
     - The enable switches have their n-well on ``VDD``, the one stated
       exception, and no path through R1, R2 or Rc remains with ``EN`` low.
     - ``powerdown`` (step 10); ``tests/ota.rs``
       (``every_device_on_vdd_is_a_pmos_switch_opened_by_en_low``).

2. Findings of the Step 1 Review
================================

A review of the first release step followed its landing. A layout fault drawn
for that review (one metal 1 column strip deleted from ``pair_l``) was caught by
both DRC and LVS. The review found the two faults below, both repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Each pair dummy had its gate and both diffusions on ``DA``, so ``DA``
       carried the dummies' gate capacitance and two more end columns. On
       the extracted cells ``DA`` read 11.5, 39.6 and 46.6 fF above ``DB``
       (``pair_s``, ``pair_m``, ``pair_l``, tt 27 C). In the OTA, ``DA`` and
       ``DB`` are the stage outputs X1 and X2.
     - medium
     - Each dummy's gate is tied to ``S`` and both its diffusions to ``DA``,
       after the tie first drawn (gate and outer diffusion on ``S``) failed
       the review of section 3. The difference fell to 6.8, 14.4 and 9.9 fF.
       What is left is listed in ``doc/misses.md``.
     - Rust test ``dummies_are_off_and_put_no_gate_on_a_drain``,
       ``{s,m,l}_dcap_ff`` of ``benches/pair.sp`` with the planted-capacitor
       and hand-value cases of ``tests/test_pair_bench.py``
       (``doc/pair.md``).
   * - S2
     - The specification names ``doc/design_review.rst`` as the review table,
       while the documents stood in another folder.
     - medium
     - The documents moved to ``doc/``, and this table replaced the earlier
       Markdown one.
     - No test. A search of the project's files for the old folder name
       finds none.

3. Review of the Dummy Change
=============================

The first repair of S1 tied each dummy's gate and outer diffusion to ``S``. A
fresh reviewer read the requirements of the plan and that change (commits
5957b48 and a3a72a7), worked concrete cases with ngspice and ``signoff``, and
stopped at four findings. Each was shown by a run. The tie now drawn keeps the
gate on ``S`` and both diffusions on ``DA`` (commit cdc28d8), which answers
C1, C2 and C4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Every PMOS body is tied to its gate, so a ``pair_l`` used as the load
       M1 and M4 has its gates and body on VX. The off dummies then see a
       forward-biased body. At 1 uA per side (0.025 uA/um), drains at 0.3 V,
       side A drew 0.32 %, 1.1 % and 2.6 % more than side B at tt, ff and fs
       85 C, up to 1.3 mV of offset against the 100 uV row. The bench ties
       the body to the source, so sign-off did not see it.
     - high
     - Both diffusions of each dummy on ``DA``, so the dummy has no
       drain-source voltage. The imbalance is now 0.00007 % at fs 85 C.
     - ``test_dummies_draw_nothing_with_the_body_on_the_gates`` at ff and
       fs 85 C, with the sense case
       ``test_load_imbalance_reads_a_planted_leak``.
   * - C2
     - With the body on the source, the pair bench at 25 nA/um read
       ``l_dvgs_uv`` of 223 uV at ff_85c and 743 uV at fs_85c. The bench runs
       only at 1 and 10 uA/um, where the leakage counts least.
     - high
     - The same tie. No bench row was added, because the rows and their
       figures are fixed by the locked specification.
     - ``l_dvgs_uv`` at ff_85c fell from 17.42 to 1.00 uV at 1 uA/um
       (``doc/pair.md``). The low-density case stands in
       ``test_dummies_draw_nothing_with_the_body_on_the_gates``.
   * - C3
     - LVS no longer drops the dummies. A schematic without the dummy lines
       failed ``lvs`` against the new layout of all three cells, so an OTA
       netlist that lists plain devices would fail.
     - medium
     - None in the layout. A dummy is dropped only when every terminal is on
       one net, which puts its gate on a drain, the fault of S1. Every
       netlist that uses the pair carries its dummies from the pair's
       subcircuit, which the reason of ``unbuilt:ota:netlist`` now states.
     - ``lvs`` in ``signoff run signoff/primitives.toml`` matches the
       dummies as devices.
   * - C4
     - The outer end columns (1.425 um2 each) moved to ``S``. With the body
       of ``pair_m`` forward biased to 0.30 V at tt 85 C, the body current
       rose from 9.5 nA to 17.7 nA, 0.95 % of the pair's current, which
       leaves almost no room under the 1 % junction and NPN limit of the
       bias cell.
     - medium
     - The outer columns are back on ``DA``.
     - No test. The extracted ``S`` junction area of ``pair_m`` is 5.6 um2
       again, the four inner source columns alone.

4. Findings of Steps 2 and 3
============================

The guard ring and the tub were drawn in step 2 and the mirror in step 3.
One fault of each step was found by running ``signoff`` or the bench, before
the cells were committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Two holes of ``tub_m`` parted by an n-well strip of 840 nm, the
       nwell.1 minimum, failed ``lvs`` with the ports ``B1`` and ``B2``
       shorted, and ``tub_l`` likewise. Magic, reading the GDS, draws p-well
       under every tap and diffusion outside the n-well, grown by 130 nm, and
       closes gaps of up to 840 nm, so the two p+ rings, each 130 nm
       (difftap.11) from the strip, were joined across it. In silicon the
       strip parts the wells; the short is in the extraction only.
     - high
     - Strips are 1000 nm wide (``STRIP`` in ``src/prim/tub.rs``), and
       ``tub::wells`` refuses holes closer than that. The OTA's tubs are to
       be drawn by the same function (step 9).
     - ``lvs`` of ``tub_m`` and ``tub_l`` in ``signoff run
       signoff/primitives.toml``; Rust test ``holes_keep_their_rules``
       (1000 nm built, 995 nm refused).
   * - W2
     - A first mirror layout (not committed) built units of two fingers
       around a drain, so each end finger shared its source column with a
       dummy. That column carried half the current, the end fingers' sources
       sat 0.7 to 0.85 mV lower at 10 uA/um, and ``mirror_s`` read 0.298 %,
       about a third of its row, at tt_27c.
     - medium
     - Fingers share drain columns as in the pair, so every source column
       lies between two fingers, and the end fingers share their drain with
       a dummy. The figure fell to 0.0041 %.
     - ``mirror`` rows in ``signoff run signoff/primitives.toml``; Rust test
       ``reference_and_output_share_a_centroid`` checks that every source
       column lies between two fingers.

5. Findings of Step 4
=====================

The resistor pair and the MiM pair were drawn in step 4. No fault of either
cell was found by ``signoff``. The findings below come from their benches and
from reading the extracted netlists, and they bear on the OTA rather than on
the primitives' rows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The schematic ``resistors_l``, with no wiring at all, read -0.0115 %
       at tt (``resistors_m`` -0.0026 %). At the bench's bias A spans 0 to
       0.59 V above ``SUB`` and B 0 to 0.15 V, and the kit's res_xhigh_po
       model has a substrate voltage coefficient. A ratioed pair whose two
       resistors sit at different potentials carries this term in the OTA
       too.
     - low
     - None in the cell, because the term follows the bias and not the
       layout. R1 and R2 sit at the same potentials by symmetry. A ratioed
       use in the bias cell must take the term into its own error budget.
     - pytest ``test_matched_schematic_pair_reads_only_the_substrate_term``;
       ``doc/resistors.md``, section 2.
   * - P2
     - In the extracted ``mim_l`` the bottom-plate net ``BA`` carries about
       15.6 fF to the substrate, 1.5 % of C(A), against about 2.6 fF on the
       top plate. With the bottom plate on the stage 2 input, Cc would load
       the high-impedance node with that much more.
     - medium
     - The OTA must put each Cc's bottom plate on the stage 2 output, the
       low-impedance node, and its top plate toward Rc and the stage 2
       input.
     - Not covered yet; the OTA layout and its extracted loop bench (steps 9
       and 10).
   * - P3
     - The MiM bench holds the coupling between the two capacitors at zero
       (about 2.6 fF from ``TA`` to ``BB`` and 10 fF from ``BA`` to ``TB`` in
       ``mim_l``). If A and B of one cell are put on different nodes of the
       OTA, that coupling is not judged by any row.
     - low
     - None for the primitive. Each Cc of the OTA is to take a cell of its
       own, or the coupling is to be printed by the OTA's benches.
     - Not covered yet; steps 9 and 10.
   * - P4
     - The kit models mismatch for res_xhigh_po, cap_mim_m3_1 and the
       mirror's devices, and only the pair has a sigma row.
     - low
     - None in this step, because the locked specification names no other
       sigma row. The OTA's mismatch runs (500 samples) take every device's
       mismatch in.
     - ``unbuilt:ota:mismatch_500`` in ``signoff/pending``.

6. Findings of Step 5
=====================

The lookup tables, the sizing library and the bias range study were built in
step 5. The findings below come from the study's runs and from the tests of
the tables against fresh ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With the gate at 0.3 V, ``VBN`` must fall below 0.05 V at sf_85c
       unless M9 runs above about 21 nA/um (L = 4 um), and the junction
       current passes 1 % of the drain current at fs_85c above about
       25 nA/um with shared diffusion columns, or above about 15 nA/um with
       single columns (2.2 % at 22 nA/um). At L = 2 um and shorter no
       density meets both bounds.
     - high
     - Step 6 uses L = 4 um for the bulk-biased NMOS, 21 to 25 nA/um, and
       shared diffusion columns, as the pair and mirror primitives draw
       them. At 22 nA/um ``VBN`` spans 0.062 to 0.505 V and ``VL`` 0.074
       to 0.502 V over the eleven corners. R23 narrowed this to 21 to
       22 nA/um with fingers of at least 10 um.
     - ``doc/bias_range.md``; pytest ``test_study_rail_against_the_table``;
       the rows of ``unbuilt:ota:netlist`` and ``unbuilt:ota:bias_cell``.
   * - S2
     - At half of M9's density the cross-coupled device M11 needs ``VNR`` of
       -0.079 V at sf_85c (L = 4 um), below what the rail can give.
     - medium
     - M11 runs at M9's density, where ``VNR`` equals ``VBN``, and its share
       of the load current is set by its width.
     - ``doc/bias_range.md``, section 5.
   * - S3
     - The first tables, swept at 5 um, read a 10 um pfet's gm/ID 5.8 % low
       and its current 3.4 % high. The models are binned in width, and 5 um
       lies at the edge of the bin from 5 to 7 um.
     - medium
     - The tables are swept at 10 um, in the bin from 7 um up where the
       OTA's devices lie. A device under 7 um is still off by up to 6 %,
       and the nfet current per width moves by 1.1 % from 10 to 20 um.
     - ``tests/test_lut.py``, with the 5 um and the 20 um nfet cases as
       listed misses.
   * - S4
     - Midway between the grid lengths of 1 and 2 um the interpolated
       current is off by 7.7 % (nfet, ss_0c) and 6.0 % (pfet, ff_85c).
     - medium
     - The OTA is sized at the grid's lengths. The length axis is fixed at
       five values by the table budget.
     - ``tests/test_lut_interpolation.py``, a listed miss.
   * - S5
     - The junction share read from the tables at the study's ``VBN``
       (tt_27c, L = 2 um, bulk at 0.337 V) came out 23 % above the study's
       own, because the junction current was interpolated linearly across
       a 50 mV step over which it grows about sevenfold.
     - low
     - The sizing library interpolates the junction current on its
       logarithm, as the drain current. The same point now reads 0.4 % under
       a fresh run of a 10 um device.
     - pytest ``test_study_rail_against_the_table`` (10 % bound); Rust test
       ``midway_lies_between_neighbours_on_each_axis``.

7. Findings of the Step 5 Review
================================

A review of step 5 ran parts of the bias range study and of the lookup
tables again with decks of its own, and planted a random layout fault in the
primitives. Its rail voltages and densities agreed with the study within
0.5 mV and 0.2 %. Its findings are R22 to R27 below, and a second reviewer
of the changed plan added R28 to R31. R32 is a trap in the kit's models that
the runs of the review's reference design showed. R24, R25 and R28 to R32 are rules for later steps, and
their last column names the step and the row of ``signoff/pending`` that
keeps them open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - Grid nodes of the ss and ff tables disagreed with fresh operating
       points: -0.56 % in current for the nfet at ss_0c (L 1 um, vgs
       0.45 V, vds 0.5 V, vsb -0.35 V), -2.94 % and +0.41 % for the pfet at
       ss_0c and ff_85c (L 0.5 um, vsg 0.35 V, vsd 0.45 V). The tt, sf and
       fs tables matched within 0.04 %, and the sizing note claimed four
       significant digits everywhere.
     - medium
     - Every grid length from 0.5 um up lies on an edge between two of the
       kit's length bins. ngspice takes the bin that starts there when the
       instance line gives the sizes as numbers, and the bin that ends there
       when the width or length is a .param expression. The sweep decks gave
       the width as an expression, and the ss and ff corner shifts, set per
       bin, differ at the edges. The decks and the bias range study now
       write every size as a number, as the project's netlists and Magic's
       extraction do, and ``make lut`` was run again. All 44 checked values
       agree within 0.041 %.
     - pytest ``test_grid_node_of_every_corner_against_fresh_op``, one node
       of both devices at all eleven corners; it fails on the first tables
       at ss_0c, ss_85c, ff_0c and ff_85c.
   * - R23
     - The study modelled a shared diffusion column by halving area and
       perimeter, which leaves almost no perimeter away from the gate. With
       the outer perimeter halved instead, the share at fs_85c, L 4 um,
       22 nA/um is 1.10 %, over the limit once the NPN share is added.
     - high
     - The primitives' netlists now carry the junction area and perimeter
       that the layout draws for every finger. The study ran drawn pairs at
       L 4 um with fingers of 2.5 to 20 um at 21, 22 and 25 nA/um. At
       22 nA/um junction and NPN current reach 2.49 % with 3.75 um fingers
       and 0.72 % with 10 um fingers (fs_85c), and a 3.75 um finger needs
       41 mV more ``VBN`` than a 10 um one at tt_27c. Step 6 draws the
       bulk-biased NMOS with fingers of at least 10 um at 21 to 22 nA/um,
       where ``VBN`` spans 0.054 to 0.508 V. 25 nA/um exceeds 1 % with
       every finger width up to 20 um.
     - ``doc/bias_range.md``, section 9; pytest cases of
       ``benches/bias_range/fingers.py``; Rust test
       ``shares_add_up_to_the_drawn_row``; the operating-point check of
       step 6 on the OTA netlist (``unbuilt:ota:netlist``).
   * - R24
     - Where M2 and M3 cancel most of the input pair's current, the load's
       current is a small difference and the level shift moves X by tens of
       millivolts before ``VL`` reaches a rail. A reference sized at tt lost
       its operating point at ss 0 C, ff 85 C and fs 0 C, and its stage 1
       cross-coupled pair latched at ff 85 C (ratio 1.76).
     - high
     - A rule for step 6: the design note gives the cancelled fraction, M1's
       current, ``VL`` and the level of X at every corner, and the ``op``
       bench prints the levels and the rails.
     - Step 6 (the operating-point check and ``op``). Pending:
       ``unbuilt:ota:bias_cell``, ``unbuilt:ota:bench:op``.
   * - R25
     - The common-mode correction mirror is a pole inside the loop. The
       reference's phase margin was 44 deg at 0.78 MHz with the correction
       PMOS at L 4 um, and its stage 2 latched at sf 85 C (ratio 1.63).
     - high
     - A rule for steps 6 and 7: the correction PMOS are sized for that pole,
       the note gives its frequency, and the stage 2 pair's current stays a
       small share of its stage at every corner.
     - Steps 6 and 7. The ``loop`` bench measures the phase margin at
       every corner. Pending: ``ota:spec:phase_margin/schematic``.
   * - R26
     - The tables store the model's channel current. At nfet sf_85c, L 2 um,
       vgs 0.15 V, vds 0.1 V and vsb -0.45 V the drain terminal carries
       5.14 nA/um against the stored 7.95 nA/um (35 % less), because the
       drain junction is forward-biased by 0.35 V.
     - high
     - Junction tables (``lut/*.jun``, written by ``lut/junction.py`` in
       ``make lut``) hold the junction current per um2 of area, per um of
       perimeter away from the gate and per um of gate edge from -0.65 to
       0.6 V. ``terminal_currents`` in ``src/sizing/terminal.rs`` and
       ``tiles terminal`` give a drawn device's drain, source and bulk
       currents from the channel current and its ad, pd, as and ps. The
       design code of step 6 uses them for every budget and ratio.
     - pytest ``test_junction.py``: the review's point against a fresh run
       (5.135 against 5.135 nA/um), a pfet point with its well on its gate
       and a 3.75 um finger, whose drain and source are listed misses;
       Rust ``tests/terminal.rs``.
   * - R27
     - One of the three licons of the source column ``S1`` of ``tub_s`` was
       removed. DRC, LVS, LEF, extraction and every bench row passed, while
       the extracted wiring resistance from ``S1`` to the source rose from
       81.9 to 113.8 Ohm. One of the 147 mcons on the labelled side of the
       body ring of ``mirror_l`` (328 on the whole ring) was removed the same
       way. No check of the project counted contacts.
     - high
     - The builder records every group of contacts it draws (diffusion
       column, side of a tap ring, poly contact, resistor head, mcon pad)
       with its region, layer and count. A test reads each written GDS back
       and requires every group to hold its count and every licon and mcon
       to lie in exactly one group. It does not check that a column holds
       as many contacts as the rules allow.
     - Rust tests in ``tests/contacts.rs``:
       ``every_cell_holds_the_contacts_its_builder_drew``, with the fault
       cases ``licon_removed_from_the_s1_column_of_tub_s`` and
       ``mcon_removed_from_the_body_ring_of_mirror_l``, a contact added, a
       missing GDS and a truncated one.
   * - R28
     - On the extracted netlist a device probe such as ``@m.xdut...[gm]``
       gave "no such device or model name", which voids the run, so a
       judged bench that prints device figures fails on a good layout.
     - high
     - A rule for step 6: judged benches print only port currents and net
       voltages. Conductance ratios and bulk shares go to the project's own
       operating-point check on the schematic, which CI runs.
     - Step 6. Pending: ``unbuilt:ota:bench:op``, ``unbuilt:ota:netlist``.
   * - R29
     - A ``VL`` replica without M2 and M11 carries several times the core's
       load current. Worked by hand at tt with M2 cancelling 90 % of a 1 uA
       input device, the core's X settles at 0.327 V, every device gated by
       X carries 2.2 times its design current, and stage 1's ratio rises
       from 0.5 to about 1.1.
     - high
     - A rule for step 6: the ``VL`` replica is the whole half circuit, with
       M2 fed from replicas of M7 and M5 and M11 gated by the replica's X.
     - Step 6. Pending: ``unbuilt:ota:bias_cell``.
   * - R30
     - Once a configuration sets the layout path, no ``ROW/schematic`` item
       exists, every row fails on the unrouted layout and stands pending,
       and a design change that lowers the schematic gain fails nothing.
     - high
     - A rule for steps 11 and 12: CI also runs a schematic variant of the
       OTA configuration until every row is met after extraction, and the
       LVS faults come with the routed layout.
     - Steps 11 and 12. Pending: ``unbuilt:ota:layout``,
       ``unbuilt:ota:fault:tub_without_dnw``.
   * - R31
     - The judged corners pair high resistance with high capacitance. At ss
       with low R and C, Cc is 11 % low and 1/R 18 % high, which raises the
       unity-gain frequency against the second pole and lowers the gain.
     - medium
     - A rule for steps 7 and 12: the crossings run on the schematic at
       step 7 and on the extracted netlist within step 12.
     - Steps 7 and 12. Pending: ``unbuilt:ota:study:crossings``.
   * - R32
     - ngspice turns the body of res_xhigh_po, whose value is an expression
       of its own voltage, into a behavioural element and drops the card's
       tc1 and tc2. A 100 um strip of the 0.35 um bin reads 737.4 kOhm at 0,
       27 and 85 C, where the card gives 6.3 % more at 0 C and 13.9 % less
       at 85 C. The same conversion makes the body noiseless.
     - medium
     - A rule for step 6: the operating-point check also runs a netlist with
       R1, R2 and Rc scaled by the card's coefficients at each corner's
       temperature, written by the design code, and the datasheet states
       the caveat beside the gain.
     - Step 6. Pending: ``unbuilt:ota:netlist``,
       ``unbuilt:ota:view:datasheet``.

8. Findings of Step 6, First Half
=================================

The OTA's schematic was sized, written and run at the eleven corners and
over 40 mismatch samples in the first half of step 6. The findings below
come from those runs and from the design check of every device against a
fresh operating point (``doc/ota.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A stage 1 cross-coupled pair at the input devices' density and
       finger width has a gm of 10.7 uS against 0.15 uS of device
       conductance at X, so stage 1 latches at every corner. A pair small
       enough for the conductance bound breaks the rail rule of R20: by the
       junction tables, the junction current of a 0.75 um finger at
       ``VNR`` is 2.3 to 4.6 % of its design current (fs_0c, fs_85c).
     - high
     - M11 and M12 are two 0.75 um fingers a side at 9 nA/um, and R1 sets
       their share at 0.65 of the conductance at X. The rail rule stays
       open for ``VNR``; the operating-point check of the second half
       measures the share on the netlist.
     - ``doc/ota.md``, section 3; ``doc/misses.md``; step 6, second half.
   * - D2
     - X's level is VX plus the level-shift current through R1 or R2, so a
       difference between the core's and the replica's level-shift
       currents moves it. With R1 at 10.6 MOhm X spread 60 mV rms over 40
       mismatch samples and the quiescent current reached 75 uA.
     - high
     - Wider M11 fingers and a lower ratio brought R1 to 2.8 MOhm: 19 mV
       rms and up to 13.6 uA, still 8 samples over 10 uA.
     - Pending row ``ota:spec:quiescent_current_mismatch/schematic``.
   * - D3
     - The ``VL`` servo of ``ota_bias`` oscillates at about 0.7 MHz after
       ``EN`` rises; ``VBN`` swings 110 mV. Capacitors on ``VL`` and on the
       replica's X did not stop it.
     - high
     - None yet: the second half of step 6 must make the loop settle with
       the rails' 10 pF observation load (R16).
     - pytest ``test_ota_settle.py``, a listed miss;
       ``unbuilt:ota:bench:startup``.
   * - D4
     - The tables, swept at 10 um, predict a 4.5 um PMOS finger 32 % low
       and a finger under 1 um up to three times too high at the same bias.
     - medium
     - Every PMOS and every input, correction and level-shift NMOS uses
       fingers of 8.5 um or more; M11 and M11S stay narrow, and their
       currents are held by their replica or sized at the tables'
       overstated strongest corner.
     - pytest ``test_ota_design.py``, with M11 and M11S as listed misses.

9. Review of the OTA Circuit
============================

One fresh reviewer read the plan's requirements for the OTA (sections 4, 6.1,
6.2 and 6.4) and the change at commit a1c1e04 (the design note, the netlist,
the ``op`` bench and the sign-off configuration), ran its own decks at the
worst corners and stopped at five findings. Each is given below with its
fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Stage 1 was latched at tt_27c: gm of M11 0.525 uS against 0.503 uS
       of positive conductance at X (ratio 1.04, the note gave 0.65), and
       the loop gain had the wrong sign at five corners while the ``op``
       bench passed. The ``VNR`` replica's PMOS source, 1.2 um wide, lay in
       another width bin and fed 1.7 times its share.
     - high
     - The ``VNR`` replica is twelve fingers of M11's width fed by one
       10 um PMOS finger (commit 2ff51df). Stage 1's ratio on the netlist is
       now 0.53 to 0.64 at nine corners, and 0.93 and 0.91 at ff_85c and
       fs_85c, where ``VL`` stands at its floor.
     - pytest ``test_opcheck.py`` (stage 1 ratio on the netlist at every
       corner; the two hot corners are a listed miss).
   * - V2
     - The UGF is 0.40 to 0.61 MHz at every corner against the 1 MHz row,
       and the phase margin under 55 deg at nine corners. The design code's
       UGF ignores that the loop closes on ``INN`` alone.
     - high
     - None in this step. Step 7 built the loop bench and found the cause
       (L1 in section 10); the figures are in ``doc/ota.md``, section 8.
     - ``loop`` at every corner and over mismatch; pending rows
       ``ota:spec:ugf/schematic`` and ``ota:spec:phase_margin/schematic``.
   * - V3
     - With the resistors at their 85 C value, ff_85c draws 10.35 uA and
       ``VL`` falls to 0.047 V, while the sign-off run passes because
       ngspice holds them at 25 C.
     - high
     - The operating-point check now runs the tc netlists and judges the
       rails, X's level and the ratios there. The level shift's range is
       the cause, and it was not mended in this step (three attempts in
       ``doc/ota.md``, section 6).
     - pytest ``test_opcheck.py``, tc cases (listed misses);
       ``ota:spec:quiescent_current/schematic``.
   * - V4
     - At 0.4 V input the loop is unstable at every corner, and at 0.2 V
       the buffer has a second, latched stable state.
     - medium
     - None in this step: the input range table and its benches are step 7.
     - ``loop`` prints the 0.2 and 0.4 V figures, not judged, with their
       measures in its ``may_fail``; ``unbuilt:ota:bench:step``.
   * - V5
     - The power-down current is 110 nA to 10.8 uA against the 50 nA
       stretch row; ``IREF`` alone is 110 nA and the header leaks 1.3 uA a
       finger at fs_85c.
     - medium
     - None in this step: the power-down bench is not built. ``IREF`` must
       stay on while ``EN`` is low and counts in the figure (R15), so the
       row needs an ``IREF`` under 50 nA and a longer header.
     - ``unbuilt:ota:bench:powerdown``.

10. Findings of Steps 7 and 8
=============================

The loop bench, the hand model, the two planted faults and the crossings of
step 7, and the rejection, noise and distortion benches of step 8, showed
the faults below. No design change was kept in this step, so no
reviewer was asked; the findings come from the runs named in
``doc/ota.md``, sections 8 to 14, and ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The plan's UGF, gm9 over 4 pi Cc (section 5.3), is 1.230 MHz at
       tt_27c against 0.489 MHz from the loop bench. ``OUT`` is driven from
       X1, which ``INN`` reaches only through the correction mirror, and
       with X1 held at AC ground the current into it is 2.72 uS per volt of
       ``INN`` at 0.5 MHz, a quarter of gm9 (10.13 uS), not half.
     - high
     - None in this step: halving Cc, doubling stage 2's current and
       raising the cancelled share did not reach 1 MHz and 55 deg together
       (``doc/ota.md``, section 8.2). The cure changes the topology of the
       plan's section 4 and needs its own issue and a fresh review.
     - ``loop`` at every corner; pytest
       ``test_hand_model.py::test_ugf_agrees_with_the_loop`` (a listed
       miss); ``ota:spec:ugf/schematic``.
   * - L2
     - At ss 0 C with low resistance and capacitance, ngspice's operating
       point has ``VL`` at 0.037 V, X 142 mV low and 2.92 uA, while a
       ``.nodeset`` gives 6.64 uA with ``VL`` at 0.532 V: the circuit has
       two operating points there.
     - high
     - None in this step: the ``startup`` bench must show which one the OTA
       reaches from ``EN`` rising, and the level shift's range is the lever
       (as in V3).
     - ``make crossings`` (``doc/crossings.md``, row C2), outside CI;
       ``unbuilt:ota:bench:startup``.
   * - L3
     - At ss 0 C and 0.57 V, ``VL`` stands 21 mV under ``VDD``, X is 111 mV
       low, the gain is 38.1 dB and the phase margin -13.6 deg.
     - high
     - None in this step, for the same lever as L2.
     - ``make crossings`` (``doc/crossings.md``, row C1), outside CI;
       ``unbuilt:ota:study:crossings`` for the extracted run.
   * - L4
     - ``cc_quarter`` and ``m6_shrink`` cannot be shown: ``signoff`` counts
       a fault only on a row that passes without it, and the phase margin
       and gain rows fail at baseline.
     - medium
     - None: the design is not weakened for a fault. Their figures under
       the fault are in ``doc/ota.md``, section 10, and each moves its row
       the expected way.
     - ``ota:faults:cc_quarter`` and ``ota:faults:m6_shrink`` in
       ``signoff/pending``.
   * - L5
     - CMRR is 59.2 dB at best and 35.9 dB at fs_85c without mismatch.
       ``OUT`` is single-ended and follows X1's common mode through stage 2
       at 0.85 V/V at tt_27c, while the rejection to the difference of X1
       and X2 is 73.0 dB. Over mismatch, every matched pair of stage 1
       converts the common mode, not only the input pair (R3 counted only
       the pair).
     - high
     - None in this step: the same change of stage 2 as L1 would take
       ``OUT`` from both sides. The study of step 10 covers the mismatch.
     - ``rejection`` at every corner and over mismatch; pytest
       ``test_cmrr_hand.py`` (a listed miss); ``ota:spec:cmrr/schematic``
       and ``ota:spec:cmrr_mismatch/schematic``.
   * - L6
     - THD is 1.9 to 24.0 % against the 1 % stretch row. The ``VL`` servo's
       oscillation reaches ``OUT`` at nine corners, the buffer oscillates
       near 0.7 MHz above about 0.35 V input at ten corners, and fs_85c has
       a static error of 33 mV at both ends of the swing.
     - medium
     - None in this step: the servo (D3) and the phase margin at 0.4 V
       (V4) are the levers. The row is a stretch row and gates nothing.
     - ``thd`` at every corner; pytest ``test_thdcheck.py``.

11. Findings of the Review after Steps 6 to 8, and of Step 9
=============================================================

The review after steps 6 to 8 (R33 to R37) and its fresh reviewer (R38 to
R41) changed the plan, and step 9 builds its stage 2. Each finding below
names the test or run that covers it, or the step that will. S1 to S4 are
faults that the runs of step 9 showed. One fresh reviewer then read the
plan's requirements and the change of step 9 (the design code, the netlist,
the sign-off configuration and the faults), ran decks of its own at the
corners, and found F1 to F4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R33
     - A one-sided stage 2 gives ``OUT`` a quarter of the input pair and the
       common mode of X1 (0.38 to 0.61 MHz, 34 to 49 deg, CMRR 35.9 to
       59.2 dB).
     - high
     - Stage 2 in the mirror form with Rc and Cc from ``OUT`` to X1 and an
       equal pair from X2 to ``VSS``. Gain, UGF and phase margin are met at
       every corner (60.46 dB, 1.017 MHz and 61.8 deg at the worst). CMRR
       is met at four corners and missed at seven (S3).
     - ``loop`` and ``rejection`` at eleven corners in
       ``signoff run signoff/ota.toml``; pytest ``test_hand_model.py``
       (gain +1.1 %, UGF -11.4 % against the loop bench).
   * - R34
     - The ``VL`` servo oscillates.
     - high
     - A 10.91 pF MiM from ``VL`` to VDDA sets the loop's dominant pole
       (step 10, T1).
     - ``tests/test_servo.py`` at the eleven corners; ``startup``; pytest
       ``test_ota_settle.py``.
   * - R35
     - ``IREF`` of 110 nA is larger than the power-down row.
     - medium
     - ``IREF`` is 27.5 nA, mirrored four times into PB (step 10).
     - ``powerdown``; ``tests/ota.rs`` (``iref_is_mirrored_up_to_pb``).
   * - R36, R39
     - One ``VL`` cannot span the level shift at every corner.
     - high
     - Not mended. Three attempts are in ``doc/ota.md``, section 6.1. A
       gate-driven M6 held ``VL`` within 0.269 to 0.324 V but its operating
       points did not converge reliably (S1). The kept design has ``VL`` at
       0.029 V at ff_85c, X 23.1 mV high and 12.60 uA.
     - The operating-point check's rail bound and its ``vl_spare``
       criterion, ``VL`` inside 0.10 to 0.50 V, on both netlists (pytest
       ``test_opcheck.py``, listed misses);
       ``ota:spec:quiescent_current/schematic``.
   * - R37
     - CI was over its budget on two cores.
     - medium
     - The ``thd`` bench keeps the period after 0.5 ms and the THD check
       runs 1.5 ms, and pytest runs as two processes (``doc/ci.rst``).
       Step 11 brings it under 45 min with margin.
     - The stage times of ``.ci/run`` in ``doc/ci.rst``.
   * - R38
     - Stage 2 at M9's length and density is slow: X1 carries about 0.8 pF
       per uA of M9S.
     - high
     - M9S and M10S at L = 2 um. Cc is at least C_X1, and the output pole
       of the Miller loop sets stage 2's width. The current against M9's
       is shown at every corner (``doc/ota.md``, section 6).
     - ``spec:phase_margin`` at every corner (61.8 to 83.6 deg); a run at
       tt_27c with Rc shorted that gives the output pole at 2.09 MHz beside
       fT Cc/(Cc + C_X1) = 6.1 MHz and the design code's 1.53 MHz
       (``doc/ota.md``, section 8.3).
   * - R40
     - The enable header leaks far more than the power-down row.
     - medium
     - The header is 96 fingers of 10/1 um, which leak 2.54 uA at fs_85c
       against 14.0 uA for step 9's; six headers were compared, and no lvt
       header meets the 50 nA stretch row (step 10, ``doc/ota.md``,
       section 17).
     - ``powerdown`` (stretch row ``powerdown_current``).
   * - R41
     - The CI budget leaves out model loading and the schematic variant.
     - medium
     - Steps 11, 13 and 14.
     - The stage times of ``.ci/run``.
   * - S1
     - With M6 gated by ``VL``, ngspice's operating points settled in
       non-physical states: VX at 23.7 V from the 0.2 V point, INN and
       ``OUT`` apart across the loop's DC short at fs_0c, and ``VBN`` at
       -0.51 V in mismatch samples.
     - high
     - The gate-driven trim was not kept. It needs a loop whose operating
       point any start reaches, for step 10's servo redesign.
     - ``doc/ota.md``, section 6.1, attempt 1.
   * - S2
     - A diode's forward-biased bulk on VCM loads the 20 MOhm divider, and
       X fell 67 to 102 mV at five corners.
     - medium
     - The diode was removed. VCM drives MOS gates alone in the kept
       design.
     - ``doc/ota.md``, section 6.1, attempt 2.
   * - S3
     - CMRR follows the distance of the mirror's diode Y2 from ``OUT``:
       28.59 dB at fs_85c, where Y2 is at 0.479 V, and 87.12 dB at sf_85c,
       where it is at 0.266 V.
     - high
     - None in this step; three variants are in ``doc/ota.md``, section 12.
       A mirror whose diode follows ``OUT`` over the corners, or a stage 1
       with less common-mode gain, is the lever.
     - ``rejection`` at every corner; ``ota:spec:cmrr/schematic``.
   * - S4
     - M7 and M8 on 5 um fingers, in another width bin of the model,
       carried 24 to 42 % more than the tables.
     - medium
     - M7 and M8 stay on 10 um fingers.
     - pytest ``test_ota_design.py``.
   * - F1
     - The quiescent current is 12.60 uA at ff_85c with low resistors and
       capacitors, 11.10 uA with the kit's plain ff section and 14.59 uA
       with the resistors at their 85 C value. X stands 21 to 35 mV high
       because ``VL`` is at its floor, and stage 2's finger carries 2.12
       times an M9 finger there. The design code predicts the current at
       tt_27c alone.
     - high
     - Not mended in this step: the level shift's range (R39, three
       attempts in ``doc/ota.md``, section 6.1). The design code judging
       the current at every corner with each corner's X level is the
       reviewer's proposal, left for the step that mends the level shift.
     - ``ota:spec:quiescent_current/schematic``; the operating-point
       check's ``x_level`` and ``vl_spare`` (listed misses).
   * - F2
     - Gain and UGF pass by 0.46 dB and 1.7 % at ss_0c because ngspice
       holds the resistors at their 25 C value. With them scaled to 85 C,
       tt_85c gives 59.71 dB and ss_85c with high resistors and capacitors
       59.55 dB and 0.990 MHz. The mirror at L = 1 um carries 62 % of the
       conductance at ``OUT``, and the design code takes the cross-coupled
       boost at tt_27c.
     - high
     - None in this step. The sign-off's rows run on the plain netlist, as
       the specification states them, and the operating-point check runs
       the temperature-scaled netlist for the levels and ratios only. A
       longer mirror, the boost budgeted at its weakest corner and the
       UGF sized with the high-capacitance MiM are the reviewer's levers.
     - ``doc/misses.md``, section 3 (the loop bench on the
       temperature-scaled netlist).
   * - F3
     - The phase margin leans on Rc's zero, because the output pole is
       sized at the UGF target (``POLE_SPLIT`` 1.0). At the crossings it
       is 52.2 deg at ss 0 C with low resistors and capacitors and 28.5
       deg at ss 0 C and 0.57 V, where ``VL`` is pinned and X falls.
     - medium
     - None in this step. With a split of 1.6 at L = 4 um, ``tiles ota``
       asked for 2.64 uA a side and refused the design at 10.77 uA
       predicted (a run outside the tests). The crossings stay rows of
       ``doc/crossings.md``.
     - ``make crossings`` (``doc/crossings.md``, rows C1 to C5).
   * - F4
     - ``VL`` and ``VNR`` leave 0.05 to 0.55 V at ff_85c (0.029 V),
       sf_85c (0.045 V) and the ss 0 C, 0.57 V crossing (0.551 V). A
       pinned ``VL`` now moves stage 2's current directly.
     - high
     - The check flags them, and they are listed misses. The coarse
       tracking of the level shift is R39's fix.
     - pytest ``test_opcheck.py`` (``rails`` and ``vl_spare``, listed
       misses).

12. Findings of Step 10
=======================

Step 10 made the bias cell's three servo loops stable, brought ``IREF`` under
the power-down row and built the ``startup`` and ``powerdown`` benches. T1 to
T7 are faults that its runs showed. One fresh reviewer then read the plan's
requirements and the change of step 10 (the design code, the netlist and the
two benches), ran decks of its own, and found G1 to G5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The ``VL`` loop of commit 9a18ae3, broken at its error amplifier's
       gate at tt_27c, had 39.1 dB at DC, a peak of 54.6 dB near 10 kHz with
       its phase through 180 deg, and crossed 0 dB at 2.55 MHz with a
       negative margin. The peak came from its coupling to the ``VBN`` loop.
     - high
     - A 10.91 pF MiM from ``VL`` to VDDA sets the dominant pole: at least
       75.8 deg wherever the loop has gain, at every corner, with and
       without 10 pF on the ports.
     - ``tests/test_servo.py``; ``startup``.
   * - T2
     - The VCM divider of 20 MOhm halves, switched at its foot, held VCM at
       ``VDD`` with ``EN`` low. At ``EN`` rising every replica's gate was
       high, X stood at VDDA and ``OUT`` stayed at 0.08 V for 25 us at
       tt_27c.
     - high
     - The divider is switched at its top by two PMOS fingers of 10/1 um,
       with halves of 5 MOhm, so VCM rises from ``VSS`` with a time
       constant of about 9 us and every replica approaches its bias from
       below.
     - ``startup`` at every corner and over 40 samples.
   * - T3
     - With 10 pF on each rail port, each rail charged its load from its
       0.11 to 0.22 uA source, and ``OUT`` had not settled 39 us after the
       ``EN`` edge at tt_27c and sf_0c.
     - high
     - Each rail reaches its port through 10 MOhm. The port then lags with
       a time constant of 100 us, and the string's current pulls the rail
       by up to 38 mV (``VNR`` at fs_0c, 30 us after the edge).
     - ``startup`` (its loaded run and the rails' end distances).
   * - T4
     - A divider switch of one 5/1 um PMOS dropped 19 mV at 60 nA at
       sf_0c, so VCM stood 9.4 mV low.
     - medium
     - Two fingers of 10/1 um, which leave VCM 2 mV low at sf_0c. No row
       judges VCM itself.
     - ``doc/misses.md``, section 3.
   * - T5
     - A header of 48 fingers of 10/1 um, which leaks 1.29 uA at fs_85c,
       dropped enough at ss_0c that gain and UGF missed their rows (59.90
       dB, 0.987 MHz).
     - medium
     - 96 fingers of 10/1 um, with 60.28 dB and 1.012 MHz at ss_0c and 2.54
       uA of power-down current at fs_85c.
     - ``loop`` at ss_0c; ``powerdown`` (stretch row).
   * - T6
     - The ``VL`` loop has no gain at ff_85c and fs_85c (-4.86 and -2.44 dB
       at 1 Hz), and the ``VNR`` loop none at sf_85c (-4.45 dB), where
       those rails stand at or near their floor. ``VBN`` keeps 0.22 dB at
       fs_85c.
     - high
     - None in this step. It is R39's range of the level shift and M11's
       density (``doc/ota.md``, sections 6.1 and 15).
     - ``tests/test_servo.py`` (listed misses).
   * - T7
     - At ss 0 C and 0.57 V the buffer of commit 02c9799 does not settle
       after ``EN``, because ``VL`` stands at its ceiling.
     - high
     - None in this step (OTA Crossings, row C1).
     - ``make crossings`` (``loop``), outside CI.
   * - G1
     - With 10 pF on each rail port, each port is a 100 us RC behind its
       10 MOhm: at tt_27c the ports enter their 1 % band 463 to 519 us after
       ``EN``, the string's 35 to 47 nA pull VNRI 29 mV low at 30 us, and
       VNRI re-enters its band at 273 us (252 us at ss_0c), while
       ``settle_us`` reads 3.41 and 8.63 us.
     - high
     - Not mended in this step. The isolation keeps the servos from
       charging the load, and ``OUT`` meets its row in both runs, but a probe
       on a port still moves the bias for hundreds of microseconds. A
       buffered observation port or a start-up boost of the servos' sources
       is the lever. The bench prints each rail's distance at the end of
       its runs.
     - ``startup`` (``vbn_dev_mv``, ``vnr_dev_mv``, ``vl_dev_mv``);
       ``doc/misses.md``, section 3.
   * - G2
     - VCM rises with a time constant of about 6 to 9 us, and the rails
       follow it: unloaded they enter their 1 % band 26.5 to 28.3 us after
       ``EN`` at tt_27c and 41 to 47 us at ff_85c, where ``VNR`` overshoots
       to 365 mV against 87 mV. A 30 mV step 20 us after ``EN`` at ff_85c
       overshoots by 5.5 mV, against 4.2 mV at 420 us.
     - medium
     - Not mended in this step. The row judges ``OUT``, which settles in
       1.6 to 8.5 us. A faster VCM costs divider current (halving the
       strings adds 60 nA) or a compensating capacitor matched to the
       replicas' gates, which vary over the corners.
     - ``startup``; ``doc/misses.md``, section 3.
   * - G3
     - With ``EN`` low the VCM switch leaked 43 nA through the divider at
       fs_85c, and VCM floated to 216 mV (73 mV at ff_85c) instead of
       resting at a rail. The power-down current is 137 nA to 2.54 uA at
       tt_85c, ff_85c, fs_0c and fs_85c, and a header of 200 fingers of
       10/4 um would drop 22 mV at sf_0c and leak 1.02 uA.
     - medium
     - A pull-down on the switch's side of the divider holds VCM at 3 mV at
       fs_85c. The switch's leakage stays in the power-down current. The
       larger header is listed with the attempts (``doc/ota.md``, section
       17); its drop is that of the 64-finger header that missed the UGF
       at ss_0c.
     - ``powerdown``; ``tests/ota.rs``.
   * - G4
     - With ``EN`` high the switches added 3.9 % to the quiescent current at
       fs_85c (8.834 against 8.504 uA), mostly the inverter's PMOS of
       1/0.35 um leaking 378 nA with its gate at ``VDD``.
     - medium
     - The inverter's PMOS is drawn at L = 4 um; the block draws 8.46 uA at
       fs_85c.
     - ``op`` (``iq_ua`` at fs_85c).
   * - G5
     - ``startup`` and ``powerdown`` read nets inside the cell (``xdut.vbni``,
       ``xdut.vdda``). With those nets renamed, as an extraction could, the
       print line that held the judged figure printed nothing.
     - low
     - Each bench prints its judged figure on its own line, from port
       voltages and currents and ``OUT``, and the rails' and VDDA's figures
       apart.
     - ``tests/test_startup.py`` (stand-ins without the cell's nets).
