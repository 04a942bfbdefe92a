Characterisation
================

``python -m zipfa.characterise`` writes ``build/lib/zipfa_CORNER.lib`` for every corner of the
specification from the netlists that ``signoff extract`` writes into ``build/extracted``. The
simulations use the kit's ngspice models (``cornerMOSlv.lib``) and its ``.spiceinit``, with
``set num_threads=1`` added. ``make`` runs it, and ``make views`` copies the result into ``lib/``,
where signoff and the flow read it. The units, thresholds and index grids are read from the kit's
sg13g2_stdcell Liberty of the same corner, so that one flow reads both libraries. Only static
cells are characterised so far. A cell with ``clocking = "dynamic"`` in ``cells/library.toml`` is
left out of the default run with a printed line and refused when it is named, and its liberty and
arcs items stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C

Arcs
----

The arcs of a static cell follow from the functions in ``cells/library.toml``. For every input,
output and state of the other inputs in which the output follows the input, the characteriser
writes a timing group and an internal power group with a ``when`` condition and the matching
``sdf_cond``. A full adder has 18 such arcs, 12 to S and 6 to CO. Each pair of input and output
also gets an unconditioned group. Its delay at each grid point is that of the slowest side state
at that point, and its transition is that state's transition. Its sense is ``non_unate`` where
the side states differ in sense. Its energy is the mean over the side states.

Every table uses the kit's 7 by 7 grid (``TIMING_DELAY_7x7ds1`` and ``POWER_7x7ds1``). A cell can
add points with ``grid = { slews = [...], loads = [...] }`` in its table entry, where a table
bends too sharply between the kit's points. An added point outside the kit's index range is
refused.

Measurements
------------

Each arc is one ngspice process in its own folder under ``build/characterise``. It steps the grid
with ``alterparam``. At every point the input rises and then falls as a straight ramp whose 20% to
80% time is the index slew, and each edge has a window long enough for the output to settle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - cell_rise, cell_fall
     - 50% of the input to 50% of the output
   * - rise_transition, fall_transition
     - 20% to 80% of the output, not derated
   * - rise_power, fall_power
     - charge from VDD in the edge's window times VDD, less the leakage of the state before the
       edge over the window and less the CV² of every output load that the edge charges, shared
       equally between the outputs that switch
   * - capacitance
     - charge from the input's source over its swing, at 0.0966 ns and a 1 fF load, as the mean
       over the arcs of the pin, for each edge and for both together
   * - leakage_power
     - power from VDD and from every input held high, at the DC operating point of each input
       state; cell_leakage_power is the mean
   * - max_transition, max_capacitance
     - the largest slew and load of the grid

An output that is not measured carries 1 fF. The time step is a tenth of the expected output slew,
from 1 ps up to the 10 ps maximum of every bench, because a 20 ps output edge sampled every 10 ps is
measured up to 2 ps off.

A run fails when ngspice exits with an error, prints an error line, stops before its last mark,
or leaves out a measurement of any point. A point fails when its output is more than 10% of the
supply away from its rail at the end of a window, or when an input draws charge of the wrong sign.
Every run of the stage is finished before the stage fails, and one failed run fails the stage.

Verilog delays
--------------

``python -m zipfa.verilog`` gives each model a specify block from the committed typical Liberty.
Each conditioned timing group becomes an ``if (sdf_cond)`` path and the unconditioned group an
``ifnone`` path. The rise and fall delays are the ``cell_rise`` and ``cell_fall`` entries at an
input slew of 0.0966 ns and a load of 0.0234 pF.

Results
-------

The figures below are read from the Liberty that ``make lib`` wrote at commit c5ba13b, at an input
slew of 0.0966 ns and a load of 23.4 fF. The delays are those of the unconditioned arcs, and the
fastest side state of each output is given beside them.

.. list-table::
   :header-rows: 1

   * - zipfa_fa_cmos_1
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - A to S, rise and fall
     - 260 ps, 247 ps
     - 396 ps, 380 ps
     - 175 ps, 171 ps
   * - CI to S, rise and fall
     - 252 ps, 241 ps
     - 380 ps, 369 ps
     - 174 ps, 169 ps
   * - CI to CO, rise and fall
     - 181 ps, 195 ps
     - 269 ps, 293 ps
     - 131 ps, 136 ps
   * - fastest side state to S
     - 174 ps
     - 261 ps
     - 122 ps
   * - fastest side state to CO
     - 180 ps
     - 268 ps
     - 129 ps
   * - capacitance of A, B, CI
     - 10.09, 10.04, 7.13 fF
     - 9.64, 9.66, 6.87 fF
     - 10.60, 10.43, 7.41 fF
   * - cell_leakage_power
     - 464 pW
     - 1970 pW
     - 1179 pW

Run count
---------

A static cell with 18 arcs takes 19 runs per corner, 18 tables of 49 points and one leakage run of
8 operating points. zipfa_fa_cmos_1 therefore takes 57 runs and 2670 points at three corners. The
measured time per point and the stage times are given on the CI page.
