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
