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
acla_pcb_x1 and acla_sync_x1) has the width W_A = 14 sites = 6.72 µm, so that
the neighbour links of a compact array fall on the same columns in every row.
W_A is set by the floorplan of acla_dir_x1, the widest array cell, given
below with that of acla_sync_x1. It was 12 sites until the cells gained the
foot Mu, the keeper and Mxn, which lengthen the nmos strip of acla_dir_x1 to
6.10 µm. Thirteen sites (6.24 µm) would leave 0.14 µm for both ends, less
than the 0.21 µm that Activ needs to the next cell's diffusion, so W_A is 14
sites.

Pins are on Metal1, and no metal of any layer reaches the left or right side
of a cell. Every pin has a via-sized landing (at least 0.21 µm by 0.29 µm of
Metal1). The link columns are the same in every array cell: YN at 2.64 µm,
YS at 4.08 µm and Y at 6.24 µm from the left edge, so that one array
generator serves every cell and the cells can be mixed in an array. The
other pins lie at least 0.50 µm from the four link columns (YN, YS, Y and the
mirror image of Y). The tables give the centre of each pin shape, from the
left edge.

.. list-table:: Array pin positions of acla_dyn_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.64
     - 4.08
   * - YS
     - 4.08
     - 2.64
   * - Y
     - 6.24
     - 0.48
   * - YW
     - 1.94
     - 4.78
   * - YE
     - 3.44
     - 3.28
   * - M
     - 3.14
     - 3.58
   * - U
     - 4.75
     - 1.97
   * - DIS
     - 5.23
     - 1.49
   * - PRE_N
     - 1.36
     - 5.36

.. list-table:: Array pin positions of acla_dir_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.64
     - 4.08
   * - YS
     - 4.08
     - 2.64
   * - Y
     - 6.24
     - 0.48
   * - YW
     - 1.01
     - 5.71
   * - YE
     - 2.14
     - 4.58
   * - CN
     - 3.15
     - 3.57
   * - CE
     - 1.67
     - 5.05
   * - CW
     - 1.27
     - 5.45
   * - CS
     - 4.59
     - 2.13
   * - M
     - 3.45
     - 3.27
   * - U
     - 4.75
     - 1.97
   * - DIS
     - 5.57
     - 1.15
   * - PRE_N
     - 1.99
     - 4.73

acla_dyn_x2, acla_ncb_x1 and acla_pcb_x1 place every pin that they share
with acla_dyn_x1 at its x position. acla_dyn_x2 and acla_ncb_x1 also keep
its pin rectangles, while acla_pcb_x1, whose pull-up gates sit in the pmos
band, moves U, M, YS, DIS and Y to other heights.

.. list-table:: Array pin positions of acla_dyn_x2
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.64
     - 4.08
   * - YS
     - 4.08
     - 2.64
   * - Y
     - 6.24
     - 0.48
   * - YW
     - 1.94
     - 4.78
   * - YE
     - 3.44
     - 3.28
   * - M
     - 3.14
     - 3.58
   * - U
     - 4.75
     - 1.97
   * - DIS
     - 5.23
     - 1.49
   * - PRE_N
     - 1.36
     - 5.36

.. list-table:: Array pin positions of acla_ncb_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.64
     - 4.08
   * - YS
     - 4.08
     - 2.64
   * - Y
     - 6.24
     - 0.48
   * - YW
     - 1.94
     - 4.78
   * - YE
     - 3.44
     - 3.28
   * - M
     - 3.14
     - 3.58
   * - U
     - 4.75
     - 1.97
   * - PRE_N
     - 1.36
     - 5.36

.. list-table:: Array pin positions of acla_pcb_x1
   :header-rows: 1

   * - Pin
     - x (µm)
     - Mirror image, W_A − x (µm)
   * - YN
     - 2.64
     - 4.08
   * - YS
     - 4.08
     - 2.64
   * - Y
     - 6.24
     - 0.48
   * - YW
     - 1.94
     - 4.78
   * - YE
     - 3.44
     - 3.28
   * - M
     - 3.14
     - 3.58
   * - U
     - 4.75
     - 1.97
   * - DIS
     - 5.23
     - 1.49

YN and YS mirror each other about the cell centre (3.36 µm), and Y and its
mirror image are two further columns, at least 0.50 µm from each other and
from YN and YS. ``tests/pins.test`` compares these tables with the built LEF
of each cell, because signoff's lef check does not judge pin positions.

A compact array turns every second row by 180 degrees. A pin at x in a turned
row appears at W_A − x, and that cell's north and south inputs face the other
way, which the OR treats alike. In a turned row of acla_dir_x1, CN and CS,
and CE and CW, swap roles. The link from a cell's Y to the facing input of
the cell above therefore runs on Metal2 in the Y column up to the row
boundary, on Metal3 across to the column of that input, and on Metal2 up to
the pin. Because the four link columns are distinct, the Metal2 segments of
one row boundary never share a column over the same height.

.. list-table:: Track plan of a compact array
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - cell wiring, pins and rails
   * - Metal2
     - vertical links between rows, in the link columns
   * - Metal3
     - horizontal links between neighbours in a row, the jogs of the
       vertical links, and the DIS and PRE_N lines along a row
   * - Metal4, Metal5
     - free for the block above

Compact arrays
~~~~~~~~~~~~~~

acla_array8 and acla_array16 are drawn by ``tewa array 8`` and ``tewa array
16`` (the generator ``arrays/layout.tcl``) from the built LEF of
acla_dyn_x1, which gives the via landing on each pin. Rows abut and share
their rails, row 0 is at the top, and every odd row is turned. The wires are
0.20 µm wide, on the 10 nm grid, with one Via1 or Via2 cut at each end.

.. list-table:: Metal3 tracks of a row, from its own lower edge
   :header-rows: 1

   * - Track
     - y (µm)
     - Unturned row
     - Turned row
   * - low
     - 0.25
     - jog of the link into YS
     - jog of the link from Y into the unturned row below
   * - t1
     - 0.73
     - links from the west neighbour into YW
     - PRE_N
   * - t2, t3
     - 1.20, 1.67
     - links from the east neighbour into YE, by the parity of the source column
     - t3: DIS
   * - t4, t5
     - 2.14, 2.61
     - t4: DIS
     - links from the west neighbour into YE, by the parity of the source column
   * - t6
     - 3.08
     - PRE_N
     - links from the east neighbour into YW
   * - high
     - 3.53
     - jog of the link from Y into the turned row above
     - jog of the link into YS

Each input on the edge of the array
is tied to VSS through the same columns and tracks, and tie lines run along
the top and bottom edges. Metal2 straps beside the array join the rails and
the row lines: VSS at 0.60 µm and DIS and PRE_N at 1.20 µm and 1.80 µm left
of the array, and VSS and VDD at 0.60 µm and 1.80 µm right of it. Every
pixel's U, M and Y are labelled on their Metal1 pins (U_P, M_P and Y_P, with
P = row × N + column), so that the extracted netlist can be driven and read
pixel by pixel. The array schematic is written by ``arrays/schematic.tcl``
from the cell's schematic netlist, with the same ports.

The links of two interior pixels, one in each orientation, are measured by
``scripts/links.tcl`` from the plan of acla_array16 and its extracted
netlist, which ``make arrays`` writes:

.. include:: links.rst

The benches that use lines of cells (``step_delay``, ``coupling``) load each
Y with 2.5 fF of wiring, which was estimated from four links of 6.5 µm at
0.093 fF/µm before the arrays were drawn. The drawn links are longer,
because a turned row brings Y to the other side of the cell, and they couple
to their neighbours, so one link carries about 1.4 fF and a Y in the
array about 8.1 fF of wiring, against 1.27 fF in the cell alone (the table
above). The
step of a row of the extracted array is given under Step delay.

Floorplan of acla_dir_x1
~~~~~~~~~~~~~~~~~~~~~~~~

acla_dir_x1 has sixteen devices. Its twelve nmos share one diffusion strip,
in this order from the left (a bar marks a contact, a dot an uncontacted
node between two series gates):

    \|x\| MW · MCW \|foot\| MCE · ME \|x\| MN · MCN \|foot\| Mm \|x\| MS · MCS \|foot\| Mu \|VSS\| Mdis \|Y\| Mxn \|VSS\|

With a gate 0.14 µm from each contact and 0.18 µm between the gates of a
series pair, the strip runs from 0.44 µm to 6.54 µm. Mu is 0.60 µm wide,
Mdis 0.90 µm and every other nmos 0.15 µm. Mx has three fingers here and
four in acla_dyn_x1, and Mdis wins against it in both, because signoff
drives DIS high while U and the pull-downs are still on. The thirteen input
pins lie in two rows, and the pins of one row are at least 0.30 µm apart, so
that the router's via landings cannot break Metal1 spacing between them. The
pmos band holds Mx as three 0.15 µm fingers (\|U\| x \|Y\| x \|U\| x \|Y\|)
from 4.53 µm to 6.54 µm, above Mu, Mdis and Mxn, and \|VDD\| Mpre \|x\|
Mk2 · Mk1 \|VDD\| from 1.70 µm to 3.45 µm. The gate of Mxn continues into the
third finger of Mx.

acla_dyn_x1 has twelve devices on the same frame. Its nmos strip runs from
1.50 µm to 6.59 µm:

    \|x\| MW \|foot\| MN \|x\| Mm \|foot\| ME \|x\| MS \|foot\| Mu \|VSS\| Mdis \|Y\| Mxn \|VSS\|

Mdis is 1.20 µm, drawn as a 0.96 µm finger in the strip and a 0.24 µm finger
below Mxn between the same Y and VSS columns, because the nmos band is only
about 1.08 µm tall. The neighbour input pins lie below the strip and a foot
bar, and x runs on one Metal1 bar just above the strip. Pins that share a
row are at least 0.30 µm apart, and U sits above the row of DIS. The pmos
band holds \|x\| Mpre \|VDD\| Mk1 · Mk2 \|x\| from 2.05 µm to 3.80 µm and Mx as four
0.15 µm fingers (\|Y\| x \|U\| x \|Y\| x \|U\| x \|Y\|) from 4.01 µm to
6.59 µm, with the gate of Mxn continued into the fourth finger.

Floorplans of acla_dyn_x2 and the checkerboard pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

acla_dyn_x2 needs two nmos strips, with a diffusion break of 0.21 µm
between them, and a gate 0.11 µm from each contact of its wider devices
(the kit's minimum) where acla_dyn_x1 keeps 0.14 µm:

    \|foot\| Mu \|VSS\| Mu \|foot\| MW \|x\| MN \|foot\| Mm \|x\| ME \|foot\| MS \|x\|

from 0.12 µm to 3.99 µm, and

    \|VSS\| Mdis \|Y\| Mdis \|VSS\| Mdis \|Y\| Mxn \|VSS\|

from 4.20 µm to 6.60 µm. Mu is two fingers of 0.60 µm, each pull-down
0.30 µm, and Mdis three fingers of 0.80 µm. The pmos band holds \|VDD\| Mpre
\|x\| Mk2 · Mk1 \|VDD\| from 1.63 µm to 3.32 µm and Mx as two 0.60 µm fingers
(\|U\| x \|Y\| x \|U\|) from 4.97 µm to 6.29 µm. U reaches the foot at the
left end on a poly line about 4.4 µm long, and the gate of Mxn joins the x
contact through poly.

acla_ncb_x1 has the pull-down strip of acla_dyn_x1, with the pull-down gates
at the same places, and the foot as two fingers of 0.60 µm:

    \|Y\| MW \|foot\| MN \|Y\| Mm \|foot\| ME \|Y\| MS \|foot\| Mu \|VSS\| Mu \|foot\|

from 1.50 µm to 5.79 µm, with the inverter's nmos (\|hold\| Mhn \|VSS\|) on a
strip of its own from 0.19 µm to 1.06 µm. The pmos band holds \|hold\| Mhp
\|VDD\| Mk1 · Mk2 \|Y\| Mpre \|VDD\| from 0.19 µm to 2.51 µm.

acla_pcb_x1 has its pull-up network in the pmos band:

    \|head\| Mu \|VDD\| Mu \|head\| MW \|Y\| MN \|head\| Mm \|Y\| ME \|head\| MS \|Y\|

from 0.60 µm to 4.47 µm, with Mu as two fingers of 1.20 µm and each pull-up
0.60 µm, and \|hold\| Mhp \|VDD\| from 5.74 µm to 6.61 µm. The nmos strip
holds \|VSS\| Mdis \|Y\| Mk2 · Mk1 \|VSS\| Mhn \|hold\| from 4.29 µm to
6.61 µm. The gate of the keeper crosses Y on poly, because Y's wire to its pin
divides the cell.

Floorplan of acla_sync_x1
~~~~~~~~~~~~~~~~~~~~~~~~~

acla_sync_x1 is not drawn yet. It has the twelve devices of acla_dyn_x1 and
the two clocked switches of the first paper's synchronous cell (Fig. 6a),
Mc1 and Mc2 (gates CLK1 and CLK2), which make dynamic latches. Taken as two
0.15 µm nmos with their own contacts, they add two gates and two contacts
(about 1.14 µm) to the strip of acla_dyn_x1, which then runs to about
6.0 µm with a diffusion break. That is less than the 6.10 µm of acla_dir_x1,
so acla_dir_x1 sets W_A. If the switches are drawn as pmos, they go into the
pmos band, which has more than 2 µm free between the keeper and Mx.

Checkerboard pair
~~~~~~~~~~~~~~~~~

acla_ncb_x1 and acla_pcb_x1 are the complementary cells of the first
paper's checkerboard (Section III, Fig. 5). They alternate like the squares
of a checkerboard, so that every n-type cell has four p-type neighbours and
the reverse. Each cell has one evaluation node, its output Y, and a wave
step is one gate. An n-type cell's Y is precharged high and falls once a
p-type neighbour's Y has risen, and a p-type cell's Y is cleared low and
rises once an n-type neighbour's Y has fallen. The image and the marker are
inverted on the p-type squares, as in the paper, and the final map of the
n-type squares is the complement of their Y.

.. list-table:: Ports and levels of the checkerboard pair
   :header-rows: 1

   * - Port
     - acla_ncb_x1
     - acla_pcb_x1
   * - U
     - high on an object pixel
     - low on an object pixel
   * - M
     - high marks the pixel
     - low marks the pixel
   * - YN, YE, YW, YS
     - high once that p-type neighbour has fired
     - low once that n-type neighbour has fired
   * - PRE_N or DIS
     - PRE_N, low during precharge
     - DIS, high during precharge
   * - Y
     - high while waiting, low once fired
     - low while waiting, high once fired
   * - Waiting level of the inputs
     - U, M and YN to YS low
     - U, M and YN to YS high

An input that has no neighbour, at the edge of an array, is tied to its
cell's waiting level: VSS on an n-type cell and VDD on a p-type cell. U and M
must be at their waiting levels during precharge, as in acla_dyn_x1's cycle.
A pull-down or pull-up that conducts against the 0.15 µm Mpre or Mdis leaves
Y between the rails, so the Verilog models give an unknown Y in that state
and signoff's ``legal`` setting excludes it. With U waiting during precharge, the precharge pin adds
nothing to the Liberty function of either cell.

acla_ncb_x1 pulls Y down through Mm, MN, ME, MW and MS (0.30 µm each) and
the foot Mu (1.20 µm, gate U), and precharges it with Mpre (0.15 µm, gate
PRE_N). acla_pcb_x1 pulls Y up through five pmos of 0.60 µm and the head Mu
(2.40 µm, gate U), and clears it with Mdis (0.15 µm, gate DIS). In each cell
an inverter of two 0.15 µm devices drives the node hold, and a weak keeper
of two series 0.15 µm devices, Mk1 and Mk2 with their gates on hold, holds Y
at its waiting level: pmos to VDD in the n-type cell and nmos to VSS in the
p-type cell. Each cell has eleven devices.

Driving U
---------

U is the supply of Y: when a cell fires, Mx charges Y and every input that Y
drives from U, and U takes that charge back when it falls. The Liberty
capacitance of U is only the gate of the foot Mu (about 1.9 fF at tt), and
the Y arcs assume an ideal U. An extracted acla_dyn_x1 that drives the four
inputs of an idle neighbour and 2.5 fF of wiring draws 8.9 fC from U in one
firing at tt 27 C, against 1.6 fC from VDD, with ideal sources
(``signoff sim signoff/tewa.toml u_charge --corner tt``). That is the charge
of about 7.4 fF at 1.2 V.

Size a U driver as if it drove the pin capacitance of U plus 7.4 fF for each
cell that can fire at once, and add its delay into that load to the Y rise
delay of the Liberty arcs. acla_dyn_x2 is the exception: its Liberty
capacitance of U (10.4 fF at tt) is taken while the cell fires, so it
already counts the charge of Y itself and of 1 fF of load, and only the
inputs and wiring that Y drives remain to be added. A driver shared by a row of cells must be sized
for the whole row, because a wave front can fire many of them within one
step. The die gives each pixel's U its own kit and2 gate, enabled by EVAL, so
that every driver serves one cell.

Diffusion areas
---------------

The table gives the n and p diffusion on each dynamic node, measured from the
layout: ``tewa build`` extracts the cell in Magic, selects each node's net and
sums the area of its n and p diffusion tiles, each region counted once. The
first paper argues (Section III) that the p diffusion on x and the n
diffusion on Y should outweigh the other kind, so that junction leakage and
photocurrent pull x up and Y down. acla_dyn_x1 and acla_dir_x1 keep that
sense. On x the p diffusion exceeds the n diffusion of the pull-downs by 25 %
in acla_dyn_x1 and 21 % in acla_dir_x1, because the contacted diffusion on x
of the keeper or of Mpre is drawn larger than the device needs. On Y the n
diffusion of Mdis exceeds the p diffusion of Mx by 62 % in acla_dir_x1 but
only by 4 % in acla_dyn_x1, whose Mx has four fingers. The keeper and Mxn
hold both nodes in any case, so this balance is a second defence, not the one
that the retention limit rests on.

The cells of the second order do not keep that sense on every node, because
their wider pull-downs and pull-ups bring more diffusion than the narrow
precharge devices. On x of acla_dyn_x2 and on Y of acla_ncb_x1 (both
precharged high) the n diffusion is about three times the p diffusion, and
on Y of acla_pcb_x1 (cleared low) the p diffusion is six times the n
diffusion. Each of these nodes is held by a keeper that conducts while it
waits, so its retention rests on the keeper alone. On NOR of prop_or_kp_x1
the n diffusion is larger, which the keeper M8 overrides.

.. include:: areas.rst
