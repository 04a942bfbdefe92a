Cells
=====

Every cell is a one-bit full adder on the double-height row template (see the row template page).
The table lists the eight cells of the library in the order in which they are built. Areas are the
area_um2 figure of ``signoff run signoff/zipfa.toml`` at commit 0cea7fd, and that of
zipfa_fa_multi_1 at commit b0e61fd.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
     - Devices
     - Width
     - Area
     - State
   * - zipfa_fa_cmos_1
     - conventional CMOS
     - 28
     - 5.76 um (12 sites)
     - 43.546 um2
     - drawn and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs
       pass
   * - zipfa_fa_tgate_1
     - transmission-gate CMOS
     - 20
     -
     -
     - not drawn yet
   * - zipfa_fa_zipper_1
     - Zipper NP-CMOS with a bridge-style carry stage and keepers
     - 22 (16 and 6 for the keepers)
     - 9.12 um (19 sites)
     - 68.947 um2
     - drawn and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs
       pass; keeper bench and retention rows pass
   * - zipfa_fa_multi_1
     - multi-output dynamic with M6 in its final position, keepers and static output stages
     - 35 (21, and 14 for the precharge of x, the keepers and the output stages)
     - 19.68 um (41 sites)
     - 148.78 um2
     - drawn and characterised; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs
       pass; restoring bench and retention rows pass
   * - zipfa_fa_cpl_1
     - complementary pass-transistor logic
     - 32
     -
     -
     - not drawn yet
   * - zipfa_fa_14t_1
     - 14-transistor low-power adder
     - 14
     -
     -
     - not drawn yet
   * - zipfa_fa_tfa_1
     - transmission-function adder
     - 16
     -
     -
     - not drawn yet
   * - zipfa_fa_npcmos_1
     - conventional NP-CMOS dynamic adder
     - 16
     -
     -
     - not drawn yet

zipfa_fa_cmos_1
---------------

The conventional CMOS full adder is item 3 of Section I of *High Speed NP-CMOS and Multi-Output
Dynamic Full Adder Cells*, which takes it from its reference [5], R. Zimmermann and W. Fichtner,
*Low-power logic styles: CMOS versus pass-transistor logic*. The paper's figure of the circuit is
not available, so the cell is the usual 28-transistor form of that adder. A carry stage forms
con = !(A B + CI (A + B)), a sum stage forms sn = !(A B CI + con (A + B + CI)), and two inverters
give S and CO.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in
   * - S
     - output
     - A ^ B ^ CI
   * - CO
     - output
     - (A & B) | (A & CI) | (B & CI)
   * - VDD, VSS
     - supply
     - VSS is drawn as two rails, joined by the level above

The rebuilding made these choices.

1. Both stages are mirror gates. Their PMOS network has the same series and parallel structure as
   the NMOS network, which is correct because both stage functions are self-dual.
2. In every series stack CI is the transistor next to the output node and A the one next to the
   rail, because the carry arrives last in a ripple.
3. Every NMOS is 0.72 um and every PMOS 1.12 um wide, with L = 0.13 um, and the output inverters
   have the same widths as the logic. Stacks are not widened.
4. S and CO are true outputs, so the cell needs no inverter in a ripple.

Its Liberty holds a ``when`` table for each of the 18 side states in which an output follows an
input, and its timing at the three corners is summarised on the characterisation page.

The schematic is ``cells/zipfa_fa_cmos_1.spice`` and the PCell is ``fa_cmos`` in
``zipfa/pcells/fa_cmos.py``, with the parameters wn and wp as strings (for example ``wn="0.72u"``).
The column plan of the layout holds wn from 0.69 to 0.73 um and wp from 0.69 to 1.24 um, and the
PCell refuses other values. Both ends of both ranges passed the kit's KLayout DRC deck
(``run_drc.py --no_density``) at commit 0cea7fd.

Layout
~~~~~~

The bottom row holds the carry stage and the carry inverter, and the top row the sum stage and the
sum inverter. Each row has one NMOS and one PMOS diffusion strip, ordered so that the two strips
share their gate order. Ten gate columns are used, from left to right.

.. list-table::
   :header-rows: 1

   * - Column
     - Top row (sum)
     - Bottom row (carry)
     - Joined by
   * - 0
     - sn, sum inverter
     -
     - Metal1 from the sn node
   * - 1
     - A
     - passes beside the diffusion
     - bottom bridge, pin A
   * - 2
     - B
     -
     - top bridge
   * - 3
     - CI
     -
     - Metal1 track, pin CI
   * - 4
     - con
     - con, carry inverter
     - Metal1 from the con node
   * - 5
     - A
     - A
     - bottom bridge
   * - 6
     - B
     - B
     - top bridge
   * - 7
     - CI
     - CI
     - Metal1 track
   * - 8
     -
     - A
     - bottom bridge
   * - 9
     - passes beside the diffusion
     - B
     - top bridge, pin B

The inner nodes x2 of the carry stage and y3 of the sum stage appear twice in their strips and are
linked by Metal1 over the diffusion, beside a rail contact that is drawn short for the purpose.
No Metal2 is used.

zipfa_fa_zipper_1
-----------------

The Zipper NP-CMOS full adder is the circuit of Section II-A of *High Speed NP-CMOS and
Multi-Output Dynamic Full Adder Cells*, with the bridge-style carry network of its reference [9],
Navi et al., *Low-power and high-performance 1-bit CMOS full adder cell*. An n-stage forms CO_N. It
is precharged high while CLK is low and, while CLK is high, discharged through the bridge network
when at least two inputs are high. A p-stage forms S_N. It is predischarged low while CLK_N is high
and, while CLK_N is low, charged through a PMOS network when the sum is 0. CLK_N must be the
complement of CLK, from a kit sg13g2_inv_1 driven by the cell's own CLK, as in the constraint runs.
A CLK_N that lags CLK further, such as one inverter shared by several cells, makes S_N later than
the Liberty.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in, held steady through the evaluation phase
   * - CLK
     - input
     - n-stage clock, high for evaluation
   * - CLK_N
     - input
     - p-stage clock, the complement of CLK
   * - CO_N
     - output
     - !(CLK & (A&B | A&CI | B&CI))
   * - S_N
     - output
     - CLK & !(A ^ B ^ CI)
   * - VDD, VSS
     - supply
     -

These are the Liberty functions. The keepers hold the outputs for as long as CLK stays high while
the inputs stay steady. The holds to the rise of CLK hold for an evaluation phase of at most 4 ns.
With a longer evaluation, an input that changes at the hold gives a wrong output. The retention
bench checks the held outputs (spec rows zipper_retention_co_n_high and zipper_retention_s_n_low,
see Retention below).

Between CO_N and the foot node f the bridge network has five NMOS. A joins CO_N to p, B joins CO_N
to q, CI bridges p and q, B joins p to f and A joins q to f. The foot NMOS, gated by CLK, joins f to
VSS. A B conducts through CO_N-p-f or CO_N-q-f, A CI through CO_N-p-q-f and B CI through
CO_N-q-p-f, so five devices give the majority function.

The p-stage follows equation (4) of the paper, Sum = !CO (A + B + CI) + A B CI, with !CO taken
straight from the n-stage output CO_N. As a PMOS network that charges S_N = !Sum, it is the foot
PMOS (CLK_N) from VDD to h, then A, B and CI in parallel from h to m, then from m to S_N a PMOS gated
by CO_N in parallel with A, B and CI in series. S_N is charged through the series chain when every
input is low, and through the CO_N device when exactly two inputs are high, after the n-stage has
discharged CO_N.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Between
     - W / L (um)
   * - XP1
     - CLK
     - VDD, CO_N (precharge)
     - 0.5 / 0.13
   * - XN1
     - CLK
     - f, VSS (foot)
     - 0.9 / 0.13
   * - XN2, XN3
     - A, B
     - CO_N to p, CO_N to q
     - 0.9 / 0.13
   * - XN4
     - CI
     - p, q (bridge)
     - 0.9 / 0.13
   * - XN5, XN6
     - B, A
     - p to f, q to f
     - 0.9 / 0.13
   * - XN7, XP2
     - CO_N
     - inverter to cb
     - 0.9 / 0.13, 0.5 / 0.13
   * - XP3
     - cb
     - VDD, CO_N (keeper)
     - 0.5 / keeper_l
   * - XN8
     - CLK_N
     - S_N, VSS (predischarge)
     - 0.3 / 0.13
   * - XP4
     - CLK_N
     - VDD, h (foot)
     - 0.98 / 0.13
   * - XP5, XP6, XP7
     - A, B, CI
     - h, m
     - 0.98 / 0.13
   * - XP8, XP9, XP10
     - B, A, CI
     - m to u, u to v, v to S_N
     - 0.98 / 0.13
   * - XP11
     - CO_N
     - m, S_N
     - 0.98 / 0.13
   * - XN9, XP12
     - S_N
     - inverter to sb
     - 0.3 / 0.13, 0.98 / 0.13
   * - XN10
     - sb
     - S_N, VSS (keeper)
     - 0.3 / keeper_l

The rebuilding made these choices.

1. Each foot device sits next to its rail, and the logic between the foot and the output. In the
   p-stage the parallel group A, B, CI is next to the foot and the group with CO_N next to S_N.
   The series chain runs B, A, CI from m, so CI, which arrives last in a ripple, drives the device
   next to S_N.
2. The outputs are the dynamic nodes themselves, in the polarity that the stages produce. During
   evaluation CO_N is the inverted carry and S_N the inverted sum, and while CLK is low they return
   to high and low. No output inverter is added, and CO_N also drives XP11 inside the cell.
3. The paper's cell has no keepers. Each output gets one: an inverter on the node (XN7 and XP2 on
   CO_N, XN9 and XP12 on S_N) drives a weak long device (XP3 from VDD to CO_N, XN10 from S_N to
   VSS) that holds the precharge level. The cell has the paper's 16 devices and 6 for the keepers,
   22 in all.
4. The strip widths are set by the layout, as the parameters wn (0.9 um, the n-stage NMOS and
   XN7), wp_pre (0.5 um, XP1 to XP3), wp (0.98 um, the p-stage PMOS and XP12) and wn_pre (0.3 um,
   XN8 to XN10). Both keepers have the length keeper_l, which is 2 um. Every other device has
   L = 0.13 um.

The schematic is ``cells/zipfa_fa_zipper_1.spice`` and the PCell is ``fa_zipper`` in
``zipfa/pcells/fa_zipper.py``.

Layout
~~~~~~

The bottom row holds the n-stage and the top row the p-stage, on the column plan of
``fa_zipper``. Three columns on the left carry the small devices of both rows, one piece in each
row: the inverters on CO_N and S_N, the two keepers of length keeper_l, and the clock column (the
precharge PMOS on CLK below, the foot PMOS and the predischarge NMOS on CLK_N above). Five input
columns A, B, CI, B, A follow. Each gates a bridge NMOS in the bottom row and a p-stage PMOS in the
top row, so the bridge's gate order matches the parallel group and the first two devices of the
series chain. The foot NMOS of the n-stage stands on its own diffusion at the right, under the last
series PMOS (CI), and the CO_N column of XP11 closes the top row.

.. list-table::
   :header-rows: 1

   * - Node
     - How it is joined
   * - p, f (bridge)
     - one Metal1 track each on the NMOS lane next to the rail; their spans do not overlap
   * - q (bridge)
     - contacts on the lane next to the channel, with wires up to a track above the NMOS strip
   * - h, m (p-stage)
     - tracks on the second and third PMOS lanes, m next to the VDD rail
   * - CO_N
     - a track across the bottom row from the inverter pickup to the CO_N column's pickup
   * - S_N
     - a track across the top row from the inverter pickup to the S_N pin
   * - sb
     - a GatPoly wire between the NMOS strip and the VSS tap, under the inverter column, to the keeper

A and B reach their second columns through GatPoly bridges next to the top VSS tap, A on the outer
level and B on the inner one. The n-stage NMOS strip has no bridge below it, so it starts 0.30 um
above the tap's pSD (rule pSD.j) and holds two lanes of contacts, which sets its width to 0.64 to
0.96 um. No Metal2 is used.

One effect of the circuit is not covered by the keeper bench. In state 111 after a state with one
input high, the n-stage opens XP11
while node m still holds the charge of the previous cycle, and S_N rises by about 150 to 170 mV in
one-off runs of the schematic with the 0.98 um n-stage. That is past the 108 mV of spec row
zipper_droop if the row applies to S_N. The row is open with the study, which will measure it.

Keeper bench
~~~~~~~~~~~~

``make keeper`` runs ``python -m zipfa.keeper --out build/keeper``. It simulates the schematic at
slow_1p08V_125C and fast_1p32V_m40C and checks two things. Every evaluating path must overcome its
keeper within the 2.5 ns evaluation phase at the slow corner, and the keeper must not stretch the
precharge past the 2.5 ns precharge phase at the fast corner. The evaluation at the fast corner and
the precharge at the slow corner are reported as extra rows and must pass as well.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock
     - 200 MHz with 20 ps edges, CLK high (evaluation) for 2.5 ns between its 50% points
   * - CLK_N
     - the ideal complement of CLK, a second source with the same 20 ps edges
   * - inputs
     - 20 ps edges in the middle of the precharge phase, 1.25 ns after CLK falls
   * - sequence
     - 65 cycles in which every input state follows every state once, the first of which starts
       from the operating point and is not measured
   * - load
     - the input of one sg13g2_inv_1 from the kit's netlist on each of CO_N and S_N
   * - models
     - ``cornerMOSlv.lib`` mos_ss and mos_ff without mismatch, and the kit's ``.spiceinit`` with
       ``set num_threads=1``
   * - time step
     - 5 ps at most, and the ascii raw file holds every time point

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - evaluation time
     - from 50% of the CLK rise until CO_N is at or below 10% of VDD, or S_N at or above 90%, in
       every cycle in which the output evaluates
   * - precharge time
     - from 50% of the CLK fall until CO_N is back at or above 90% of VDD, or S_N at or below 10%,
       after every such cycle
   * - margin
     - 2.5 ns less the time, for the worst state, which is the cycle with the latest time

States are written A B CI, with the state of the cycle before. Both times are found by linear
interpolation on the raw file. A row fails when its margin is below zero or its level is not
reached before the next CLK rise. An output that holds must be on its side of half the supply at
the end of both phases. A failed run and a missing or garbled raw file fail the bench.

Every crossing is measured a second time by ``meas`` in the same ngspice run, from the nominal
clock edge of its cycle, and the two must agree within 1 ps. Both methods interpolate between the
same time points, so they agree to 0.000 ps. The check catches a swapped edge, a wrong level or a
wrong cycle, each an error of 2.5 ns or about a factor of 2. The interpolation itself is checked in
``tests/test_keeper.py`` against an RC discharge in closed form, which reaches 10% of VDD
100 ps + 200 ps ln 10 = 560.5 ps after the edge.

Keeper sizing
~~~~~~~~~~~~~

The S_N keeper sets keeper_l. In state 000 the p-stage charges S_N through five PMOS in series (the
foot, the parallel group and the chain of three) against XN10, which stays on until S_N passes the
switching point of the XN9 and XP12 inverter. With keeper_l = 0.5 um the two settle with S_N at
0.32 V (slow corner) and 0.35 V (fast corner). XP3 is overcome at every length tried. keeper_l was
raised, and no width was changed. Each length below was tried in a one-off run of the bench with
the schematic's keeper_l changed, which ``make keeper`` does not repeat.

.. list-table::
   :header-rows: 1

   * - keeper_l
     - S_N evaluation, slow
     - S_N evaluation, fast
     - CO_N precharge, slow
     - Bench
   * - 0.5 um
     - not reached (0.32 V)
     - not reached (0.35 V)
     - 374 ps
     - fails
   * - 0.7 um
     - 2431 ps
     - not reached (0.50 V)
     - 390 ps
     - fails
   * - 0.8 um
     - 1526 ps
     - 1555 ps
     - 397 ps
     - passes
   * - 1 um
     - 1176 ps
     - 633 ps
     - 411 ps
     - passes
   * - 1.5 um
     - 1008 ps
     - 480 ps
     - 444 ps
     - passes
   * - 2 um
     - 987 ps
     - 458 ps
     - 474 ps
     - passes

The fight is steep near its edge, so 2 um was chosen over the shorter lengths that pass. The
shorter keepers fail outside the three corners, as the worst S_N evaluation times below show. They
were run once with the bench at a changed corner and are not repeated by ``make keeper``. At 0.8 V
(tt, 25 C) S_N reaches only 0.57 V in state 000 by the end of the evaluation phase, even with 2 um.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - 1 um
     - 1.5 um
     - 2 um
   * - tt, 1.0 V, 25 C
     - not reached
     - 1247 ps
     - 1100 ps
   * - ff, 1.08 V, -40 C
     - not reached
     - 813 ps
     - 719 ps
   * - fs, 1.32 V, -40 C
     - not reached
     - 790 ps
     - 675 ps
   * - fs, 1.08 V, -40 C
     - not reached
     - not reached
     - 1385 ps

Results
~~~~~~~

The figures are those of ``make keeper`` at commit 4574127, with keeper_l = 2 um, and the fresh
clone of that commit that ``.ci/run`` built printed the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output
     - Phase
     - Worst state
     - Time
     - Margin
   * - slow_1p08V_125C
     - CO_N
     - evaluation
     - 101 after 011
     - 433.7 ps
     - 2066.3 ps
   * - slow_1p08V_125C
     - S_N
     - evaluation
     - 000 after 111
     - 986.6 ps
     - 1513.4 ps
   * - fast_1p32V_m40C
     - CO_N
     - precharge
     - 110 after 010
     - 215.5 ps
     - 2284.5 ps
   * - fast_1p32V_m40C
     - S_N
     - precharge
     - 000 after 100
     - 158.9 ps
     - 2341.1 ps
   * - fast_1p32V_m40C (extra)
     - CO_N
     - evaluation
     - 101 after 111
     - 227.1 ps
     - 2272.9 ps
   * - fast_1p32V_m40C (extra)
     - S_N
     - evaluation
     - 000 after 111
     - 457.8 ps
     - 2042.2 ps
   * - slow_1p08V_125C (extra)
     - CO_N
     - precharge
     - 110 after 010
     - 474.3 ps
     - 2025.7 ps
   * - slow_1p08V_125C (extra)
     - S_N
     - precharge
     - 000 after 100
     - 359.8 ps
     - 2140.2 ps

The worst S_N evaluation is state 000, through the five-deep PMOS path, and not a state with two
inputs high, which waits for CO_N but then charges S_N through three PMOS.

Retention
~~~~~~~~~

The retention bench holds the cell in evaluation for 1 us and reports the level of each output at
the end. Signoff runs it as bench retention_zipper, with the command
``python -m zipfa.study retention zipfa_fa_zipper_1``, at fast_1p32V_m40C with the temperature set
to 125 C, on the extracted netlist. Outside signoff the same command with
``--corner ff --vdd 1.32 --temp 125`` runs it on ``build/extracted/zipfa_fa_zipper_1.spice`` in
``build/retention``. Each held level gets its own deck and folder.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - precharge
     - CLK low and CLK_N high for 2.5 ns from the operating point
   * - hold
     - CLK rises and CLK_N falls with 20 ps edges at 2.5 ns, and both stay for 1 us
   * - inputs
     - the state of the held level, steady from the start
   * - load
     - none, so each output has only its own capacitance
   * - models
     - the signoff header, or ``cornerMOSlv.lib`` mos_ff outside signoff, with the kit's
       ``.spiceinit`` and ``set num_threads=1``
   * - time step
     - 0.5 ns at most
   * - figure
     - the output's last point in the ascii raw file, in mV

A run that ends more than 1 ps before the end of the hold, an ngspice error and a missing or
garbled raw file fail the bench. ``functional`` is 1 when every held level is on its side of half
the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held level
     - State (A B CI)
     - Spec row
     - Limit
   * - co_n_high_mv
     - CO_N high, by XP3
     - 010
     - zipper_retention_co_n_high
     - at least 1188 mV
   * - s_n_low_mv
     - S_N low, by XN10
     - 111
     - zipper_retention_s_n_low
     - at most 132 mV
   * - co_n_low_mv
     - CO_N low, by the bridge
     - 101
     - none
     -
   * - s_n_high_mv
     - S_N high, by the p-stage
     - 000
     - none
     -

Each level is taken in the state that leaks it most. What counts is the width of off devices that
stand alone between the node and the other rail, because two off devices in series leak far less
than one. CO_N is held high when at most one input is high. In 000 every path from CO_N to f passes
two off NMOS, and in 001 XN4 joins p and q but the paths still pass two. In 010 XN3 ties q to CO_N
and XN5 ties p to f, so XN2, XN4 and XN6 (2.7 um) each stand alone between CO_N and f. State 100 is
the mirror image, with XN3, XN4 and XN5, and the two give the same level to 0.1 uV. S_N is held low
when the sum is 1. In 001, 010 and 100 two low inputs tie m to h, and XP11 and one device of the
chain (1.96 um) stand alone against S_N. In 111 CO_N is low, so XP11 joins m to S_N, and the whole
parallel group XP5 to XP7 (2.94 um) stands alone between h and the node. The levels held by the
on networks are taken where the network is weakest. CO_N is held low by four devices in series in
011 and 101, and 101 is used, as it is the higher by about 1 uV. S_N is held high through five PMOS in
series in 000.

``--every-state`` runs every output in every state and marks the bench's states. Its table confirms
the choice (clean cell below, at ff, 1.32 V, 125 C). The second column is the same run with
``tests/faults/zipper_keeper_removed.patch`` applied, after ``make gds`` and ``signoff extract``.

.. list-table::
   :header-rows: 1

   * - Output, state
     - Held
     - Clean cell
     - Without keepers
   * - CO_N 000
     - high
     - 1319.832 mV
     - 1251.690 mV
   * - CO_N 001
     - high
     - 1319.837 mV
     - 1260.624 mV
   * - CO_N 010 (bench)
     - high
     - 1319.080 mV
     - 505.204 mV
   * - CO_N 100
     - high
     - 1319.080 mV
     - 512.276 mV
   * - CO_N 011
     - low
     - 0.046 mV
     - 0.012 mV
   * - CO_N 101 (bench)
     - low
     - 0.047 mV
     - 0.014 mV
   * - CO_N 110
     - low
     - 0.004 mV
     - 0.034 mV
   * - CO_N 111
     - low
     - 0.028 mV
     - 0.035 mV
   * - S_N 000 (bench)
     - high
     - 1319.909 mV
     - 1319.984 mV
   * - S_N 011
     - high
     - 1319.940 mV
     - 1319.992 mV
   * - S_N 101
     - high
     - 1319.941 mV
     - 1319.992 mV
   * - S_N 110
     - high
     - 1319.925 mV
     - 1319.994 mV
   * - S_N 001
     - low
     - 0.878 mV
     - 1316.206 mV
   * - S_N 010
     - low
     - 0.834 mV
     - 1319.984 mV
   * - S_N 100
     - low
     - 0.835 mV
     - 1319.984 mV
   * - S_N 111 (bench)
     - low
     - 1.105 mV
     - 1314.638 mV

Without keepers every held-low S_N ends within 6 mV of VDD, and the held-high CO_N falls to about
0.5 V in the two states with three lone off NMOS. The held-high node is therefore not held up by
its off precharge PMOS (0.5 um against 2.7 um), and both spec rows fail with the keepers removed.

In state 111 S_N also steps up at the start of the hold. During the precharge XP11 is off and m
charges to about 1.25 V through the off parallel group. When CO_N falls, XP11 shares that charge
with S_N. In the clean cell S_N peaks at 129 mV about 150 ps after the CLK edge and is back below
2.5 mV 2.5 ns after it. Without the keeper it steps to about 0.38 V and then drifts up.

The figures at ff, 1.32 V, 125 C were made by
``python -m zipfa.study retention zipfa_fa_zipper_1 --corner ff --vdd 1.32 --temp 125``, and
signoff's run of bench retention_zipper printed the same (commit 9c21dbf).

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean cell
     - Without keepers
     - Limit
   * - co_n_high_mv
     - 1319.08
     - 505.20
     - at least 1188
   * - s_n_low_mv
     - 1.105
     - 1314.64
     - at most 132
   * - co_n_low_mv
     - 0.047
     - 0.014
     -
   * - s_n_high_mv
     - 1319.91
     - 1319.98
     -
   * - functional
     - 1
     - 0
     -

The drift that XN10 holds is estimated in closed form as a second method.
``python -m zipfa.study estimate zipfa_fa_zipper_1`` leaves the keeper devices (those gated by sb
and cb) out of the extracted netlist and forces S_N to 0.4 V in state 111 with CLK high and CLK_N
low. The leak into the node is the current of the forcing source at the DC operating point. The
node capacitance is the sum of the extracted capacitors between S_N or m and every other net, plus
the gate, overlap and junction capacitance of the devices on the node from the kit's model, which a
1 MHz small-signal run at the same point gives with the wiring. m counts with S_N because XP11
joins them. The drift is then I t / C with the current held constant. 0.4 V is used because the
unheld node starts its drift there, after the charge step. With ``--raw`` the command reads the
bench's raw file of the cell without keepers and gives its slope over 1 ns either side of the point
where S_N rises through 400 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Estimate
     - Bench without keepers
   * - leak into S_N at 0.4 V
     - 33.05 nA
     -
   * - node capacitance
     - 7.49 fF (2.56 fF wiring, 4.93 fF devices)
     -
   * - drift rate at 0.4 V
     - 4.41 mV/ns
     - 4.54 mV/ns
   * - drift over 1 us
     - 4.41 V, past the supply
     - S_N ends at 1314.64 mV

The estimate is 0.97 of the bench's slope, so an error of a factor of 2 in the bench's time scale,
its node or its state would show. Unheld, the node would drift by the 132 mV of the limit in about
30 ns. The estimate was made with
``python -m zipfa.study estimate zipfa_fa_zipper_1 --raw RAW``, where RAW is
``build/retention/s_n_low/retention.raw`` of a copy of commit 9c21dbf with the patch applied.

Timing
~~~~~~

The figures below are read from the Liberty that ``python -m zipfa.characterise`` wrote at commit
6a6c145, for the arcs at an input slew of 0.0966 ns and a load of 23.4 fF, and for the constraints
at data and clock slews of 0.0186 ns. A delay is that of the unconditioned group, the slowest side
state. A constraint is the largest over A, B and CI and over both data edges; the largest entry of
its 3 by 3 table, at any slews, is given in brackets. The S_N figures and tables hold with 1 fF on
CO_N. S_N charges through XP11, whose gate is CO_N, so S_N is later when CO_N carries more load, and
the Liberty does not show it (design review DR21).

.. list-table::
   :header-rows: 1

   * - zipfa_fa_zipper_1
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - evaluation, CLK rise to S_N rise
     - 763 ps
     - 1093 ps
     - 486 ps
   * - evaluation, CLK rise to CO_N fall
     - 301 ps
     - 474 ps
     - 215 ps
   * - precharge, CLK fall and CLK_N rise to S_N fall
     - 238 ps
     - 379 ps
     - 169 ps
   * - precharge, CLK fall to CO_N rise
     - 292 ps
     - 436 ps
     - 198 ps
   * - data in evaluation, to S_N rise
     - 724 ps
     - 1037 ps
     - 458 ps
   * - data in evaluation, to CO_N fall
     - 281 ps
     - 440 ps
     - 211 ps
   * - setup to CLK rise
     - -54 ps (28 ps)
     - -81 ps (-81 ps)
     - -40 ps (244 ps)
   * - hold to CLK rise
     - 1440 ps (2489 ps)
     - 2120 ps (3342 ps)
     - 919 ps (1916 ps)
   * - hold to CLK fall, for CO_N
     - -29 ps (161 ps)
     - -42 ps (-8 ps)
     - -21 ps (371 ps)
   * - hold to CLK_N rise, for S_N
     - -75 ps (-75 ps)
     - -110 ps (-110 ps)
     - -49 ps (48 ps)
   * - capacitance of CLK, CLK_N
     - 4.18, 2.51 fF
     - 4.08, 2.43 fF
     - 4.30, 2.63 fF
   * - capacitance of A, B, CI
     - 4.69, 4.45, 3.54 fF
     - 4.66, 4.43, 3.50 fF
     - 4.74, 4.50, 3.60 fF
   * - cell_leakage_power
     - 663 pW
     - 1416 pW
     - 2143 pW

Since the dynamic arcs take a time step that follows the output slew (doc/characterisation.rst),
the rebuilt Liberty differs from these figures by at most 1 ps and 0.01 fF.

The hold to the rise of CLK is long because S_N evaluates through five PMOS in series: an input may
leave only once S_N has risen to within 10% of the supply, since a partly charged S_N then floats
against its NMOS keeper. The evaluation phase of a clock must therefore last at least that hold,
2.12 ns at the slow corner with the smallest slews. At ss, 1.08 V and -40 C S_N evaluates more
slowly than at the slow corner, and a 2.5 ns evaluation phase with 23.4 fF on S_N gives wrong sums
there. The keepers hold the outputs for as long as CLK stays high while the inputs stay steady. The
holds to the rise of CLK hold for an evaluation phase of at most 4 ns. With a longer evaluation, an
input that changes at the hold gives a wrong output. The retention bench checks the held outputs
over 1 us at fast process, 1.32 V and 125 C. The setup is negative, as an input may still fall a
little after CLK rises before either output has moved by 10% of the supply.

zipfa_fa_multi_1
----------------

The multi-output dynamic full adder is the final schema of Section II-B of *High Speed NP-CMOS and
Multi-Output Dynamic Full Adder Cells*. One clocked network serves both sums: a carry node c is
discharged by a bridge network, and a sum node sn is discharged either onto the carry node's network
or through its own series path, following equation (4). Both outputs are static gates on these
dynamic nodes, so each pin is driven rail to rail by its own stage and neither pin is a node of the
other output's evaluating path.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in, held steady through the evaluation phase
   * - CLK
     - input
     - clock, high for evaluation
   * - CO
     - output
     - !CLK | (A&B | A&CI | B&CI)
   * - S_N
     - output
     - !(CLK & (A ^ B ^ CI))
   * - VDD, VSS
     - supply
     -

Both outputs are high while CLK is low and fall during evaluation, S_N when the sum is 1 and CO when
the carry is 0. In a ripple, CO of one bit is the CI of the next in the same polarity. The keepers
hold the outputs for as long as CLK stays high while the inputs stay steady. The holds to the rise
of CLK hold for an evaluation phase of at most 4 ns. With a longer evaluation, an input that changes
at the hold gives a wrong output. The retention bench checks the held nodes (see Retention).

Reading of the paper
~~~~~~~~~~~~~~~~~~~~

The paper's figures are not available, so the circuit is rebuilt from its text. The reading that
fits every statement of Section II-B is the following.

* The carry node is precharged high and discharged by the bridge network of its reference [9] on the
  inverted inputs, which conducts when at least two inputs are low. The node therefore holds the
  carry in its true polarity. The network itself realises the complement of the carry, which is how
  the text can say that the bridge style obtains Cout_N.
* The three input inverters that the paper adds for the inverted inputs make up its count of 21
  devices: two precharge PMOS, the foot, five bridge NMOS, three parallel and three series NMOS of
  the sum, M6 and six inverter devices.
* The sum node discharges through A, B and CI in parallel onto the carry node. When the carry
  network conducts, that path realises !Cout (A + B + CI). A, B and CI in series from the sum node
  to the foot give A B CI. Together they are equation (4), so the node holds the inverted sum.
* In the primary schema, A = B = CI = 1 opens both sum paths at once, and the carry node, which
  must stay high, is discharged through the parallel group, the sum node and the series path. This
  is the flaw that the paper describes, with Cout read as 0 instead of 1.
* M6 is a PMOS whose gate is tied to its drain, the paper's "either off or in saturation". It
  conducts only from the sum node toward the carry node, so the sneak path of A = B = CI = 1 is
  blocked, and every discharge of the sum node through it stops near the PMOS threshold. In its
  final position M6 sits between the sum node and the parallel group (node x).

Output stages and keepers
~~~~~~~~~~~~~~~~~~~~~~~~~

A discharge through M6 stops near the PMOS threshold (0.34 to 0.58 V over the bench's points), so
the sum node cannot drive a pin. The cell reads x as well. x has its own precharge PMOS, so it
starts every evaluation at VDD and falls to VSS through the parallel group and the bridge in exactly
the three states that discharge the sum node through M6. A NAND of sn and x therefore rises when
the sum is 1, whether the discharge went through the series stack (sn falls to VSS) or through M6
(x falls to VSS), and the weak M6 low is never read. The NAND's output sb drives the keepers of sn
and x and an inverter that drives S_N. An inverter on c gives cb, which drives the keeper of c and
an inverter that drives CO. The keepers take their gates from sb and cb, never from a pin, so the
load on one pin cannot slow the other output through a keeper.

With x precharged by its own device, M6 no longer has to charge x during precharge, and x shares no
charge with the sum node or the carry node when evaluation starts. Every held node relies on a
switching point that it must stay above: sn and x on the NAND's and c on its inverter's. The
restoring bench below measures these margins on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Between
     - W / L (um)
   * - XP1, XN1 to XP3, XN3
     - A, B, CI
     - input inverters to an, bn, cn
     - 0.3 / 0.13, 0.3 / 0.13
   * - XP4, XP5, XP6
     - CLK
     - VDD to c, sn and x (precharge)
     - 0.3 / 0.13
   * - XN4
     - CLK
     - f to VSS (foot)
     - 0.7 / 0.13
   * - XN5 to XN9
     - an, bn, cn, bn, an
     - c to p, c to q, p to q, p to f, q to f (bridge)
     - 0.7 / 0.13
   * - XM6
     - x
     - sn to x (M6)
     - 0.3 / 0.13
   * - XN10 to XN12
     - A, B, CI
     - x to c (parallel group)
     - 0.7 / 0.13
   * - XN13 to XN15
     - A, B, CI
     - sn to s1 to s2 to f (series stack)
     - 0.7 / 0.13
   * - XN16, XP7
     - c
     - inverter to cb
     - 0.3 / 0.13, 0.3 / 0.13
   * - XP8
     - cb
     - VDD to c (keeper)
     - 0.3 / 1
   * - XN17, XP9
     - cb
     - inverter to CO
     - 0.7 / 0.13, 0.7 / 0.13
   * - XN18, XN19, XP10, XP11
     - x, sn
     - NAND to sb
     - 0.3 / 0.13
   * - XP12, XP13
     - sb
     - VDD to sn and to x (keepers)
     - 0.15 / 0.5
   * - XN20, XP14
     - sb
     - inverter to S_N
     - 0.7 / 0.13, 0.7 / 0.13

The cell has the paper's 21 devices and 14 more: the precharge PMOS of x, the NAND, three keepers,
the inverter on c and the two output inverters. The PCell parameters are wn (bridge, parallel and
series NMOS and the foot), wn_inv and wp_inv (input inverters), wp_pre (the three precharge PMOS),
wm6, wn_sense and wp_sense (the NAND and the inverter on c), wn_out and wp_out (both output
inverters), keeper_w and keeper_l (the keepers of sn and x) and carry_keeper_w and carry_keeper_l.
The network NMOS are 0.7 um wide, within the 0.69 to 0.70 um that the layout holds (see Layout), and
M6 is 0.3 um, because the cell no longer waits for it. In schematic runs of the restoring bench at ss,
1.08 V and 125 C, shortening the keepers of sn and x from 1 um to 0.5 um and that of c from 2 um to
1 um cut the energy a cycle at the study's load from 34.5 to 32.1 fJ and the S_N evaluation at
23.4 fF from 0.891 to 0.851 ns, as the shorter keepers load sb and cb less. Those were one-off runs
at the network width of 0.6 um that the schematic then had.

Candidates
~~~~~~~~~~

Four restoring stages were tried in one-off schematic runs while the cell was sized, each with the
restoring bench's stimulus (65 states at 200 MHz from kit drivers) at ss, 1.08 V and 125 C with
23.4 fF on each output. They were derived from the schematic of commit b9af9f4 and are not kept in
the repository, so ``make restore`` does not repeat them.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sum output
     - Result
   * - first drawing (commit b9af9f4)
     - the sum node itself, with a high-switching inverter that drives its keeper and a restoring
       NMOS
     - S_N within 10% of VSS about 3 ns after the CLK rise, and a held S_N of 1058 mV at the end of
       evaluation on the extracted cell (design review DR16)
   * - output inverter
     - an inverter on the sum node drives the pin, its keeper and a restoring NMOS
     - the sum node stalls at 0.50 to 0.55 V with the keeper on, next to the inverter's switching
       point, and S rose to 90% of VDD 2.16 ns after the CLK rise
   * - x-sensing pull-down
     - x precharged; an inverter on x drives x's keeper and a pull-down from the sum node to VSS,
       and an inverter on the sum node drives the pin
     - 0.84 ns to 90% of VDD, 62.1 fJ a cycle
   * - NAND on the pin
     - x precharged; a NAND of the sum node and x drives the pin and the keepers of both
     - 0.86 ns and 57.5 fJ a cycle, but the keepers' gates on the pins made the sum's delay follow
       the carry pin's load: 10.9% between CO_N at 1 fF and 300 fF
   * - chosen
     - x precharged; a small NAND of the sum node and x drives the keepers and an output inverter
     - 0.89 ns to 10% of VSS on the schematic and 0.11% between CO at 1 fF and 300 fF
       (``python -m zipfa.restore --netlist cells/zipfa_fa_multi_1.spice`` at commit a4901da);
       the extracted figures are in the next section

The first three candidates drove pins of the other polarity (S and CO_N), and the energy figures
of the trials were taken with other device widths than the cell's, so they compare the candidates
with each other only. The x-sensing pull-down has no margin problem here, because x is precharged
to VDD by its own device rather than to VDD less a threshold through M6, but it costs an inverter
and a pull-down more than the NAND and discharges the sum node fully in every M6 state. The NAND
reads x directly and leaves the sum node at the M6 low. The small NAND and inverter in front of
each output cost about 2 fJ a cycle and keep the keepers off the pins.

Restoring bench
~~~~~~~~~~~~~~~

``python -m zipfa.restore`` (``make restore``, part of ``make test``) runs the extracted netlist by
default and the schematic with ``--netlist cells/zipfa_fa_multi_1.spice``. Each run is a sequence
of 65 input states at 200 MHz in which every state follows every state once. CLK comes from a kit
sg13g2_buf_4 and each input from a kit sg13g2_buf_1, all on their own supply, and the inputs change
625 ps after the CLK fall. The transient takes at most a 10 ps step. Each output carries one of four
loads.

.. list-table::
   :header-rows: 1

   * - Load
     - On each output
   * - 1f
     - 1 fF
   * - inv
     - one kit sg13g2_inv_1
   * - 23.4f
     - 23.4 fF
   * - study
     - one kit sg13g2_inv_1 and the CI input of a second copy of the cell, as the study loads it

The eight main points are tt at 25 C, ss at 125 C and ff at -40 C, each at its corner supply and at
1.0 V and 1.2 V, and each runs all four loads. The margin sweep adds every other process (tt, ss,
ff, sf and fs) and temperature (-40, 25 and 125 C) at 1.0 V and 1.2 V, 24 points with the study's
load and a shorter sequence that holds every state after 000 and 000 after every state. State 000
is the one in which c falls while sn and x must hold, and it leaves the inner nodes of the bridge
discharged for the held c that follows. At the slow corner two more runs put 23.4 fF on one output
and 1 fF or 300 fF (the Liberty's max_capacitance) on the other.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
     - Limit
   * - evaluation
     - from the 50% crossing of CLK at the cell's pin to the output within 10% of VSS, latest over
       every cycle in which the output falls
     - S_N at most 1.25 ns at ss, 1.08 V, 125 C with 23.4 fF
   * - precharge
     - from the CLK fall to the output back within 10% of VDD, latest over the same cycles
     - at most 2.5 ns
   * - end level
     - each output at the CLK fall, against the level that its function gives
     - within 10% of its rail in every cycle
   * - droop
     - VDD less the lowest level of an output that holds high through an evaluation
     - at most 108 mV
   * - held node
     - lowest level of sn, x and c in the cycles in which each must stay high
     - its switching-point margin below
   * - recovery
     - sn, x and c at the next CLK rise after a cycle that discharged them
     - at least 90% of VDD
   * - switching point
     - input of the NAND (for sn and for x, the other input at VDD) or of the inverter on c at which
       its output falls through half the supply, in a DC sweep of the schematic's devices at 1 mV
       steps
     -
   * - margin
     - held node less its switching point, at the study's load
     - at least 100 mV
   * - load spread
     - largest change of an output's 50% delay in any cycle between 1 fF and 300 fF on the other
       output
     - at most 5%
   * - M6 low
     - sn at the CLK fall in the three states that discharge it through M6
     - reported
   * - energy
     - charge drawn from the cell's own supply over the 64 measured cycles, times the supply, per
       cycle
     - reported

The cell relies on no switching point other than these three, as no node that a gate reads stalls
between the rails: x and c fall to VSS through NMOS, sn falls to VSS through the series stack in
state 111, and its M6 low in the other three states is read only while x is low. The bench fails on
a missed limit, a run that fails, a raw file that is missing, cut or garbled, and a wrong output
level at the end of any evaluation.

Every evaluation time and every held low level of the outputs is measured a second time by
ngspice's ``meas`` in the same run, between the same CLK crossings, and the two must agree within
1 ps and 1 mV. Both methods read the same time points, so they agree to rounding. The check catches
a swapped edge, a wrong level or a wrong cycle. ``tests/test_restore.py`` checks the interpolation
and the energy against synthetic waveforms whose figures are known in closed form, such as a ramp
that crosses 10% of VDD 0.8 ns after the clock and a constant 10 uA that gives 60 fJ in a 5 ns
cycle.

The figures below were made by ``python -m zipfa.restore --jobs 8`` on the extracted netlist at
commit b0e61fd, which passed every limit at all 32 points. The first table gives the latest
evaluation and precharge of any cycle at each load, in ns from the CLK crossing at the cell's pin,
and the second the figures at the study's load.

.. list-table::
   :header-rows: 1

   * - Point
     - S_N evaluation at 1 fF, inv_1, 23.4 fF, study (ns)
     - CO evaluation at 23.4 fF (ns)
     - S_N, CO precharge at 23.4 fF (ns)
   * - tt, 1.00 V, 25 C
     - 0.873, 0.913, 1.071, 0.957
     - 0.922
     - 0.818, 0.867
   * - tt, 1.20 V, 25 C
     - 0.522, 0.550, 0.657, 0.580
     - 0.573
     - 0.546, 0.587
   * - ss, 1.00 V, 125 C
     - 1.078, 1.128, 1.338, 1.185
     - 1.161
     - 1.056, 1.119
   * - ss, 1.08 V, 125 C
     - 0.862, 0.904, 1.082, 0.953
     - 0.943
     - 0.880, 0.939
   * - ss, 1.20 V, 125 C
     - 0.658, 0.692, 0.839, 0.732
     - 0.734
     - 0.708, 0.760
   * - ff, 1.00 V, -40 C
     - 0.715, 0.749, 0.874, 0.785
     - 0.740
     - 0.613, 0.643
   * - ff, 1.20 V, -40 C
     - 0.433, 0.456, 0.542, 0.482
     - 0.466
     - 0.415, 0.440
   * - ff, 1.32 V, -40 C
     - 0.350, 0.370, 0.443, 0.391
     - 0.383
     - 0.350, 0.373

.. list-table::
   :header-rows: 1

   * - Point
     - S_N, CO droop (mV)
     - lowest sn, x, c (V)
     - margins of sn, x, c (mV)
     - M6 low (V)
     - energy (fJ)
   * - tt, 1.00 V, 25 C
     - 26.4, 26.1
     - 0.983, 0.941, 0.992
     - 488.9, 447.3, 500.8
     - 0.467
     - 35.68
   * - tt, 1.20 V, 25 C
     - 35.9, 35.6
     - 1.172, 1.130, 1.187
     - 588.1, 543.7, 607.0
     - 0.481
     - 52.09
   * - ss, 1.00 V, 125 C
     - 24.8, 24.6
     - 0.978, 0.939, 0.990
     - 484.7, 446.2, 499.3
     - 0.482
     - 35.21
   * - ss, 1.08 V, 125 C
     - 28.7, 28.5
     - 1.062, 1.015, 1.071
     - 533.0, 484.9, 545.2
     - 0.481
     - 41.34
   * - ss, 1.20 V, 125 C
     - 34.4, 34.2
     - 1.175, 1.129, 1.188
     - 592.0, 543.6, 609.4
     - 0.489
     - 51.53
   * - ff, 1.00 V, -40 C
     - 26.1, 25.9
     - 0.975, 0.945, 0.989
     - 479.6, 448.7, 496.0
     - 0.437
     - 36.60
   * - ff, 1.20 V, -40 C
     - 36.6, 36.3
     - 1.170, 1.135, 1.186
     - 583.9, 544.7, 603.8
     - 0.455
     - 53.29
   * - ff, 1.32 V, -40 C
     - 41.9, 41.5
     - 1.297, 1.250, 1.310
     - 658.6, 603.2, 675.2
     - 0.479
     - 64.99

The droop of the held outputs is the kick that the CI input of the second copy gives back when that
copy evaluates; with an inverter or a capacitor as the only load it stays below 1.4 mV. The least
margins over all 32 points, the margin sweep included, are 441.1 mV for sn (sf, 1.0 V, 125 C),
415.0 mV for x (sf, 1.0 V, 25 C) and 460.1 mV for c (sf, 1.0 V, 125 C), and the M6 low lies between
0.336 and 0.577 V. At the slow corner the S_N delay at 23.4 fF moves by 0.13% between 1 fF and
300 fF on CO, and the CO delay by 0.01% between the same loads on S_N, against the limit of 5%.
S_N misses 1.25 ns only at ss, 1.0 V and 125 C (1.338 ns at 23.4 fF), where the limit does not
apply, and it still ends every evaluation at VSS there. The energy is the cell's own supply alone;
the study adds the energy drawn through the inputs and the clock.

The bench makes 60 ngspice runs and 32 DC sweeps, which took 3 min 46 s on 8 cores (28 min 46 s of
CPU time) in that run.

Retention
~~~~~~~~~

The cell is held in evaluation by the retention bench of the Zipper cell, with the same settings.
Signoff runs it as bench retention_multi with the command
``python -m zipfa.study retention zipfa_fa_multi_1``. Both outputs are static gates on the dynamic
nets c, sn and x, which are precharged high while CLK is low. CO is an inverter of cb, which is an
inverter of c, and S_N is an inverter of sb, the NAND of sn and x. A held-high CO therefore stays
high only while c does, and a held-high S_N only while both sn and x do. XP8 keeps c, and XP12 and
XP13 keep sn and x while sb is low.

With ``--nodes`` the bench also writes v(xdut.c), or v(xdut.sn) and v(xdut.x), to the raw file of
each level, and ``--every-state`` prints their end levels beside the output. Signoff's runs leave
the option out, because the inner nets of a faulted layout may have no name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held level
     - State (A B CI)
     - Spec row
     - Limit
   * - s_n_high_mv
     - S_N high, while XP12 and XP13 keep sn and x
     - 000
     - multi_retention_s_n_high
     - at least 1188 mV
   * - co_high_mv
     - CO high, while XP8 keeps c
     - 011
     - multi_retention_co_high
     - at least 1188 mV
   * - s_n_low_mv
     - S_N low, while x is held low through the bridge
     - 010
     - multi_retention_s_n_low
     - at most 132 mV
   * - co_low_mv
     - CO low, while the bridge holds c low
     - 010
     - multi_retention_co_low
     - at most 132 mV

The rows are judged at fast_1p32V_m40C with the temperature set to 125 C. Both held lows are
printed at a few tens of uV, so the bench lists them in ``as_printed``.

Each level is taken in the state that leaks its dynamic net most. For a held high that is the
widest off NMOS that stands alone between the net and a low net, and for a held low the widest off
PMOS that feeds the net. S_N is held high when the sum is 0. In 011, 101 and 110 both x and c are
high, and sn has one lone off NMOS of the series stack (0.7 um) against the foot. In 000 the bridge
discharges c, so XN10, XN11 and XN12 (2.1 um) each stand alone between x and c, while sn has the
whole off stack in series. CO is held high when the carry is 1. In 011 XN5 and XN9 are on, so XN6,
XN7 and XN8 (2.1 um) each stand alone between c and the foot. 101 is the mirror image, with XN5,
XN7 and XN9. In 110 and 111 every path through the bridge passes two off NMOS, and in 111 x, which
follows c, meets only the off M6 (0.3 um) toward the discharged sn. 011 and 101 give the same clean
level, and 011 is used, as it drifts further without keepers.

S_N is held low when the sum is 1. In 111 the series stack holds sn low against XP5, XP12 and M6
(0.75 um). In the states with one input high x is held low through one parallel NMOS onto c,
against XP6 and XP13 and, through M6, which conducts from sn, against XP5 and XP12 (0.9 um in all).
The bridge holds c through three NMOS in series in 010 and 100 and through two parallel pairs in
001, and 010 leaves x the highest. CO is held low when at most one input is high. In 000 only XP4
and XP8 (0.6 um) feed c, and in 001, 010 and 100 the off PMOS on x and sn feed it as well (1.5 um).
The bridge is again weakest in 010 and 100, and 010 is used.

``--every-state --nodes`` confirms the choice on the extracted netlist at ff, 1.32 V and 125 C.
The second column is the same run on the extracted netlist of the layout with
``tests/faults/multi_keeper_removed.patch`` applied to a copy of the tree. Each entry gives the
output and, in parentheses, the nets behind it, all in mV.

.. list-table::
   :header-rows: 1

   * - Output, state
     - Held
     - Clean cell
     - Without keepers
   * - S_N 000 (bench)
     - high
     - 1319.990 (sn 1319.972, x 1319.456)
     - 85.361 (sn 829.864, x 705.481)
   * - S_N 011
     - high
     - 1319.990 (sn 1319.818, x 1319.996)
     - 1319.897 (sn 864.783, x 829.650)
   * - S_N 101
     - high
     - 1319.990 (sn 1319.836, x 1319.996)
     - 1319.933 (sn 884.678, x 843.559)
   * - S_N 110
     - high
     - 1319.990 (sn 1319.839, x 1319.996)
     - 1319.990 (sn 1185.933, x 1267.797)
   * - S_N 001
     - low
     - 0.033 (sn 213.746, x 0.042)
     - 0.004 (sn 209.228, x 0.053)
   * - S_N 010 (bench)
     - low
     - 0.007 (sn 215.078, x 0.088)
     - 0.041 (sn 210.702, x 0.075)
   * - S_N 100
     - low
     - 0.011 (sn 214.404, x 0.087)
     - 0.041 (sn 209.958, x 0.075)
   * - S_N 111
     - low
     - 0.010 (sn 0.028, x 1224.619)
     - 0.045 (sn 0.050, x 1196.398)
   * - CO 011 (bench)
     - high
     - 1319.990 (c 1319.466)
     - 1319.982 (c 829.588)
   * - CO 101
     - high
     - 1319.990 (c 1319.466)
     - 1319.983 (c 843.484)
   * - CO 110
     - high
     - 1319.990 (c 1319.913)
     - 1319.990 (c 1256.062)
   * - CO 111
     - high
     - 1319.990 (c 1319.875)
     - 1319.990 (c 1213.177)
   * - CO 000
     - low
     - -0.018 (c 0.035)
     - 0.001 (c 0.029)
   * - CO 001
     - low
     - 0.011 (c 0.025)
     - 0.037 (c 0.041)
   * - CO 010 (bench)
     - low
     - 0.026 (c 0.079)
     - 0.016 (c 0.070)
   * - CO 100
     - low
     - 0.034 (c 0.077)
     - 0.013 (c 0.071)

The static gates hold every output within 0.04 mV of its rail in the clean cell, so the drift shows
on the nets. Without keepers x falls to 705 mV in 000 and sn follows it through M6 to 830 mV, so sb
rises and S_N falls to 85 mV. c falls to 830 mV in 011 and to 843 mV in 101, but cb has not
switched and CO stays high. The keepers are off while a level is held low, and the held-low pins
stay within 0.05 mV of VSS in every state of both runs. Without keepers only
multi_retention_s_n_high fails, and the [[fault]] multi_keeper_removed must fail it.

The drift of x in state 000 is estimated as for the Zipper cell.
``python -m zipfa.study estimate zipfa_fa_multi_1`` leaves out the devices gated by sb or cb that
drive c, sn or x (XP8, XP12 and XP13), adds x to the ports of the copy and forces it to 1.2 V with
CLK high. x passes 1.2 V some 70 ns into the hold, after the step that the CLK edge couples onto it
has leaked away, and sn is then about 60 mV above x, so M6 is off and x is counted alone. With
``--raw`` the command reads v(xdut.x) from a run of the bench with ``--nodes`` on the cell without
keepers, and gives its slope over 1 ns either side of the point where x falls through 1200 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Estimate
     - Bench without keepers
   * - leak out of x at 1.2 V
     - 9.53 nA
     -
   * - node capacitance
     - 7.00 fF (2.89 fF wiring, 4.12 fF devices)
     -
   * - drift rate at 1.2 V
     - -1.36 mV/ns
     - -1.17 mV/ns
   * - drift over 1 us
     - -1.36 V, past the supply
     - x ends at 705 mV

The estimate is 1.16 of the bench's slope, so an error of a factor of 2 in the bench's time scale,
its node or its state would show. Of the difference, part is sn, which follows x through M6 as x
falls and counts in part with it. On the schematic, where x has no wiring, the estimate was 1.07 of
the bench's slope (commit e0e3738).

The figures of this section were made at commit b0e61fd on the extracted netlist with
``python -m zipfa.study retention zipfa_fa_multi_1`` (with and without
``--every-state --nodes``, and with ``--netlist`` on the extracted netlist of the patched copy) and
``python -m zipfa.study estimate zipfa_fa_multi_1 --raw RAW``, where RAW is
``s_n_high/retention.raw`` of the bench run with ``--nodes`` on the patched copy.

Layout
~~~~~~

The cell is drawn by the PCell ``fa_multi`` on the column plan, 41 sites wide (19.68 by 7.56 um,
148.78 um2), with no Metal2. The bottom row holds the bridge network, the input inverters, the
series stack with the foot, and the precharge PMOS of c and sn. The top row holds the carry output
stage at the left (the CO inverter, the inverter on c and the keeper of c), the parallel group over
the series stack, and the sum output stage at the right (the precharge of x, the keeper of x, M6,
the keeper of sn, the NAND and the S_N inverter). Devices narrower than their strip sit on its rail
side.

.. list-table::
   :header-rows: 1

   * - Net
     - How it crosses between the rows
   * - c
     - twice, on the GatPoly column co beside the bridge and on cj beside the parallel group; in the
       top row it runs at the lowest channel level from co to the parallel group and from there to
       cj, and in the bottom row from cj to the precharge PMOS at the height of its contacts
   * - sn
     - on the gate column of the NAND's sn input, which reaches down into the bottom channel, where
       sn runs from the series stack past the precharge PMOS
   * - CLK
     - on the second clock column, which gates the precharge of c in the bottom row and that of x
       in the top row
   * - A, B, CI
     - on the columns of the series stack and the parallel group; the input inverters are joined to
       them by links in the top row, as in the first drawing

The carry node never runs beside sn or x: in the top row it ends at cj, left of the sum output
stage, and the only stretch that it shares with x is the parallel group, where their two contact
lanes pass each other. The NAND's sb contact in the PMOS strip drops to the sb level on a GatPoly
jumper under the sn track. A contact beside a gate narrower than its pad (the keepers) stands
0.03 um further from the gate, so that the pad keeps rule Gat.d from the poly.

The coupling budget of the drawing is 0.5 fF from c to sn and from c to x. The extracted netlist
(``signoff extract``) holds the values below; the first drawing had 1.67 fF from the carry node to
S_N and 1.38 fF to x.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - c to sn
     - 0.022 fF
   * - c to x
     - 0.459 fF
   * - x to sn
     - 0.493 fF
   * - x to sb
     - 0.910 fF
   * - sn to sb
     - 0.364 fF
   * - c to cb
     - 0.550 fF
   * - wiring of c, x, sn, sb, cb
     - 3.90, 2.88, 2.51, 2.59, 1.63 fF
   * - wiring of the cell
     - 22.02 fF

Every width has a range that the plan holds, and the PCell refuses others. Each end of each range,
with the other widths at their defaults, and all widths at their least and at their greatest,
passed the kit's KLayout DRC deck (``run_drc.py --no_density``) in a one-off run that is not kept
as a test.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range (um)
   * - wn
     - 0.69 to 0.70
   * - wn_inv
     - 0.30 to 0.44
   * - wp_inv
     - 0.30 to 0.46
   * - wp_pre
     - 0.30 to 0.52
   * - wm6, wp_sense
     - 0.30 to 0.66
   * - wn_sense, wn_out
     - 0.30 to 0.70
   * - wp_out
     - 0.30 to 0.98
   * - keeper_w, carry_keeper_w
     - 0.15 to 0.30

wn is held to 0.70 um by the lowest channel level of the top row, which the parallel group shares
with the pickups of the sum output stage, and to 0.69 um by the two contact lanes of the bridge.

The [[fault]] cut_multi_node leaves out the Metal1 lane of the bridge node p and must fail lvs.
The [[fault]] multi_m6_removed replaces M6 by a short, the paper's primary schema: node x is joined
to sn in the schematic, and a Metal1 track joins M6's x and sn contacts in the PCell, so drc and lvs
still pass and logic must fail on CO at A = B = CI = 1. ``tests/test_multi.py`` simulates the
patched schematic in every input state and finds CO wrong at A = B = CI = 1 only. The [[fault]]
multi_keeper_removed leaves the three keepers out of the schematic and the PCell and must fail
multi_retention_s_n_high (see Retention).

Timing
~~~~~~

The cell is characterised by the dynamic characteriser as the Zipper cell is, with the clock CLK
and no complement: 8 clock arcs (S_N in the four states with an odd sum, CO in the four without a
carry), 18 evaluation arcs (12 to S_N, of both input edges, and 6 to CO, of falling inputs), 3
capacitance probes, a leakage run of 16 states and 12 constraint experiments (setup and hold to the
rise of CLK and a hold to its fall for each input edge). Both outputs are precharged high, so every
hold to the end of evaluation is to the fall of CLK.

The figures below are read from the Liberty that ``python -m zipfa.characterise`` wrote at commit
b0e61fd, for the arcs at an input slew of 0.0966 ns and a load of 23.4 fF, and for the
constraints at data and clock slews of 0.0186 ns. A delay is that of the unconditioned group, the
slowest side state. A constraint is the largest over A, B and CI and over both data edges; the
largest entry of its 3 by 3 table, at any slews, is given in brackets.

.. list-table::
   :header-rows: 1

   * - zipfa_fa_multi_1
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - evaluation, CLK rise to S_N fall
     - 625 ps
     - 1014 ps
     - 421 ps
   * - evaluation, CLK rise to CO fall
     - 543 ps
     - 879 ps
     - 363 ps
   * - precharge, CLK fall to S_N rise
     - 432 ps
     - 684 ps
     - 288 ps
   * - precharge, CLK fall to CO rise
     - 475 ps
     - 747 ps
     - 313 ps
   * - data in evaluation, to S_N fall
     - 680 ps
     - 1077 ps
     - 467 ps
   * - data in evaluation, to CO fall
     - 600 ps
     - 945 ps
     - 410 ps
   * - setup to CLK rise
     - -103 ps (-103 ps)
     - -162 ps (-162 ps)
     - -73 ps (-73 ps)
   * - hold to CLK rise
     - 390 ps (1519 ps)
     - 620 ps (2052 ps)
     - 279 ps (1114 ps)
   * - hold to CLK fall
     - -137 ps (-126 ps)
     - -225 ps (-217 ps)
     - -91 ps (-91 ps)
   * - capacitance of CLK
     - 2.90 fF
     - 2.78 fF
     - 3.03 fF
   * - capacitance of A, B, CI
     - 4.01, 4.20, 4.19 fF
     - 3.96, 4.14, 4.13 fF
     - 4.05, 4.27, 4.23 fF
   * - cell_leakage_power
     - 291 pW
     - 1066 pW
     - 672 pW

The hold to the rise of CLK is the time that an input must stay for both outputs to evaluate through
the sum NAND and the output inverters, 0.62 ns at the slow corner with the smallest slews, against
2.12 ns for the Zipper cell. The keepers hold the outputs for as long as CLK stays high while the
inputs stay steady. The holds to the rise of CLK hold for an evaluation phase of at most 4 ns. With
a longer evaluation, an input that changes at the hold gives a wrong output.

signoff's arcs check does not simulate the setup and hold items of a dynamic cell, so
``tests/test_multi_timing.py`` simulates each kind of hold again from its own decks at the fast
corner, at the smallest slews and 23.4 fF on both outputs, over every side state of the experiment:
the hold to the rise of CLK (A rising, the outputs must end evaluation within 10% of VSS) and the
hold to the fall of CLK (A falling, the held outputs must stay within 10% of VDD). The cell works
3 ps past the table's value and is disturbed 10 ps short of it. The same file simulates the clock
arc of S_N at the slow corner in its four states with CO at its max_capacitance of 0.3 pF, and the
unconditioned table lies within 2% of the slowest of them, as the S_N stage does not read the CO
pin.
