Cells
=====

Every cell is a one-bit full adder on the double-height row template (see the row template page).
The table lists the eight cells of the library in the order in which they are built. Areas are the
area_um2 figure of ``signoff run signoff/zipfa.toml`` at commit 0cea7fd.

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
     - Zipper NP-CMOS with a bridge-style carry stage
     - 16
     -
     -
     - not drawn yet
   * - zipfa_fa_multi_1
     - multi-output dynamic with M6 in its final position
     - 21
     -
     -
     - not drawn yet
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
