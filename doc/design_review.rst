Design review
=============

The tables hold the findings on *zipfa architecture* from *Design review of the plan* and the four
cases of a second review of the plan, with the test or run that covers each. The severity and the
fix of DR1 to DR15 are those of *Design review of the plan*, where DR11 to DR15 come from its
section Second round, a review of the plan as changed for SR1 to SR4. The severity of SR1 to SR4 is
high where a signed-off view would give a user wrong results and medium otherwise, and each fix is
the rule that the project has adopted for the case. So far the row template and zipfa_fa_cmos_1 are
built, with drc, lvs, pex, lef, original, abutment, logic, liberty and arcs passing in signoff at
the three corners, and the static ripple block of zipfa_fa_cmos_1 passes the routed check. The
Zipper cell zipfa_fa_zipper_1 is drawn with its keepers and passes drc, lvs, pex, lef, original,
abutment, logic, liberty and arcs at the three corners, with setup and holds in its Liberty and
its retention rows. The multi-output cell zipfa_fa_multi_1 is drawn with its keepers and
restoring stage and passes drc, lvs, pex, lef, original, abutment and logic, but is not
characterised yet. No clock-delayed block or study exists yet.

Review of the plan
------------------

+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| ID   | Severity | Failing case                           | Fix in the plan                          | Coverage                         |
+======+==========+========================================+==========================================+==================================+
| DR1  | high     | At the slow corner each bit of the     | The block clock is 100 MHz, and the      | Not built yet. STA of the routed |
|      |          | clock-delayed chain adds a kit delay   | chain must close within the 5 ns         | block at the slow corner and the |
|      |          | cell and an AND gate, and seven steps  | evaluation phase at the slow corner      | block bench at the slow corner   |
|      |          | take 2.6 to 3.0 ns. With a 200 MHz     | (*zipfa architecture*, Ripple block,     | with zero errors.                |
|      |          | block clock bit 7 never evaluates and  | rule 4). The 200 MHz clock stays with    |                                  |
|      |          | bit 6 is left with about 40 ps.        | the cell benches.                        |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR2  | high     | CI and CLK of each bit start from the  | Each CO_N-to-CI path is a zero-cycle     | Not built yet. The block bench   |
|      |          | same edge. OpenSTA then reports a hold | path in the SDC. The carry nets and the  | on the routed netlist at the     |
|      |          | violation on each CI, and              | clock-delay chain are                    | typical and slow corners.        |
|      |          | repair_timing buffers CI until it      | ``set_dont_touch``, and the block bench  |                                  |
|      |          | moves during evaluation. DRC and LVS   | simulates the routed netlist.            |                                  |
|      |          | of the routed block still pass.        |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR3  | high     | The capture flip-flops clocked on the  | Precharge arcs are characterised from    | Not built yet. The Liberty arcs  |
|      |          | edge that starts precharge, while the  | CLK falling, or CLK_N rising for a       | check on each dynamic cell and   |
|      |          | Liberty held only the evaluation arc   | p-stage output. Precharge starts after   | STA hold of the routed block at  |
|      |          | with a fall table. Static timing could | the capture edge and new operands arrive | the fast corner.                 |
|      |          | not see an output return to its        | later still. A fast corner is            |                                  |
|      |          | precharged level.                      | characterised for hold.                  |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR4  | high     | A discharge through the PMOS M6 of the | ``levels`` is stated for each output     | Partly built. The multi-output   |
|      |          | multi-output cell stops near the PMOS  | that misses 10% of a rail, and a vol_mv  | cell restores S_N inside the     |
|      |          | threshold, at about 0.39 to 0.47 V.    | spec row bounds it at both corners. In   | cell (doc/cells.rst, Restoring   |
|      |          | The signoff logic check then fails the | the block a kit inverter restores the    | stage), and signoff's logic      |
|      |          | clean cell and the M6 faults can never | carry of such a cell.                    | check passes on the clean cell   |
|      |          | turn a pass into a failure. In a       |                                          | at every corner with no levels   |
|      |          | ripple the weak low on the next CI     |                                          | entry. The vol_mv spec row and   |
|      |          | leaks a precharged node.               |                                          | the block bench are not built    |
|      |          |                                        |                                          | yet and stand in                 |
|      |          |                                        |                                          | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR5  | high     | Deleting M6 leaves open the path that  | The multi_m6_removed patch replaces M6   | Built for the multi-output cell. |
|      |          | it guards. CO_N then stays right at A  | by a short in the schematic and in the   | The [[fault]] multi_m6_removed   |
|      |          | = B = CI = 1, unlike the faulty        | PCell. A pytest case confirms that CO_N  | replaces M6 by a short in both   |
|      |          | primary schema of *High Speed NP-CMOS  | is wrong at A = B = CI = 1.              | the schematic and the PCell; drc |
|      |          | and Multi-Output Dynamic Full Adder    |                                          | and lvs still pass on the        |
|      |          | Cells* (Section II-B). Deleting its    |                                          | patched copy and logic fails on  |
|      |          | gate poly on shared diffusion also     |                                          | CO at A = B = CI = 1 only        |
|      |          | makes a short that only LVS would      |                                          | (doc/cells.rst, Layout).         |
|      |          | catch.                                 |                                          | tests/test_multi.py simulates    |
|      |          |                                        |                                          | the patched schematic and finds  |
|      |          |                                        |                                          | CO wrong at exactly A = B = CI = |
|      |          |                                        |                                          | 1.                               |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR6  | medium   | The second method for vol_mv was a DC  | The second method is a transient of one  | Not built yet. A pytest case     |
|      |          | operating point at A = B = CI = 1,     | precharge and one evaluation at a vector | that compares vol_mv of the      |
|      |          | where M6 is off and the dynamic node   | whose discharge passes through M6,       | bench with that transient and    |
|      |          | has no precharge history. It gave      | sampled at the sampling time of the      | with the estimate.               |
|      |          | 0.19 V against 0.45 V in a transient.  | bench, with the PMOS threshold estimate  |                                  |
|      |          |                                        | beside it.                               |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR7  | medium   | Static delays were measured from the   | Each delay starts at the 50% crossing at | Not built yet. A pytest case     |
|      |          | bench clock ahead of the sg13g2_buf_1  | the pin of the cell itself (CLK, or the  | with a synthetic waveform whose  |
|      |          | drivers, which added about 85 to 95 ps | last input to change), and the study     | driver delay is known.           |
|      |          | to each static delay and PDP. Dynamic  | table names the reference pin.           |                                  |
|      |          | delays started at the CLK pin of the   |                                          |                                  |
|      |          | cell.                                  |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR8  | high     | Full grids for all side states with a  | Only the slowest side state, found at    | Built for static cells. Every    |
|      |          | 12-step bisection need about 25,000    | the grid centre, gets the full table.    | side state has a full table      |
|      |          | ngspice runs, which take about 35 min  | Each table runs in one ngspice process   | (SR4), each table is one ngspice |
|      |          | on 8 cores against a 5 min stage.      | with ``alterparam``. Constraints use     | process stepped with alterparam, |
|      |          |                                        | 3 by 3 grids and at most 8 bisection     | and the unconditioned arc takes  |
|      |          |                                        | steps at 1 ps. The stage budget is the   | the slowest side state at each   |
|      |          |                                        | counted runs times the measured time per | grid point, because a pick at    |
|      |          |                                        | run.                                     | the grid centre failed the       |
|      |          |                                        |                                          | signoff arcs check where two     |
|      |          |                                        |                                          | states cross (fast corner, A to  |
|      |          |                                        |                                          | CO fall slew, +12% at 174 ps and |
|      |          |                                        |                                          | 1 fF). The characterisation      |
|      |          |                                        |                                          | stage of CI at commit c5ba13b    |
|      |          |                                        |                                          | made 57 runs of 2670 points in   |
|      |          |                                        |                                          | 603 s on 2 cores (0.445 s a      |
|      |          |                                        |                                          | point). Constraint grids and     |
|      |          |                                        |                                          | bisection come with the dynamic  |
|      |          |                                        |                                          | cells.                           |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR9  | high     | A transistor-level bench of the        | The block bench drives the adders from   | Not built yet. The measured      |
|      |          | registered 8-bit adder takes about     | kit buffers in place of the input        | bench times in the CI page.      |
|      |          | 11 min per run at a 10 ps step and     | flip-flops and adds 16 operand pairs,    |                                  |
|      |          | 48 min at 2 ps, beyond the 30 min run  | among them 0xFF + 0x01 in both orders.   |                                  |
|      |          | limit of signoff. With the study runs  | Every bench uses a 10 ps maximum step.   |                                  |
|      |          | the simulations exceed their stage.    |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR10 | high     | On 2 cores the stages take about four  | The CI budget has an 8-core and a 2-core | The 8-core and 2-core times of   |
|      |          | times as long as on 8, and CI cannot   | column, both measured with ``taskset``.  | the stages that exist are        |
|      |          | end within 60 min even on the          | The 2-core total stands in               | measured in the CI page. The     |
|      |          | estimates of the plan.                 | ``signoff/pending`` as an unmet figure   | 2-core total is not met yet and  |
|      |          |                                        | until it closes.                         | stands in ``signoff/pending`` as |
|      |          |                                        |                                          | an unmet figure.                 |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+

Second review
-------------

+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| ID   | Severity | Failing case                           | Rule adopted                             | Coverage                         |
+======+==========+========================================+==========================================+==================================+
| SR1  | high     | The Liberty constrains a dynamic input | Each input of a dynamic cell gets a hold | Built for the Zipper cell: A, B  |
|      |          | only around the rise of CLK, and an    | constraint to the end of evaluation (CLK | and CI have setup and hold to    |
|      |          | input that changes 1 ns into           | falling, or CLK_N rising for a p-stage   | the rise of CLK, a hold to the   |
|      |          | evaluation passes static timing. That  | output) besides its setup to the start   | fall of CLK for CO_N and a hold  |
|      |          | change discharges CO_N, which cannot   | of evaluation. The block checks both.    | to the rise of CLK_N for S_N in  |
|      |          | recover before precharge, and the user |                                          | the Liberty of all three corners |
|      |          | captures a wrong carry.                |                                          | (``python -m                     |
|      |          |                                        |                                          | zipfa.characterise`` at 6a6c145; |
|      |          |                                        |                                          | doc/characterisation.rst,        |
|      |          |                                        |                                          | Constraints). signoff reads the  |
|      |          |                                        |                                          | tables but does not simulate     |
|      |          |                                        |                                          | them, and                        |
|      |          |                                        |                                          | tests/test_constraint_check.py   |
|      |          |                                        |                                          | simulates three of them again.   |
|      |          |                                        |                                          | The clock-delayed block, whose   |
|      |          |                                        |                                          | STA would check both holds, is   |
|      |          |                                        |                                          | not built yet and stands in      |
|      |          |                                        |                                          | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| SR2  | high     | A discharge through M6 stops at about  | The outputs of the cell must reach       | Partly built. The multi-output   |
|      |          | 0.45 to 0.55 V, near the switching     | within 10% of both rails at every corner | cell passes signoff's logic      |
|      |          | point of a kit gate, and ``levels``    | without a ``levels`` exception. The low  | check at every corner with no    |
|      |          | lets signoff accept it. The block      | is restored inside the cell, for example | ``levels`` entry, its S_N being  |
|      |          | restores only the carry between bits.  | by a feedback NMOS driven by an inverter | restored inside the cell. Its    |
|      |          | A weak S_N or the CO_N of bit 7        | on the weak output. If the rebuilt cell  | Liberty and the vol_mv and       |
|      |          | therefore reaches a flip-flop, and a   | cannot meet this, the row stays open.    | voh_mv spec rows are not done    |
|      |          | kit gate in a user's design may read   | The rule replaces the ``levels``         | yet and stand in                 |
|      |          | it as a 1.                             | exception of DR4.                        | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| SR3  | high     | A precharged output floats through     | Each dynamic cell gets a retention spec  | Built for the Zipper cell: the   |
|      |          | evaluation, yet no bench holds it      | row for a 1 µs evaluation with the clock | retention bench holds it in      |
|      |          | longer than 5 ns and no run combines   | stopped low at fast process, 1.32 V and  | evaluation for 1 us at ff, 1.32  |
|      |          | fast process with 125 C. With the      | 125 C, for outputs held high and held    | V and 125 C, and spec rows       |
|      |          | clock stopped low for 1 µs, a 3 fF     | low. A cell that fails it gets a keeper. | zipper_retention_co_n_high and   |
|      |          | node with 10 nA of leakage loses 0.6 V | The cell documentation states the        | zipper_retention_s_n_low bound   |
|      |          | in 180 ns and the next edge captures a | maximum evaluation time.                 | the held levels (doc/cells.rst,  |
|      |          | wrong sum. No view states a maximum    |                                          | Retention), passing in the CI    |
|      |          | evaluation time.                       |                                          | run of 3f9c4e6. doc/cells.rst,   |
|      |          |                                        |                                          | Timing, states the least         |
|      |          |                                        |                                          | evaluation phase (the hold to    |
|      |          |                                        |                                          | the rise of CLK) and that the    |
|      |          |                                        |                                          | keepers hold the outputs with no |
|      |          |                                        |                                          | upper bound. The multi-output    |
|      |          |                                        |                                          | and 1.2 V rows stand in          |
|      |          |                                        |                                          | ``signoff/pending`` until their  |
|      |          |                                        |                                          | cells and the study bench exist. |
|      |          |                                        |                                          | The misses table is not written  |
|      |          |                                        |                                          | yet.                             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| SR4  | high     | Each static arc has a full table only  | Static arcs whose delay depends on the   | Built for static cells. Every    |
|      |          | for its slowest side state, and the    | side state get Liberty ``when``          | side state of every static arc   |
|      |          | fast-corner Liberty made this way is   | conditions for the fastest and the       | has a when table at each corner, |
|      |          | used for hold. Where the fastest state | slowest state of each output edge, in    | so hold at the fast corner sees  |
|      |          | is much quicker, static timing reports | both senses of S, so hold at the fast    | the fastest state, and the       |
|      |          | positive hold slack on a path that     | corner uses the true minimum delay. The  | signoff arcs check passes them   |
|      |          | fails when the side inputs select that | rule extends the side-state rule of DR8. | for zipfa_fa_cmos_1 at the three |
|      |          | state.                                 |                                          | corners (commit c5ba13b). make   |
|      |          |                                        |                                          | sta fails on negative setup or   |
|      |          |                                        |                                          | hold slack of the routed block   |
|      |          |                                        |                                          | at any corner. Its fast-corner   |
|      |          |                                        |                                          | hold path takes the B to S fall  |
|      |          |                                        |                                          | table of the fastest side state, |
|      |          |                                        |                                          | 0.065 ns against 0.112 ns for    |
|      |          |                                        |                                          | the slowest, which a pytest case |
|      |          |                                        |                                          | recomputes from the Liberty      |
|      |          |                                        |                                          | (commit aa8cc95).                |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+

Review of the changed plan
--------------------------

+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| ID   | Severity | Failing case                           | Fix in the plan                          | Coverage                         |
+======+==========+========================================+==========================================+==================================+
| DR11 | high     | At the slow corner a keeper PMOS that  | The restoring stage is designed in a     | Partly built. The restoring      |
|      |          | is on while CO_N of the multi-output   | schematic bench before it is drawn. Its  | bench (``python -m               |
|      |          | cell falls through M6 raises the stall | switching point must exceed the stall    | zipfa.restore``, in ``make       |
|      |          | level to 0.51 to 0.75 V. An inverter   | level with the keeper in place, by a     | test``) runs the schematic at    |
|      |          | cannot switch above VDD minus the PMOS | stated margin, at every corner and at    | every process at its corner      |
|      |          | threshold (about 0.73 V), and a        | 1.0 V and 1.2 V. Where no such window    | supply, 1.0 V and 1.2 V, and the |
|      |          | strongly skewed one switches at about  | exists, the keeper PMOS is made          | least margin is 85.4 mV at ff    |
|      |          | 0.63 V. CO_N can therefore stall near  | conditional.                             | and 1.0 V (commit bd9ae4a,       |
|      |          | 0.6 V with a wrong carry.              |                                          | doc/cells.rst). In this reading  |
|      |          |                                        |                                          | of the paper M6 discharges S_N,  |
|      |          |                                        |                                          | not CO_N. The vol_mv rows and    |
|      |          |                                        |                                          | the multi_restore_removed fault  |
|      |          |                                        |                                          | are not built yet and stand in   |
|      |          |                                        |                                          | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR12 | high     | A blanket                              | The zero-cycle path is restricted to the | Not built yet and listed in      |
|      |          | ``set_multicycle_path 0 -setup`` on    | evaluating edge. Bit 0 takes its CLK     | ``signoff/pending``. The static  |
|      |          | the CO_N-to-CI paths also moves the    | through the same AND gate as the other   | ripple block exists (*Ripple     |
|      |          | precharge edge. OpenSTA then reports   | bits. The CI hold margin at the fast     | block*), but the clock-delayed   |
|      |          | about -5 ns of setup slack on a rising | corner is stated and checked on the      | block of the dynamic cells does  |
|      |          | CI, and the hold to the end of         | routed block.                            | not. STA of the routed block     |
|      |          | evaluation can never fail in STA. At   |                                          | with the restricted SDC (setup   |
|      |          | the fast corner the CLK of bit 0 (EN   |                                          | at the slow corner, hold at the  |
|      |          | itself) falls 40 to 100 ps before that |                                          | fast corner) and the block bench |
|      |          | of bit 1, and CI of bit 1 rises while  |                                          | at the typical and slow corners. |
|      |          | bit 1 still evaluates.                 |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR13 | high     | A cell that fails the 200 MHz          | The functional rows at 0.8 V and 1.0 V   | The sweep rows of the signoff    |
|      |          | functional row at 0.8 V stays in       | are ``stretch = true``, and the study    | limits, a functional row for     |
|      |          | ``signoff/pending`` for good. The      | prints their misses table from           | every cell at 0.8 V, 1.0 V and   |
|      |          | library, the best cell included, then  | report.json. The row at 1.2 V gates.     | 1.2 V at 200 MHz at the typical  |
|      |          | never reaches SIGNOFF PASS, although   |                                          | and slow process corners. The    |
|      |          | the specification asks only for a pass |                                          | 1.2 V rows stand in              |
|      |          | or fail at each supply.                |                                          | ``signoff/pending`` until the    |
|      |          |                                        |                                          | study bench exists. The misses   |
|      |          |                                        |                                          | table is not written yet.        |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR14 | medium   | Retention was judged by the logic      | The retention bench reports the output   | Built for the Zipper cell. Its   |
|      |          | value. Without its keeper a held-low   | levels at the end of the hold against    | retention rows bound the end     |
|      |          | node of the multi-output cell sits at  | the 10% limits of vol_mv and voh_mv,     | levels by the 10% limits in the  |
|      |          | the M6 low (0.35 to 0.45 V), which     | each in the input state that leaks that  | leakiest state of each held      |
|      |          | still reads 0. A held-high node is     | level most.                              | level, and the fault             |
|      |          | held up by the off precharge PMOS,     |                                          | zipper_keeper_removed fails      |
|      |          | since an off PMOS leaks about twice as |                                          | zipper_retention_s_n_low (S_N    |
|      |          | much per µm as an off NMOS. The        |                                          | ends at 1314.6 mV), caught in    |
|      |          | keeper_removed faults could not fail.  |                                          | the CI run of 3f9c4e6. The       |
|      |          |                                        |                                          | multi-output and NP-CMOS cells   |
|      |          |                                        |                                          | and their faults are not built   |
|      |          |                                        |                                          | yet and stay in signoff/pending. |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR15 | medium   | In the study bench at the typical      | Inputs change 625 ps after CLK falls at  | Partly built. The hold to the    |
|      |          | corner, data from a buf_1 reaches the  | the cell. The hold to the rise of CLK_N  | rise of CLK_N is characterised   |
|      |          | cell 4 to 8 ps before its CLK from a   | is characterised for p-stage inputs with | for the Zipper cell with CLK_N   |
|      |          | buf_4 falls, and CLK_N from an inv_2   | CLK_N from a kit inverter. Setup and     | from a kit sg13g2_inv_1 on CLK,  |
|      |          | rises 25 to 35 ps later still. Inputs  | hold to the evaluation edge stay beside  | beside setup and hold to the     |
|      |          | move inside evaluation in every cycle, | the hold to the end of evaluation.       | rise of CLK (6a6c145), and       |
|      |          | and energy and droop pick up spurious  |                                          | signoff's arcs check passes on   |
|      |          | charge. The hold to CLK_N was          |                                          | the cell at every corner. The    |
|      |          | characterised with an ideal            |                                          | study bench and its pytest case  |
|      |          | complement.                            |                                          | on input timing are not written  |
|      |          |                                        |                                          | yet and stand in                 |
|      |          |                                        |                                          | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
