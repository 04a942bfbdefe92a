Ripple block
============

``zipfa_adders`` is a registered block of 8-bit ripple adders that shows the zipfa cells in a
placed and routed design beside the kit's sg13g2_stdcell cells. It holds a reference adder that
Yosys and ABC map from ``a + b`` onto kit gates, and one ripple adder of eight zipfa_fa_cmos_1
cells instantiated by name, so that synthesis keeps them. Both adders take their operands from
the same input registers, and each has its own output registers. Every register is a kit
sg13g2_dfrbpq_1 with its reset tied high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - block clock, 100 MHz
   * - a, b
     - input
     - 8
     - operands, registered on the rising edge of clk
   * - ci
     - input
     - 1
     - carry in, registered with the operands
   * - s_kit, co_kit
     - output
     - 8, 1
     - registered sum and carry out of the kit-gate adder
   * - s_cmos, co_cmos
     - output
     - 8, 1
     - registered sum and carry out of the zipfa_fa_cmos_1 ripple adder

A sum appears at the outputs on the second rising edge of clk after its operands were applied.
Another topology joins the block as a module of eight instances of its cell, one instance of that
module on the input registers in ``block/adders.v``, its output registers and ports, and one
more comparison in the testbench ``block/tb_adders.v`` and in ``ADDERS`` of ``zipfa/block.py``.

Clocking
--------

The block has a single clock, ``clk``, with a 10 ns period (``block/constraint.sdc``). Inputs and
outputs carry 2 ns of external delay, a fifth of the period. Both adders are static, so each
ripples its carry within one cycle between the input and output registers. The clock-delayed
evaluation that the dynamic cells need is not part of the block yet.

Build
-----

``make block`` runs OpenROAD-flow-scripts from ``$FLOW_HOME`` on the ihp-sg13g2 platform with
``block/config.mk`` and copies the routed database, GDS, netlist, SDC and SPEF into
``build/block`` as ``6_final.*``, where the ``[routed]`` entry of ``signoff/zipfa.toml`` reads
them. The flow's own files go to ``build/block/flow``. The flow runs on the system's Python, not
on the project's virtual environment.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - zipfa views
     - ``ADDITIONAL_LEFS`` (lef/zipfa_site.lef and each cell's LEF), ``ADDITIONAL_LIBS`` (typical
       Liberty), ``ADDITIONAL_GDS`` (build/gds), ``ADDITIONAL_SITES = zipfa_DoubleSite``
   * - corner Liberty
     - ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS`` and ``ADDITIONAL_FAST_LIBS``, because the
       ihp-sg13g2 platform builds its library lists from these and not from ``ADDITIONAL_LIBS``
   * - die and core
     - 160 by 160 um, core from (20.16, 22.68) to (139.68, 139.86) um after the floorplan snaps it
       to the rows
   * - placement density
     - 0.45
   * - fill
     - sg13g2_fill_1, _2, _4 and _8 only, since the kit's decap cells break rule M1.b
   * - seed
     - ``OR_SEED = 1``

The committed LEF and Liberty views are read, as a user of the library reads them, and the GDS is
the one that ``make gds`` has just drawn. signoff's rebuilt check holds the committed views equal
to the rebuilt ones.

Rail order
----------

A zipfa cell has VSS at both outer edges and VDD in the middle, so it is legal only where the
lower of its two kit rows has VSS at its bottom. The floorplan starts with an R0 kit row, which
has VSS at its bottom, and ``initialize_floorplan -additional_sites`` lays a row of
zipfa_DoubleSite on every second kit row from there. The detailed placer (OpenROAD's dpl) keeps
the rule on its own: it places a two-row cell only where its lower row has VSS at its bottom, and
its ``check_placement`` fails a cell that stands elsewhere. Both were found by trial on this
block.

- In the routed block every zipfa_fa_cmos_1 stands on a VSS-bottom row, in the orientations R0,
  MX, MY and R180, which the cell's ``SYMMETRY X Y`` allows.
- With every zipfa_DoubleSite row moved up by one kit row after the floorplan, in a copy, the
  placer still put each cell on a VSS-bottom kit row, off the moved rows, and signoff's routed
  LVS passed, because no rail was wrong. That trial plants no defect, so it is not kept as a
  fault.
- With one cell moved up by one kit row after detailed placement and fixed there, the flow stops
  in its clock-tree stage with ``Placed in rows check failed`` (DPL-0004, DPL-0033). This is the
  planted fault ``block_rail_order`` of ``signoff/zipfa.toml``, which signoff runs with
  ``make block`` as the command.

The routed block's LVS in signoff's routed check is the proof that every placed cell meets its
rails.

Function
--------

``make gatesim`` simulates the routed netlist ``build/block/6_final.v`` in Icarus Verilog with
``-gspecify``, the committed zipfa Verilog models and the kit's Verilog (sg13g2_stdcell.v and
sg13g2_udp.v under ``$PDK_ROOT``). The testbench applies 256 operand pairs and carry-in bits from
``$random`` with the fixed seed 20261220, then 0xFF + 0x01 and 0x01 + 0xFF without and with
carry in, one set per clock cycle. It compares the 9-bit result of each adder with ``a + b + ci``
and prints one line for each wrong result and a summary. ``python -m zipfa.block gatesim`` fails
on any wrong result, on a summary that is missing or that counts other than 260 vectors for each
of the two adders, and on an unparsed line of the testbench. The timing checks of the kit's
flip-flop models are not run by Icarus, which warns that it does not support them.

Timing
------

``make sta`` runs ``block/timing.tcl`` in OpenROAD on the routed database with the kit's and
zipfa's Liberty of all three corners and the flow's SPEF. The platform has one set of extraction
rules, so the typical RC is used at every corner. ``python -m zipfa.block timing`` then fails on
a negative setup or hold slack at any corner, or on a report that is missing, empty or unreadable.

Results
-------

The figures below are from ``make block sta`` at commit aa8cc95 (and equal in the fresh clone of
that commit that ``.ci/run`` built). The cell counts are from the flow's cell type report in
``6_report.log``. The area of the placed cells without fill is 3542 um², which is 25% of the
core.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area
   * - flip-flops (sg13g2_dfrbpq_1)
     - 35
     - 1714.6 um²
   * - combinational, with the 8 zipfa_fa_cmos_1 (348.4 um²) and 35 tie cells
     - 115
     - 1377.1 um²
   * - inverters
     - 3
     - 16.3 um²
   * - input and output buffers of the flow's timing repair
     - 38
     - 275.8 um²
   * - clock buffers and inverters
     - 14
     - 157.9 um²
   * - fill
     - 903
     - 10463.6 um²
   * - all
     - 1108
     - 14005.4 um²

The slacks are the block's worst at each corner. The worst setup path is an output path with the
2 ns external delay, and the worst hold path runs from an operand register through one
zipfa_fa_cmos_1 to its sum register. The arrival is that of the latest register-to-register path
into the adder's output registers, counted from the launching clock edge at the clock pin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - Arrival, kit-gate adder
     - Arrival, zipfa_fa_cmos_1 ripple
   * - typ_1p20V_25C
     - 7.540 ns
     - 0.324 ns
     - 1.240 ns
     - 1.640 ns
   * - slow_1p08V_125C
     - 7.273 ns
     - 0.517 ns
     - 1.942 ns
     - 2.608 ns
   * - fast_1p32V_m40C
     - 7.692 ns
     - 0.213 ns
     - 0.815 ns
     - 1.074 ns

The ripple path runs from the A input of bit 0 through the carries of bits 0 to 6 to S of bit 7.
Its carry steps take 129 to 144 ps at the typical corner with 8 to 12 fF of load. Two arcs of the
reports were recomputed from the committed Liberty by bilinear interpolation at the reported input
slew and load (``tests/test_block.py``). The CI to CO fall delay of bit 1 at the typical corner
equals the slowest side state within 1%, and differs from the rise table by more than 5%. The B
to S fall delay of bit 5 on the fast-corner hold path equals the fastest side state within 1%, at
about half the delay of the slowest, so static timing takes the when table of the fastest state
for hold.
