Row template
============

Every zipfa cell is two rows of the kit's sg13g2_stdcell library stacked into one double-height
cell. The bottom row is drawn as the kit draws its cells, and the top row is its mirror image
about y = 3.78 um, so VSS runs along both outer edges and VDD along the middle. A zipfa cell can
therefore stand beside kit cells in either row and either flip. It is legal only in a pair of rows
whose lower row has VSS at its bottom.

The values below were measured from the GDS of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_xor2_1 in
the kit's sg13g2_stdcell library, which agree to the nanometre, and are fixed in
``zipfa/template.py``. Lengths are in um and heights are measured from the cell's bottom edge.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - zipfa_DoubleSite, CLASS CORE, 0.48 by 7.56, SYMMETRY X Y
   * - Cell width
     - a whole number of 0.48 um sites
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS), 3.78 (VDD) and 7.56 (VSS), over the full width
   * - NWell
     - one rectangle from y = 1.75 to 5.81, 0.24 past each side of the cell
   * - pSD over the PMOS bands
     - y = 1.76 to 3.60 and 3.96 to 5.80, 0.07 past each side
   * - pSD over the substrate taps
     - 0.18 above and below each VSS rail's centre, 0.07 past each side
   * - Substrate taps
     - Activ 0.30 high under both VSS rails over the full width, contacts at x = 0.16 + 0.48 k
   * - NWell taps
     - Activ 0.30 high under the VDD rail, contacts at x = 0.16 + 0.48 k
   * - Pins
     - Metal1 strips that cross at least two Metal2 track lines (y = 0.42 k)
   * - Inner Metal2
     - none

Taps
----

Both rows are tapped inside the cell, as the kit's cells are, so a row needs no tap cell. The
substrate tap runs the full width of the cell under each VSS rail. The NWell tap under the VDD rail
reaches both cell edges, where it merges with the tap of the neighbouring cell, but it is broken
wherever a gate column crosses from one row into the other. A piece of tap is drawn only where it
keeps 0.07 um from the poly (Gat.d) and meets the minimum Activ area (Act.d), so a group of closely
spaced crossing columns has no tap between them.

Pins
----

Input and output pins are vertical Metal1 strips. The Metal2 track lines of the ihp-sg13g2 platform
repeat every 0.42 um in y, and 3.78 um is exactly nine of them, so the lines cross every row of a
placed cell at the same heights. Every signal pin crosses at least two of them, 0.145 um or more
inside the strip's ends so that a Via1 with its Metal1 end cap fits. The vertical Metal2 tracks lie
every 0.42 um in x from the die's origin while cells are placed on the 0.48 um site grid, so their
offset in a placed cell varies with its position and the router reaches the strip off its grid where
needed.

Connection between the rows
---------------------------

The two rows of a cell are joined by gate columns of GatPoly that run from one row through the VDD
rail into the other, so no cell needs Metal2. A column carries the same signal in both rows, or it
passes a row beside that row's diffusion. Gates of one input that are not in one column are joined
by a GatPoly bridge between the NMOS diffusion and the VSS tap, at the bottom of the cell for one
input and at the top for another.

Column plans
------------

Every PCell is written as a column plan, which ``zipfa/pcells/draw.py`` turns into shapes. The
plan lists the gate columns from left to right. Each column has a name, a gate length, the space
to the column on its left (``contacted`` for room for a contact, ``plain`` for two gates in series
with no contact between them, ``break`` for a diffusion break, or a number of um, which must not be
below rule Gat.b) and one or more pieces of GatPoly. A piece carries one signal over a range of the
four strips, which are named from the bottom up ``bn``, ``bp``, ``tp`` and ``tn`` (the NMOS and
PMOS strips of the bottom row, then those of the top row). A piece can run on to a GatPoly bridge
at the top or bottom of the cell, at level 0 next to the tap or level 1 inside it.

A column's space can also be ``("at", column, offset)``, which places it at an offset from the
left edge of a column earlier in the list, so that columns of different strips can share x. The
drawer then checks rule Gat.b against every column whose poly overlaps it in y. A piece's strip can
be given as ``(strip, inset)`` to end its GatPoly that much inside the strip's usual end, for a
device narrower than its strip. zipfa_fa_multi_1 uses both.

The straps are listed after the columns, each as a row (``bottom`` or ``top``), a kind and its
arguments. Positions are named by a column, such as ``("gap", "con")`` for the contact in the gap
right of column ``con`` or ``("before", "a_par")`` for the one left of ``a_par``, with an optional
offset in um, so no position is taken from a column's index. Heights are given in the row's own
coordinates, in which the bottom row's VSS rail is at 0 and the top row is mirrored about the VDD
rail.

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn
   * - full
     - contacts over the whole NMOS and PMOS strip at one x, joined by Metal1 (an output)
   * - rails
     - contacts joined to the VSS rail from the NMOS strip or to the VDD rail from the PMOS strip
   * - lane
     - single contacts of one node at a lane of a strip, joined by a Metal1 track; lane 0 lies next
       to the channel between the strips and each further lane 0.34 um toward the rail
   * - riser, strap
     - a lane contact, or contacts over the strip, with a Metal1 wire into the channel
   * - track, wire
     - a horizontal or vertical Metal1 wire
   * - pickup, tap
     - a GatPoly contact on a column, the tap with Metal1 end caps above and below
   * - extend, poly_wire, poly_pad
     - GatPoly on a column's width, a horizontal GatPoly wire, a GatPoly contact with its pad
   * - activ, pin, rail_label
     - diffusion between two positions, a vertical Metal1 pin with its label, a rail label
   * - diffusion, spot, stack
     - Activ between two positions and two heights, one contact, or contacts between two heights
       with their Metal1, for a device narrower than its strip

A row's strip heights come from its widths and the number of bridges on its NMOS side. The NMOS
strip starts at least 0.30 um (pSD.j) above the tap's pSD, and the PMOS strip ends at the kit's
PMOS edge. zipfa_fa_cmos_1 moved onto this drawer with its shapes unchanged: an XOR in KLayout of
its GDS from commit b2c2046 and from the drawer was empty on every layer, and its LEF and Verilog
were rebuilt byte for byte. The XOR was a one-off run and is not kept as a test.
