TEWA specification
==================

Cell frame
----------

TEWA cells are placed in the same rows as the IHP SG13G2 standard cells
(sg13g2_stdcell) and abut them on both sides. A TEWA cell must therefore have
the frame of the kit cells: the cell height, the site width, the NWell and pSD
bands, the substrate and well ties with their contacts, and the Metal1 supply
rails. The frame was measured from sg13g2_inv_1, sg13g2_nor2_1 and
sg13g2_dfrbp_1.

The table gives the frame in µm, from the lower left corner of the cell
boundary (prBoundary). The cell width is w, n is the number of sites, and
k = 0 … n − 1 numbers the sites. The width must be a whole number of sites.
Every TEWA cell must match the Value column exactly.

Each band is measured on the merged shapes of the flattened cell and is
picked by its position, at the middle of its y range. NWell and pSD are
measured as the extent of the shape found there. Activ and Metal1 are
measured as the rectangle of constant width that contains that position, so
the device diffusion and the straps that join a tie or a rail are not counted
as part of it. The tie contacts are those that overlap the y range of their
row, and one contact is required on every site.

The sg13g2_dfrbp_1 column holds the values of that kit cell where they differ
from the Value column. Its NWell and pSD reach lower inside the cell, and its
pSD ends 0.08 µm past the right edge of the boundary. These values apply to
that kit cell only and are never used for a TEWA cell.

.. list-table:: Cell frame
   :header-rows: 1

   * - Layer
     - Band
     - Figure
     - Value (µm)
     - sg13g2_dfrbp_1
   * - NWell (31/0)
     - well
     - y range
     - 1.75 to 4.17
     - 1.74 to 4.17
   * - NWell (31/0)
     - well
     - x range
     - -0.24 to w + 0.24
     -
   * - pSD (14/0)
     - substrate tie
     - y range
     - -0.18 to 0.18
     -
   * - pSD (14/0)
     - substrate tie
     - x range
     - -0.07 to w + 0.07
     - -0.07 to w + 0.08
   * - pSD (14/0)
     - pmos
     - y range
     - 1.76 to 3.60
     - 1.66 to 3.60
   * - pSD (14/0)
     - pmos
     - x range
     - -0.07 to w + 0.07
     - -0.07 to w + 0.08
   * - Activ (1/0)
     - substrate tie
     - y range
     - -0.15 to 0.15
     -
   * - Activ (1/0)
     - substrate tie
     - x range
     - 0 to w
     -
   * - Activ (1/0)
     - well tie
     - y range
     - 3.63 to 3.93
     -
   * - Activ (1/0)
     - well tie
     - x range
     - 0 to w
     -
   * - Cont (6/0)
     - substrate tie
     - y range
     - -0.08 to 0.08
     -
   * - Cont (6/0)
     - substrate tie
     - x range
     - 0.16 + 0.48k to 0.32 + 0.48k
     -
   * - Cont (6/0)
     - well tie
     - y range
     - 3.70 to 3.86
     -
   * - Cont (6/0)
     - well tie
     - x range
     - 0.16 + 0.48k to 0.32 + 0.48k
     -
   * - Metal1 (8/0)
     - ground rail
     - y range
     - -0.22 to 0.22
     -
   * - Metal1 (8/0)
     - ground rail
     - x range
     - 0 to w
     -
   * - Metal1 (8/0)
     - supply rail
     - y range
     - 3.56 to 4.00
     -
   * - Metal1 (8/0)
     - supply rail
     - x range
     - 0 to w
     -
   * - prBoundary (189/4)
     - cell
     - y range
     - 0 to 3.78
     -
   * - prBoundary (189/4)
     - cell
     - x range
     - 0 to 0.48n
     -

You can check a cell layout against this table with the frame script, which
reads the table from this section. The file name of the layout must be the
name of its top cell.

.. code-block:: sh

   $PYTHON_EXE scripts/frame.py cell CELL.gds
   $PYTHON_EXE scripts/frame.py kit

The second command measures the three kit cells again and compares them with
the table. The script exits with 1 on any difference and with 2 when it
cannot take the measurement, for example when the table, a row, a layer or
the layout file is missing.

Array cells
-----------

Every array cell (acla_dyn_x1, acla_dyn_x2, acla_dir_x1, acla_ncb_x1,
acla_pcb_x1 and acla_sync_x1) has the width W_A = 12 sites = 5.76 µm, so that
the neighbour links of a compact array fall on the same columns in every row.
W_A is set by the floorplan of acla_dir_x1, the largest array cell, given
below.

Pins are on Metal1, and no metal of any layer reaches the left or right side
of a cell. Every pin has a via-sized landing (at least 0.21 µm by 0.29 µm of
Metal1). The array pins of acla_dyn_x1 sit at these x positions (centre of
the pin shape, from the left edge):

.. list-table:: Array pin positions of acla_dyn_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.47
     - 3.29
   * - YS
     - 3.29
     - 2.47
   * - Y
     - 5.38
     - 0.38
   * - YW
     - 1.73
     - 4.03
   * - YE
     - 3.95
     - 1.81

YN and YS mirror each other about the cell centre (2.88 µm), and Y and its
mirror image are two further, distinct columns.

acla_dir_x1 has its own positions, because its series enables leave no room
for the pins of acla_dyn_x1. Its YN and YS also mirror each other about the
centre, and its four link columns are distinct as well. A compact array holds
one cell type.

.. list-table:: Array pin positions of acla_dir_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.24
     - 3.52
   * - YS
     - 3.52
     - 2.24
   * - Y
     - 0.56
     - 5.20
   * - YW
     - 1.75
     - 4.01
   * - YE
     - 4.00
     - 1.76

A compact array turns every second row by 180 degrees. A pin at x in a turned
row appears at W_A − x, and that cell's north and south inputs face the other
way, which the OR treats alike. The link from a cell's Y to the facing input
of the cell above therefore runs on Metal2 in the Y column up to the row
boundary, on Metal3 across to the column of that input, and on Metal2 up to
the pin. Because the four columns of the table (YN, YS, Y and the mirror of
Y) are distinct, the Metal2 segments of one row boundary never share a column
over the same height.

.. list-table:: Track plan of a compact array
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - cell wiring, pins and rails
   * - Metal2
     - vertical links between rows, in the pin columns
   * - Metal3
     - horizontal links between neighbours in a row, the jogs of the
       vertical links, and the U, M, DIS and PRE_N lines along a row
   * - Metal4, Metal5
     - free for the block above

Floorplan of acla_dir_x1
~~~~~~~~~~~~~~~~~~~~~~~~

acla_dir_x1 adds an enable transistor in series with each neighbour
pull-down. Its nmos devices share one diffusion strip, in this order from the
left (a bar marks a contacted strip, a dot an uncontacted node between two
series gates):

    \|Y\| DIS \|VSS\| CW · YW \|x\| YN · CN \|VSS\| CS · YS \|x\| YE · CE \|VSS\| M \|x\|

All nmos devices are 0.15 µm wide except Mdis (0.70 µm), and all gates are
0.13 µm long. With a gate 0.14 µm from each contact and 0.18 µm between the
gates of a series pair, the strip is 4.96 µm long, which leaves 0.44 µm and
0.36 µm at the sides of W_A. The ten gate pins do not fit in one row at the
pitch of a series pair, so they alternate between two rows, 0.18 µm apart.
The pmos band holds Mx (0.30 µm) above the Y strip at the left, and Mpre
(3.84 µm in six fingers) to its right, which leaves room for the Metal1
strap that joins x to the gate of Mx.

Diffusion areas
---------------

The table gives the n and p diffusion on each dynamic node, measured from the
layout: `tewa build` sums the drain and source areas that Magic's extraction
gives the devices on the node. On x the p diffusion of Mpre outweighs the n
diffusion of the pull-downs, and on Y the n diffusion of Mdis outweighs the p
diffusion of Mx, so the junction leakage pulls x up and Y down, as the first
paper argues for its photocurrents (Section III). On NOR the n diffusion is
larger, which the keeper M8 overrides.

.. include:: areas.rst
