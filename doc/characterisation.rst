Characterisation
================

``python -m zipfa.characterise`` writes ``build/lib/zipfa_CORNER.lib`` for every corner of the
specification from the netlists that ``signoff extract`` writes into ``build/extracted``. The
simulations use the kit's ngspice models (``cornerMOSlv.lib``) and its ``.spiceinit``, with
``set num_threads=1`` added. ``make`` runs it, and ``make views`` copies the result into ``lib/``,
where signoff and the flow read it. The units, thresholds and index grids are read from the kit's
sg13g2_stdcell Liberty of the same corner, so that one flow reads both libraries. Static cells
and dynamic cells (``clocking = "dynamic"`` in ``cells/library.toml``) are characterised in the
same run; the dynamic cells are described in their own section below. A cell with
``characterise = false`` in its table entry is left out of the default run with a printed line,
gets a Verilog model without delays, and its liberty and arcs items stand in signoff/pending. No
drawn cell is left out.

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

Dynamic cells
-------------

A dynamic cell names its clock with ``clock`` and the complement that switches with it with
``clock_n`` in its table entry. Its functions include the clock, and an output's level while the
clock is low is its precharged level. zipfa_fa_zipper_1 has the clock CLK and the complement CLK_N;
CO_N is precharged high and S_N low. zipfa_fa_multi_1 has the clock CLK alone, and both of its
outputs are precharged high; it takes the same groups of runs as the Zipper cell but for the 12
constraint experiments of a cell without a complement (doc/cells.rst, zipfa_fa_multi_1, Timing).

.. list-table::
   :header-rows: 1

   * - Group
     - Runs of the Zipper cell at one corner
     - What is simulated
   * - clock arcs
     - 8: S_N in the four states with an even sum, CO_N in the four with a carry
     - from the operating point in precharge, CLK rises and CLK_N falls on the same ramp, the
       outputs evaluate, and after the window CLK falls and CLK_N rises again; ``cell_rise`` and
       ``cell_fall`` are the evaluation and the precharge delays, each from the mid point of CLK
   * - evaluation arcs
     - 18: each data input's edges that move an output from its precharged level while CLK is
       high, in each state of the other inputs (12 to S_N, 6 to CO_N)
     - CLK rises with a 50 ps ramp after a precharge, 1.5 ns later the input switches; the group
       has one output edge, and its ``when`` holds CLK and !CLK_N
   * - capacitance probes
     - 3: A, B and CI
     - the input rises and falls at 0.0966 ns with the clock held in precharge
   * - leakage
     - 1 run of 16 states, those with CLK and CLK_N apart
     - each state after a precharge, held for 2 us with Gear integration, and the power of all
       sources at the end; the trapezoidal rule rings in the supply current after the clock edge
   * - constraints
     - 15 searches, below
     - CLK_N from a kit sg13g2_inv_1 on CLK

Each data pin gets one timing group per sense and output with no ``when``; its delay is that of
the slowest side state at every grid point. A clock arc's window is 1.5 times the input ramp plus
1 ns plus 120 ns per pF of load, since a dynamic output drives its load through a stack of series
devices. The largest time step is a four-hundredth of the run, from 2 ps to 50 ps, and no more than a
tenth of the output slew that the load allows, as for static cells, and ngspice's own error control
takes smaller steps at the edges. The slew cap came with the multi-output cell, whose output
inverters switch 1 fF in about 25 ps: with a 21 ps step its output slew at the fast corner, 1 fF and
an input slew of 0.64 ns was 11% above signoff's run. The capacitance of CLK and CLK_N is the mean over
the clock arcs of the charge over the swing at 0.0966 ns. An output that CLK_N predischarges (S_N)
also gets its precharge arc from the rise of CLK_N, a ``negative_unate`` group with ``cell_fall``
only, for each state and unconditioned. It is taken from the clock runs, in which both clocks
switch together, and its energy stays with the arcs of CLK.

The energy of a data arc takes off the CV² of the outputs that rise in its edge and of no other.
An edge of zipfa_fa_zipper_1 that raises S_N and lowers CO_N charges the load of S_N alone, in the
group of S_N as in that of CO_N, and an edge of zipfa_fa_multi_1 that lowers S_N or both outputs
charges none. signoff holds a pin's rise and fall energy together within a factor of 1.35 at a
small load, where the CV² of one output is about 1.4 fJ, so ``tests/test_dynamic_power.py``
simulates four data edges again from decks of its own. Each runs at the typical corner after a
precharge with CLK high, with the data input ramped at 0.0966 ns and 23.4 fF on every output. The
figure is the supply energy over 5 ns from the edge, less leakage and less the CV² of the outputs
that rise, and the Liberty's figure is the sum of the switched outputs' tables at the same slew
and load. They must agree within 35%, or within 1 fJ near zero.

.. list-table::
   :header-rows: 1

   * - Cell and data edge
     - Outputs
     - Liberty
     - Second simulation
   * - zipfa_fa_multi_1, A rises with B and CI low
     - S_N falls
     - 15.8 fJ
     - 15.3 fJ
   * - zipfa_fa_multi_1, CI rises with A and B high
     - S_N falls
     - 9.6 fJ
     - 9.4 fJ
   * - zipfa_fa_multi_1, A falls with B low and CI high
     - S_N and CO fall
     - 35.4 fJ
     - 35.5 fJ
   * - zipfa_fa_zipper_1, A rises with B low and CI high
     - S_N rises, CO_N falls
     - 27.0 fJ
     - 31.0 fJ

The Liberty figures are those of ``make views`` at commit fae404b, and the second simulations
those of ``pytest tests/test_dynamic_power.py`` at commit 2148063 on the same extracted netlists.
The Zipper cell's edge is taken with 1 fF on the output that a table does not measure, and CO_N
falls faster then, so the sum of its two tables is 13% below the run with both outputs loaded.

Constraints
~~~~~~~~~~~

Each data pin of a dynamic cell gets setup and hold to the rise of CLK, a hold to the fall of CLK
for the outputs precharged high (the n-stage) and a hold to the rise of CLK_N for the outputs
precharged low (the p-stage). CLK_N comes from a kit sg13g2_inv_1 driven by CLK, so the hold to
CLK_N counts from the inverter's output as a block would see it. Each output carries 23.4 fF, the
load of the Verilog delays. The evaluation lasts 4 ns after the end of the rise of CLK.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Data edge
     - Judged outputs
     - The cell works when
   * - setup_rising, related CLK
     - before the rise of CLK
     - those that the old data evaluates and the new data keeps precharged
     - each stays within 10% of the supply of its precharged level until CLK falls
   * - hold_rising, related CLK
     - after the rise of CLK
     - the same
     - each ends the evaluation within 10% of the supply of its evaluated level
   * - hold_falling, related CLK
     - near the fall of CLK
     - outputs precharged high that the new data would evaluate
     - each stays within 10% of its precharged level from the rise of CLK to the end of the run
   * - hold_rising, related CLK_N
     - near the rise of CLK_N
     - outputs precharged low that the new data would evaluate
     - the same

Every edge is searched in each state of the other inputs in which it has a judged output, at the
3 by 3 grid of data and clock slews 0.0186, 0.51636 and 2.5074 ns (template ``CONSTRAINT_3x3``,
``index_1`` the data slew, ``index_2`` the clock slew). The offset of the data's mid point from the
clock's is first swept at 1.024 ns across the reach of both ramps and the evaluation, then at
256 ps inside the step where the verdict changes, and then halved in at most 8 steps to 1 ps. The
table holds the passing end of the last bracket, and the largest value over the side states. A
search fails when the verdict never changes or changes more than once in the sweep, when it changes
against the sense of the constraint, and when 8 steps leave the bracket wider than 1 ps.

signoff reads these tables but does not simulate them: it notes that no allowed input sequence
shows them. ``tests/test_constraint_check.py`` simulates three of them again from decks of its own:
at the smallest slews and at the typical corner, the cell works 2 ps past the Liberty value and is
disturbed 30% short of it.

Verilog delays
--------------

``python -m zipfa.verilog`` gives each model a specify block from the committed typical Liberty.
Each conditioned timing group becomes an ``if (sdf_cond)`` path and the unconditioned group an
``ifnone`` path. The rise and fall delays are the ``cell_rise`` and ``cell_fall`` entries at an
input slew of 0.0966 ns and a load of 0.0234 pF. A dynamic cell's arcs have one output edge, and
a path with one edge gets one delay. Where two groups of the same pin and output have no ``when``,
as the two senses of a data pin to S_N do, the path has the larger of their delays.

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
8 operating points. zipfa_fa_cmos_1 therefore takes 57 runs and 2670 points at three corners.
zipfa_fa_zipper_1 takes 30 runs per corner: 26 tables of 49 points, 3 probes and one leakage run of
16 states, which is 90 runs and 3879 points at three corners. Its 15 constraint experiments per
corner hold 378 searches (side states times kinds times the 9 grid points), 1134 at three corners.
zipfa_fa_multi_1 takes as many runs and points as the Zipper cell (26 tables, 3 probes and a
leakage run of 16 states per corner), and its 12 constraint experiments per corner also hold 378
searches, 1134 at three corners, since its holds to the fall of CLK have more side states. The
stage thus takes 237 runs, 10428 points and 2268 searches.
Each search takes a share of a coarse sweep, a fine sweep of 3 offsets and 8 bisection runs, and
each experiment runs its searches together in 10 ngspice processes. The measured time per point
and per search and the stage times are given on the CI page.
