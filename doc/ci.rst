Continuous integration
======================

``.ci/run`` creates the virtual environment ``.venv`` in the clone and installs the package with
klayout, numpy, liberty-parser and pytest from PyPI. It then builds the layouts, extracted
netlists and LEF (``make gds extract lef``), characterises the cells and writes the Verilog
models (``make lib verilog``), and runs ``make test``, the test command of the README. It passes
with an empty HOME and needs no other installation, since the kit, KLayout, ngspice, Magic,
Netgen and ``signoff`` are part of the machine. It prints the list of open items
(signoff/pending) before ``signoff run``.

Stage times
-----------

The budgets are those of *zipfa architecture* (Continuous integration). The times below were
measured on fresh clones with an empty HOME, with ``bash .ci/run`` on 8 cores at commit 1c2c581
and with ``taskset -c 0,1 bash .ci/run`` on 2 cores at commit c5ba13b, which differs from it only
in error messages of the characteriser. The pytest and signoff stages were timed apart with
``make pytest`` and ``make signoff`` in the same clones.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 8 cores
     - Measured, 8 cores
     - Budget, 2 cores
     - Measured, 2 cores
   * - Install
     - 2 min
     - 27 s
     - 2 min
     - 26 s
   * - PCells to GDS, extraction, LEF
     - 2 min
     - 3 s
     - 4 min
     - 2 s
   * - Characterisation, three corners, and Verilog
     - 10 min
     - 173 s
     - 40 min
     - 603 s
   * - Block flow
     - 8 min
     - not built yet
     - 15 min
     - not built yet
   * - pytest
     - 2 min
     - 3 s
     - 3 min
     - 3 s
   * - signoff run, whole
     - 20 min
     - 17 s
     - 45 min
     - 44 s
   * - Total
     - 44 min
     - 220 s
     - 109 min
     - 677 s

Most of the install stage is the download of the klayout wheel. The signoff run is dominated by
its DRC of the cell and of the abutment array, which run on all cores. The 2-core budget does not
close (109 min against 60), so it stands in signoff/pending until the stages that are not built
yet are measured and fit.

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
     - 0.477 s
     - 173 s
   * - 2
     - 57
     - 2670
     - 0.445 s
     - 603 s

A point costs about 0.46 s, so each further static cell with 18 arcs adds about 20 CPU minutes,
which is 2.6 min on 8 cores and 10 min on 2. The time step below 10 ps at the 1 fF points (see
the characterisation page) raised the run time per point from 0.426 s to 0.519 s in two runs of
``make lib`` on 8 cores in the working tree before commit a5760a4.
