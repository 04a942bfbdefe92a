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
