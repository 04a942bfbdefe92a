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
measured on fresh clones of commit 32c936f with an empty HOME, with ``bash .ci/run`` on 8 cores and
with ``taskset -c 0,1 bash .ci/run`` on 2 cores. They are the stage marks that ``.ci/run`` prints.
The test stage is ``make test``: pytest, the keeper bench of zipfa_fa_zipper_1, the restoring bench
of zipfa_fa_multi_1, the gate-level simulation and STA of the block, and the whole signoff run,
whose budgets are those of pytest and signoff added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 8 cores
     - Measured, 8 cores
     - Budget, 2 cores
     - Measured, 2 cores
   * - Install
     - 2 min
     - 17 s
     - 2 min
     - 22 s
   * - PCells to GDS, extraction, LEF
     - 2 min
     - 3 s
     - 4 min
     - 4 s
   * - Characterisation, three corners, and Verilog
     - 10 min
     - 461 s
     - 40 min
     - 1708 s
   * - Block flow (``make block``)
     - 8 min
     - 65 s
     - 15 min
     - 90 s
   * - ``make test``
     - 22 min
     - 153 s
     - 48 min
     - 226 s
   * - Total
     - 44 min
     - 699 s
     - 109 min
     - 2050 s

Most of the install stage is the download of the klayout wheel. pytest took 14.9 s of the test stage
on 8 cores and 13.0 s on 2, and the restoring bench (56 ngspice runs) took 5.6 s in a separate
``make restore`` on 8 cores in the same clone. The signoff run is dominated by its DRC of the cells,
of the abutment array and of the routed block, by the routed block's LVS, by the retention bench (1
us at ff, 1.32 V, 125 C) and by the eight planted faults, of which ``block_rail_order`` reruns the
flow in a copy until its placement check stops it, and the other seven but ``lef_sum_carry_swap``
redraw the cells in a copy. The 2-core budget does not close (109 min against 60), so it stands in
signoff/pending until the stages that are not built yet are measured and fit.

Characterisation budget
-----------------------

The stage is counted in ngspice runs, simulated points and constraint searches, not in seconds.
zipfa_fa_cmos_1 takes 57 runs and 2670 points at three corners, and zipfa_fa_zipper_1 takes 90 runs
and 3879 points, and 45 constraint experiments that hold 1134 searches (doc/characterisation.rst,
Run count). The table gives the run time per point and per search, summed over the runs and
divided by their count, as ``zipfa.characterise`` printed it in the two CI runs above.
zipfa_fa_multi_1 is left out of characterisation (``characterise = false``) and adds no run yet.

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
     - 147
     - 6549
     - 0.301 s
     - 1134
     - 1.43 s
     - 461 s
   * - 2
     - 147
     - 6549
     - 0.269 s
     - 1134
     - 1.44 s
     - 1708 s

A point of the static cell costs about 0.37 s and one of the Zipper cell about 0.19 s, since the
dynamic decks let ngspice choose its steps up to 50 ps. The constraint searches cost as much again
as the Zipper cell's arcs, so a static cell takes about 17 CPU minutes and a dynamic cell about
40. The eight cells of the plan, five static and three dynamic, would take about 200 CPU minutes,
which is 25 min on 8 cores and about 100 min on 2, past the stage's budget of 40 min. The
constraint searches are the longest runs, so they start first in the pool.
