Continuous integration
======================

``.ci/run`` creates the virtual environment ``.venv`` in the clone, installs the package with
klayout, numpy and pytest from PyPI, builds the views with ``make`` and then runs ``make test``, the
test command of the README. It passes with an empty HOME and needs no other installation, since the
kit, KLayout, ngspice, Magic, Netgen and ``signoff`` are part of the machine. It prints the list of
open items (signoff/pending) before ``signoff run``.

Stage times
-----------

The budgets are those of *zipfa architecture* (Continuous integration). The times below were
measured at commit 0cea7fd on fresh clones with an empty HOME, with
``bash .ci/run`` on 8 cores and with ``taskset -c 0,1 bash .ci/run`` on 2 cores. The pytest and
signoff stages were timed apart with ``make pytest`` and ``make signoff`` in the same clones.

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
     - 23 s
   * - PCells to GDS, extraction, LEF, Verilog
     - 2 min
     - 4 s
     - 4 min
     - 3 s
   * - Characterisation, three corners
     - 6 min
     - not built yet
     - 20 min
     - not built yet
   * - Block flow
     - 8 min
     - not built yet
     - 15 min
     - not built yet
   * - pytest
     - 2 min
     - 1 s
     - 3 min
     - 1 s
   * - signoff run, whole
     - 20 min
     - 19 s
     - 45 min
     - 39 s
   * - Total
     - 40 min
     - 48 s
     - 89 min
     - 66 s

Most of the install stage is the download of the klayout wheel. The signoff run is dominated by
its DRC of the cell and of the abutment array, which run on all cores. The 2-core budget does not
close (89 min against 60), so it stands in signoff/pending until the stages that are not built yet
are measured and fit.
