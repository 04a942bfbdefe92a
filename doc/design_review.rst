Design review
=============

The tables hold the findings on *zipfa architecture* from *Design review of the plan* and the four
cases of a second review of the plan, with the test or run that covers each. The severity and the
fix of DR1 to DR23 are those of *Design review of the plan*, where DR11 to DR15 come from its
section Second round, a review of the plan as changed for SR1 to SR4, and DR16 to DR23 from its
section Third round. PF1 and later rows are findings of the project's own runs. The severity of SR1
to SR4 and of the PF rows is high where a signed-off view would give a user wrong results and medium
otherwise, and each fix is the rule that the project has adopted for the case. So far the row
template and zipfa_fa_cmos_1 are built, with drc, lvs, pex, lef, original, abutment, logic, liberty
and arcs passing in signoff at the three corners, and the static ripple block of zipfa_fa_cmos_1
passes the routed check. The Zipper cell zipfa_fa_zipper_1 is drawn with its keepers and passes drc,
lvs, pex, lef, original, abutment, logic, liberty and arcs at the three corners, with setup and
holds in its Liberty and its retention rows. The multi-output cell zipfa_fa_multi_1 is redrawn with
static output stages and keepers and passes drc, lvs, pex, lef, original, abutment, logic, liberty
and arcs at the three corners, with its restoring bench on the extracted netlist and its retention
rows. No clock-delayed block or study exists yet.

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
| DR4  | high     | A discharge through the PMOS M6 of the | ``levels`` is stated for each output     | Built for the multi-output cell. |
|      |          | multi-output cell stops near the PMOS  | that misses 10% of a rail, and a vol_mv  | Both of its pins are driven by   |
|      |          | threshold, at about 0.39 to 0.47 V.    | spec row bounds it at both corners. In   | static gates, and the M6 low of  |
|      |          | The signoff logic check then fails the | the block a kit inverter restores the    | the sum node is read only while  |
|      |          | clean cell and the M6 faults can never | carry of such a cell.                    | x is low, so no output misses    |
|      |          | turn a pass into a failure. In a       |                                          | 10% of a rail. signoff's logic   |
|      |          | ripple the weak low on the next CI     |                                          | check passes at every corner     |
|      |          | leaks a precharged node.               |                                          | with no levels entry, and the    |
|      |          |                                        |                                          | restoring bench judges the end   |
|      |          |                                        |                                          | level of every output in every   |
|      |          |                                        |                                          | cycle on the extracted netlist   |
|      |          |                                        |                                          | (doc/cells.rst). The vol_mv spec |
|      |          |                                        |                                          | row and the block bench are not  |
|      |          |                                        |                                          | built yet and stand in           |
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
| SR2  | high     | A discharge through M6 stops at about  | The outputs of the cell must reach       | Built for the multi-output cell. |
|      |          | 0.45 to 0.55 V, near the switching     | within 10% of both rails at every corner | Its pins are driven by static    |
|      |          | point of a kit gate, and ``levels``    | without a ``levels`` exception. The low  | gates, and it passes signoff's   |
|      |          | lets signoff accept it. The block      | is restored inside the cell, for example | logic, liberty and arcs checks   |
|      |          | restores only the carry between bits.  | by a feedback NMOS driven by an inverter | at every corner with no          |
|      |          | A weak S_N or the CO_N of bit 7        | on the weak output. If the rebuilt cell  | ``levels`` entry                 |
|      |          | therefore reaches a flip-flop, and a   | cannot meet this, the row stays open.    | (doc/cells.rst). The vol_mv and  |
|      |          | kit gate in a user's design may read   | The rule replaces the ``levels``         | voh_mv spec rows of the study    |
|      |          | it as a 1.                             | exception of DR4.                        | are not done yet and stand in    |
|      |          |                                        |                                          | ``signoff/pending``.             |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| SR3  | high     | A precharged output floats through     | Each dynamic cell gets a retention spec  | Built for the Zipper and         |
|      |          | evaluation, yet no bench holds it      | row for a 1 µs evaluation with the clock | multi-output cells: the          |
|      |          | longer than 5 ns and no run combines   | stopped low at fast process, 1.32 V and  | retention bench holds each in    |
|      |          | fast process with 125 C. With the      | 125 C, for outputs held high and held    | evaluation for 1 us at ff, 1.32  |
|      |          | clock stopped low for 1 µs, a 3 fF     | low. A cell that fails it gets a keeper. | V and 125 C, and spec rows       |
|      |          | node with 10 nA of leakage loses 0.6 V | The cell documentation states the        | zipper_retention_* and           |
|      |          | in 180 ns and the next edge captures a | maximum evaluation time.                 | multi_retention_* bound the held |
|      |          | wrong sum. No view states a maximum    |                                          | levels (doc/cells.rst,           |
|      |          | evaluation time.                       |                                          | Retention), whose faults         |
|      |          |                                        |                                          | zipper_keeper_removed and        |
|      |          |                                        |                                          | multi_keeper_removed fail them.  |
|      |          |                                        |                                          | doc/cells.rst, Timing, states    |
|      |          |                                        |                                          | for both cells that the keepers  |
|      |          |                                        |                                          | hold the outputs while the       |
|      |          |                                        |                                          | inputs stay steady, and that the |
|      |          |                                        |                                          | holds to the rise of CLK hold    |
|      |          |                                        |                                          | for an evaluation phase of at    |
|      |          |                                        |                                          | most 4 ns.                       |
|      |          |                                        |                                          | The NP-CMOS cell and the 1.2 V   |
|      |          |                                        |                                          | rows stand in                    |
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
| DR11 | high     | At the slow corner a keeper PMOS that  | The restoring stage is designed in a     | Built. The multi-output cell no  |
|      |          | is on while CO_N of the multi-output   | schematic bench before it is drawn. Its  | longer needs an inverter above   |
|      |          | cell falls through M6 raises the stall | switching point must exceed the stall    | the M6 stall level: its sum      |
|      |          | level to 0.51 to 0.75 V. An inverter   | level with the keeper in place, by a     | output reads x, which falls to   |
|      |          | cannot switch above VDD minus the PMOS | stated margin, at every corner and at    | VSS, beside the sum node. The    |
|      |          | threshold (about 0.73 V), and a        | 1.0 V and 1.2 V. Where no such window    | restoring bench (``make          |
|      |          | strongly skewed one switches at about  | exists, the keeper PMOS is made          | restore``) checks the three held |
|      |          | 0.63 V. CO_N can therefore stall near  | conditional.                             | nodes against their switching    |
|      |          | 0.6 V with a wrong carry.              |                                          | points at every process and      |
|      |          |                                        |                                          | temperature at 1.0 V and 1.2 V   |
|      |          |                                        |                                          | on the extracted netlist, by at  |
|      |          |                                        |                                          | least 100 mV (doc/cells.rst). In |
|      |          |                                        |                                          | this reading of the paper M6     |
|      |          |                                        |                                          | discharges the sum node, not     |
|      |          |                                        |                                          | CO_N. The vol_mv rows and the    |
|      |          |                                        |                                          | multi_restore_removed fault are  |
|      |          |                                        |                                          | not built yet and stand in       |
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
| DR14 | medium   | Retention was judged by the logic      | The retention bench reports the output   | Built for the Zipper and         |
|      |          | value. Without its keeper a held-low   | levels at the end of the hold against    | multi-output cells. Their        |
|      |          | node of the multi-output cell sits at  | the 10% limits of vol_mv and voh_mv,     | retention rows bound the end     |
|      |          | the M6 low (0.35 to 0.45 V), which     | each in the input state that leaks that  | levels by the 10% limits in the  |
|      |          | still reads 0. A held-high node is     | level most.                              | leakiest state of each held      |
|      |          | held up by the off precharge PMOS,     |                                          | level, and the faults            |
|      |          | since an off PMOS leaks about twice as |                                          | zipper_keeper_removed and        |
|      |          | much per µm as an off NMOS. The        |                                          | multi_keeper_removed fail        |
|      |          | keeper_removed faults could not fail.  |                                          | zipper_retention_s_n_low and     |
|      |          |                                        |                                          | multi_retention_s_n_high. The    |
|      |          |                                        |                                          | NP-CMOS cell and its fault are   |
|      |          |                                        |                                          | not built yet and stay in        |
|      |          |                                        |                                          | signoff/pending.                 |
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

Third review of the changed plan
--------------------------------

+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| ID   | Severity | Failing case                           | Fix in the plan                          | Coverage                         |
+======+==========+========================================+==========================================+==================================+
| DR16 | high     | On the extracted multi-output cell at  | Held levels, droop and margins are       | Built for the cell. Both pins    |
|      |          | ss, 1.2 V and 125 C, S_N held high in  | judged on the extracted netlist with the | are driven by static gates, so   |
|      |          | state 000 after 100 fell to 1042 mV    | study's loads, in state 000 after each   | the held outputs droop by at     |
|      |          | and ended evaluation at 1060 mV, and   | state with one input high. The PCell     | most 42 mV (the kick of the      |
|      |          | at 982 mV with the CI of a second copy | keeps the coupling of S_N and x to the   | second copy's CI), and the       |
|      |          | as load. Most of it was coupling from  | carry node within a stated budget.       | restoring bench judges the held  |
|      |          | the carry node (1.67 fF to S_N, 1.38   |                                          | dynamic nodes on the extracted   |
|      |          | fF to x), which a schematic bench      |                                          | netlist after every previous     |
|      |          | cannot see.                            |                                          | state (make restore,             |
|      |          |                                        |                                          | doc/cells.rst). The carry node   |
|      |          |                                        |                                          | couples 0.02 fF to sn and 0.46   |
|      |          |                                        |                                          | fF to x, within the 0.5 fF       |
|      |          |                                        |                                          | budget of the drawing. The       |
|      |          |                                        |                                          | study's voh and droop rows and   |
|      |          |                                        |                                          | the multi_m6_first_position      |
|      |          |                                        |                                          | fault are not built yet and      |
|      |          |                                        |                                          | stand in signoff/pending.        |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR17 | high     | A pull-down from S_N driven by an      | x's lowest level over the switching      | Built. x has its own precharge   |
|      |          | inverter on x had 4 mV of margin at    | point of the gate that reads it is a     | PMOS, so it starts every         |
|      |          | ff, 1.0 V and -40 C, and none at tt    | stated margin, checked on the extracted  | evaluation at VDD, and it is     |
|      |          | and sf at 1.0 V and -40 C, where S_N   | netlist at every corner and temperature  | read by the NAND, not by an      |
|      |          | discharged with a wrong sum.           | at 1.0 V and 1.2 V. Without it, the      | inverter that pulls S_N down.    |
|      |          |                                        | x-sensing pull-down is not used.         | The restoring bench checks x, sn |
|      |          |                                        |                                          | and c against their switching    |
|      |          |                                        |                                          | points at tt, ss, ff, sf and fs  |
|      |          |                                        |                                          | at -40, 25 and 125 C and at 1.0  |
|      |          |                                        |                                          | V and 1.2 V on the extracted     |
|      |          |                                        |                                          | netlist, with at least 100 mV    |
|      |          |                                        |                                          | (least margin in doc/cells.rst). |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR18 | high     | With the x-sensing pull-down in place, | The fault, and the restoring bench's     | Not built. The cell has no       |
|      |          | removing the restoring NMOS alone left | stall figure, remove every restoring     | restoring pull-down, as its sum  |
|      |          | S_N restored, so multi_vol passed and  | pull-down.                               | output reads x beside sn. The    |
|      |          | the multi_restore_removed fault could  |                                          | fault's counterpart and the      |
|      |          | not be caught.                         |                                          | study's multi_vol row stand in   |
|      |          |                                        |                                          | signoff/pending.                 |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR19 | high     | In the Zipper ripple at the slow       | The fault takes the last bit's CLK from  | Not built. The clock-delayed     |
|      |          | corner, removing one delay cell still  | EN as bit 0 does, with the computed      | block stands in signoff/pending  |
|      |          | left +0.14 ns of setup slack, so the   | slack written beside it.                 | with the fault                   |
|      |          | planned block_delay_removed fault      |                                          | block_early_evaluation.          |
|      |          | could not fail static timing.          |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR20 | high     | The characterisation stage needs about | The stage is budgeted in three parts     | Not built. The run counts and    |
|      |          | 8,000 CPU seconds for the eight cells  | (static arcs, dynamic arcs, constraint   | times of the stage, with the     |
|      |          | with every named lever, past the       | searches), and the searches get a lever  | multi-output cell, are in        |
|      |          | budget of 4,800, and the dynamic       | of their own, measured before the last   | doc/ci.rst, and the row          |
|      |          | cells' constraint searches alone about | four cells join.                         | ci:two_cores stays open.         |
|      |          | 4,900.                                 |                                          |                                  |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR21 | high     | The Zipper's CO_N pin gates XP11 in    | No output pin is a node of another       | Built for the multi-output cell, |
|      |          | S_N's pull-up path, so S_N's delay     | output's evaluating path: the inner use  | whose pins are separate stages   |
|      |          | follows the load on CO_N (3,865 ps at  | reads an internal node and the pin gets  | and whose keepers take their     |
|      |          | 1 fF and 7,029 ps at 180 fF at ss),    | its own stage, or the other output's     | gates from inner nodes: its S_N  |
|      |          | which a Liberty table cannot hold.     | tables are taken at its declared         | delay moves by 0.13% and its CO  |
|      |          |                                        | max_capacitance.                         | delay by 0.01% between 1 fF and  |
|      |          |                                        |                                          | 300 fF on the other pin          |
|      |          |                                        |                                          | (restoring bench), and           |
|      |          |                                        |                                          | tests/test_multi_timing.py finds |
|      |          |                                        |                                          | the S_N table within 2% of a run |
|      |          |                                        |                                          | with CO at its max_capacitance.  |
|      |          |                                        |                                          | The Zipper cell stands in        |
|      |          |                                        |                                          | signoff/pending.                 |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR22 | high     | A slowest-history search at five       | Withdrawn with DR21: one history per     | No run is added. The             |
|      |          | points of every table would add about  | table, its spread measured in the cell's | multi-output cell's tables are   |
|      |          | 93% more runs.                         | bench.                                   | taken from one history, as the   |
|      |          |                                        |                                          | Zipper's are.                    |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+
| DR23 | high     | signoff's arcs check does not simulate | Each kind of hold of a dynamic cell has  | Built for the multi-output cell: |
|      |          | the setup and hold items of dynamic    | a second simulation of its own, at the   | tests/test_multi_timing.py       |
|      |          | cells, among them the fast-corner      | fast corner for the holds that the block | simulates the hold to the rise   |
|      |          | holds to the end of evaluation on      | uses.                                    | of CLK and the hold to the fall  |
|      |          | which the block's CI hold margin       |                                          | of CLK at ff from its own decks, |
|      |          | rests.                                 |                                          | in every side state of the       |
|      |          |                                        |                                          | experiment, and finds the cell   |
|      |          |                                        |                                          | working 3 ps past the table's    |
|      |          |                                        |                                          | value and disturbed 10 ps short  |
|      |          |                                        |                                          | of it. The Zipper cell's         |
|      |          |                                        |                                          | fast-corner holds stand in       |
|      |          |                                        |                                          | signoff/pending.                 |
+------+----------+----------------------------------------+------------------------------------------+----------------------------------+


Findings of the project
-----------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix
     - Coverage
   * - PF1
     - high
     - Dynamic data arcs took off falling outputs' CV², so their energy read up to 35 fJ low at 23.4 fF.
     - Only rising outputs are charged.
     - tests/test_dynamic_power.py, four edges within 35%.
   * - PF2
     - medium
     - doc/cells.rst claimed any evaluation length, S_N timing under any CO_N load or CLK_N, and the slow corner as S_N's slowest.
     - It states the 4 ns evaluation, 1 fF on CO_N, local CLK_N and the cold corner.
     - Documents alone.
