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
measured on fresh clones with an empty HOME, with ``bash .ci/run`` on 8 cores at commit 41ac46f and
with ``taskset -c 0,1 bash .ci/run`` on 2 cores at commit e71518f. They are the stage marks that
``.ci/run`` prints. The test stage is ``make test``: pytest, the keeper bench of zipfa_fa_zipper_1,
the restoring bench of zipfa_fa_multi_1, the gate-level simulation and STA of the block, and the
whole signoff run, whose budgets are those of pytest and signoff added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 8 cores
     - Measured, 8 cores
     - Budget, 2 cores
     - Measured, 2 cores
   * - Install
     - 2 min
     - 16 s
     - 2 min
     - 27 s
   * - PCells to GDS, extraction, LEF
     - 2 min
     - 3 s
     - 4 min
     - 7 s
   * - Characterisation, three corners, and Verilog
     - 10 min
     - 836 s
     - 40 min
     - 4162 s
   * - Block flow (``make block``)
     - 8 min
     - 42 s
     - 15 min
     - 116 s
   * - ``make test``
     - 22 min
     - 255 s
     - 48 min
     - 1058 s
   * - Total
     - 44 min
     - 1152 s
     - 109 min
     - 5370 s

Most of the install stage is the download of the klayout wheel. pytest took 31.5 s of the test stage
on 8 cores and 45.7 s on 2. The restoring bench of zipfa_fa_multi_1 (60 ngspice runs and 32
DC sweeps on the extracted netlist) took 3 min 46 s in a separate ``make restore`` on 8 cores
(28 min 46 s of CPU time, doc/cells.rst), which makes it the longest part of the test stage after
signoff. The signoff run is dominated by its DRC of the cells, of the abutment array and of the
routed block, by the routed block's LVS, by the arcs check of the three characterised cells, by the
retention benches (1 us at ff, 1.32 V, 125 C) and by the nine planted faults, of which
``block_rail_order`` reruns the flow in a copy until its placement check stops it, and the other
eight but ``lef_sum_carry_swap`` redraw the cells in a copy. The characterisation stage grew from
461 s to 836 s on 8 cores with the multi-output cell and with the time step of dynamic arcs that now
follows the output slew. The 2-core budget does not close (109 min against 60, and 5370 s
measured), so it stands in signoff/pending until the stages fit.

Characterisation budget
-----------------------

The stage is counted in ngspice runs, simulated points and constraint searches, not in seconds.
zipfa_fa_cmos_1 takes 57 runs and 2670 points at three corners, zipfa_fa_zipper_1 90 runs and 3879
points and 45 constraint experiments that hold 1134 searches, and zipfa_fa_multi_1 90 runs and 3879
points and 36 experiments that hold 1134 searches (doc/characterisation.rst, Run count). The table
gives the run time per point and per search, summed over the runs and divided by their count, as
``zipfa.characterise`` printed it in the two CI runs above.

.. list-table::
   :header-rows: 1

   * - Cores
     - Runs
     - Points
     - Run time per point
     - Searches
     - Run time per search
     - Stage
   * - 8
     - 237
     - 10428
     - 0.292 s
     - 2268
     - 1.57 s
     - 831 s
   * - 2
     - 237
     - 10428
     - 0.386 s
     - 2268
     - 1.89 s
     - 4162 s

The searches take more CPU time than all the arcs together (3567 s against 3045 s on 8 cores), and
those of zipfa_fa_multi_1 run longer than the Zipper's, as its extracted netlist has more nodes. The
eight cells of the plan, five static and three dynamic, would take about 300 CPU minutes at these
rates, far past the stage's budget of 40 min on 2 cores. The constraint searches are the longest
runs, so they start first in the pool.
