Continuous integration
======================

``.ci/run`` creates the virtual environment ``.venv`` in the clone and installs the package with
klayout, numpy, liberty-parser and pytest from PyPI. It then builds the layouts, extracted
netlists and LEF (``make gds extract lef``), characterises the cells and writes the Verilog
models (``make lib verilog``), places and routes the ripple block (``make block``), and runs
``make test``, the test command of the README. It passes with an empty HOME. The kit, KLayout,
ngspice, Magic, Netgen, Yosys, OpenROAD, OpenROAD-flow-scripts (``$FLOW_HOME``) and ``signoff``
are part of the machine, and Icarus Verilog is installed from Debian's packages where it is
missing. It prints the list of open items (signoff/pending) before ``signoff run``.

Stage times
-----------

The budgets are those of *zipfa architecture* (Continuous integration). The times below were
measured on fresh clones with an empty HOME, with ``bash .ci/run`` on 8 cores at commit 9c21dbf and
with ``taskset -c 0,1 bash .ci/run`` on 2 cores at commit c4dd728, which differs from it only in
the patch script and documents. The pytest, keeper bench, block test and signoff stages were timed
apart with ``make pytest``, ``make keeper``, ``make gatesim sta`` and ``make signoff`` in the same
clones.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 8 cores
     - Measured, 8 cores
     - Budget, 2 cores
     - Measured, 2 cores
   * - Install
     - 2 min
     - 22 s
     - 2 min
     - 22 s
   * - PCells to GDS, extraction, LEF
     - 2 min
     - 3 s
     - 4 min
     - 3 s
   * - Characterisation, three corners, and Verilog
     - 10 min
     - 155 s
     - 40 min
     - 610 s
   * - Block flow (``make block``)
     - 8 min
     - 81 s
     - 15 min
     - 156 s
   * - Keeper bench of zipfa_fa_zipper_1
     - not set
     - 21 s
     - not set
     - 22 s
   * - Gate-level simulation and STA of the block
     - not set
     - 1 s
     - not set
     - 1 s
   * - pytest
     - 2 min
     - 3 s
     - 3 min
     - 3 s
   * - signoff run, whole
     - 20 min
     - 61 s
     - 45 min
     - 125 s
   * - Total
     - 44 min
     - 347 s
     - 109 min
     - 948 s

Most of the install stage is the download of the klayout wheel. The block flow spends most of
its time in detailed routing (33 s of the flow's 47 s of steps on 8 cores at commit aa8cc95, and
67 s of 96 s on 2). The keeper bench is 16 transient runs of 65 cycles, one thread each. The
signoff run is dominated by its DRC of the cells, of the abutment array and of the routed block,
by the routed block's LVS, by the retention bench (1 us at ff, 1.32 V, 125 C) and by the six planted
faults, of which ``block_rail_order`` reruns the flow in a copy until its placement check stops it,
and ``cut_zipper_node``, ``zipper_keeper_removed`` and ``zipper_clock_swap`` redraw the cells in a
copy.
The 2-core budget does not close (109 min against 60), so it stands in signoff/pending until the
stages that are not built yet are measured and fit.

Characterisation budget
-----------------------

The stage is counted in ngspice runs and simulated points, not in seconds. zipfa_fa_cmos_1 takes
57 runs at three corners, 54 tables of 49 points and 3 leakage runs of 8 operating points, which
is 2670 points. The table below gives the run time per point, summed over the runs and divided by
the point count, as ``zipfa.characterise`` printed it in the two CI runs above.

.. list-table::
   :header-rows: 1

   * - Cores
     - Runs
     - Points
     - Run time per point
     - Stage
   * - 8
     - 57
     - 2670
     - 0.427 s
     - 155 s
   * - 2
     - 57
     - 2670
     - 0.451 s
     - 610 s

A point costs about 0.44 s, so each further static cell with 18 arcs adds about 20 CPU minutes,
which is 2.5 min on 8 cores and 10 min on 2. The Zipper cell is dynamic and is not characterised
yet, so it adds no run to this stage. A first trial of its dynamic arcs, ``python -m zipfa.characterise
zipfa_fa_zipper_1 --jobs 6`` at commit 2892bd3 of the branch wip/dynamic-characterisation (90 runs at
three corners, with the windows that its five-deep PMOS path needs at 300 fF), took 108 CPU minutes
and 24 of its runs failed, so that part needs shorter runs before it can join this stage. The time step below 10 ps at the 1 fF points (see
the characterisation page) raised the run time per point from 0.426 s to 0.519 s in two runs of
``make lib`` on 8 cores in the working tree before commit a5760a4.
