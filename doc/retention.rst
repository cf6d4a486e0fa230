Retention
=========

A waiting cell must keep its precharged state until the wave arrives, however
long the array waits and however hot it is. acla_dyn_x1 and acla_dir_x1 hold
x with a weak keeper of two series pmos (gates on Y) and Y with Mxn (gate on
x), so a waiting cell is driven on both nodes and holds without a time limit.
prop_or_kp_x1 holds its NOR node with the keeper M8. During evaluation
nothing drives its P node low: P is held only by the off current of M6
(3.12 µm) against that of M7 (0.15 µm), with the gate leakage of the inputs
that P drives, a balance of leakage currents that local mismatch moves.
acla_dyn_x2 has the holders of acla_dyn_x1 at the same widths. Each cell of
the checkerboard pair holds its only evaluation node, Y, with a weak keeper
of two series devices whose gates an inverter drives from Y, so the keeper
conducts while Y waits.

The bench ``retention`` holds acla_dyn_x1, acla_dyn_x2, acla_dir_x1 and
prop_or_kp_x1 in their worst waiting state: evaluation after a precharge, U
high, M low, the enables on, and every neighbour input tied to the cell's own
output. A false trigger is x or NOR below VDD/2, or Y or P above VDD/2. The
checkerboard pair is held as a pair, each cell's inputs tied to the other's
output, with U active on both (high on acla_ncb_x1, low on acla_pcb_x1) and
M waiting. Its figure, acla_ncb_pcb, is the earlier of a fall of the n-type
Y or a rise of the p-type Y past VDD/2. The figure is the time
from the end of precharge to the first false trigger, and a cell that holds
through the 1 ms window reports 1000 µs. The specification asks for at least
10 µs at every corner at -40, 27 and 125 C, and at 150 C for the next release.
A node that is not on its precharged side of VDD/2 when precharge ends stops
the measurement with an error, unless its cell's output then rises, which is
a trigger at once and reads 0 µs.

Measured figures
----------------

The table was made by ``tewa retain -temps {-40 27 125 150}`` on the
extracted cells as committed (µs). Every figure meets the specification's
limit. The figures are for devices without mismatch, because the bench runs
the kit's corner models only. With local mismatch, which moves the balance
that holds P (above), prop_or_kp_x1 has been seen to fire falsely within the
10 µs limit at sf and ff at 125 C, in a run with the kit's mismatch models
that no bench of the project repeats.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - acla_dyn_x1
     - acla_dyn_x2
     - acla_dir_x1
     - prop_or_kp_x1
     - acla_ncb_pcb
   * - tt
     - -40 / 27 / 125 / 150
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
   * - ss
     - -40 / 27 / 125 / 150
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
   * - ff
     - -40 / 27 / 125 / 150
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
   * - sf
     - -40 / 27 / 125 / 150
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 838.7 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
   * - fs
     - -40 / 27 / 125 / 150
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000
     - 1000 / 1000 / 1000 / 1000

At sf 27 C, P of prop_or_kp_x1 crosses VDD/2 after 838.7 µs, far above the
10 µs limit but inside the window. It holds at 125 C and 150 C at the same corner.

Planted faults
--------------

Two planted faults delete a keeper, and the retention rows must catch them.
``drop_dyn_keeper`` removes Mk1 and Mk2 of acla_dyn_x1 from schematic and
layout, so that nothing holds x once precharge ends, and
``drop_keeper`` removes M8 of prop_or_kp_x1, so that NOR is never precharged.
signoff plants each in a copy of the project and requires the retention row
of its cell to fail.

How to run it
-------------

``tewa retain`` runs the bench at every corner of the specification through
``signoff sim`` and writes ``build/retain/retention.md`` with a verdict for
each figure, and a plot of every waiting node against time for each corner
and temperature, with a line at VDD/2. ``-corners`` and ``-temps`` narrow the
run, and a partial run replaces only its own rows and plots. The command
fails when a figure misses its limit.
