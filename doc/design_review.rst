Design review
=============

An independent review of the TEWA plan found the faults below by working through concrete cases with real numbers. Every fault has a fix, and the last column names the test or run that covers it, or the row of ``signoff/pending`` that stands for it until that test exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - The retention bench held every input low. With U at 0 V, Mx has no source and Y cannot rise, and neighbour inputs held at 0 V break the loop through the neighbours, so a cell that fires within a microsecond once U is high and its neighbour inputs follow its own Y still lasts the whole window.
     - High
     - Each cell is held in evaluation with U high, M low, the enables on and every neighbour input tied to the cell's Y. A false trigger is x below VDD/2 or Y above VDD/2.
     - The bench ``retention`` (signoff's spec rows ``retention_*``) and the unit tests ``retention-state-1`` to ``retention-state-3``, which check that the bench ties each cell's neighbour inputs to its own output. Since the keeper change, acla_dyn_x1 and acla_dir_x1 hold through the 1 ms window at every corner and temperature (Retention).
   * - R2
     - At 125 C the ratio of pmos to nmos off current moves far more between the skewed corners sf and fs than between tt, ss and ff. A cell whose floating nodes are balanced at ff therefore fires on Y at sf and on x at fs.
     - High
     - Corners sf and fs are added at 1.2 V and 125 C, without Liberty, and retention is judged at all five corners.
     - The retention rows run at all five corners. prop_or_kp_x1 failed at sf 125 C until M7 was narrowed to 0.15 um, and now holds everywhere on the corner models, without mismatch; with local mismatch it has been seen to fire falsely (Retention, Measured figures).
   * - R3
     - Iterated as written, equation (1) never settles on a 1 x 3 object marked in the middle, which goes 010, 101, 010 and so on. It also lets a marker on a pixel with u = 0 seed its neighbours, which the cell cannot do.
     - High
     - The reference iterates ``y = u & (m | y | yN | yE | yW | yS)`` from y = 0 until no pixel changes. The term y stands for the state that the cell holds in x.
     - The unit tests ``reference-r3-1`` and ``reference-r3-2`` (the 1 x 3 object, which the literal equation turns 010, 101, 010, and a marker over u = 0) and ``reference-label-1`` (three y maps labelled by reading each pixel).
   * - R4
     - With ``Y = U & (M | YN | YE | YW | YS)`` as a plain continuous assignment, every region of u = 1 without a marker is a loop that starts unknown in Icarus and stays unknown. Images with a second object or a hole then disagree with the reference.
     - High
     - The Verilog model of acla_dyn_x1 keeps the precharge state of x, DIS appears in the Liberty function, and every Icarus run begins with a precharge.
     - The logic check of ``signoff`` on acla_dyn_x1 judges the model against the function, and ``make icarus`` runs acla_array8 and acla_array16 in Icarus on all twenty images, each starting with a precharge, against the reference (``doc/icarus.rst``, and the unit tests ``arrays-icarus-*``).
   * - R5
     - Rows flipped about the x axis bring Y of one row and Y of the next onto the same fixed Metal2 track, so the extracted array fails LVS. Metal at a cell's side also breaks the LEF rule for row cells.
     - High
     - Array pins are on Metal1 and no metal reaches a side. Y, YN and YS sit at distinct x positions, symmetric about the cell centre, and alternate rows of a compact array are rotated by 180 degrees so that each link joins Y to YN or YS. The array generator or the router draws the links.
     - The lef check of ``signoff`` judges the pin layer and the sides, but not the pin positions. The unit tests ``pins-built-*`` compare the pin table of the specification with each built LEF and require the link columns to be at least 0.50 µm apart. signoff's lvs matches the extracted acla_array8 and acla_array16 with the schematics that ``arrays/schematic.tcl`` writes from the cell's, and the unit tests ``layout-*`` check the generator's tracks, the edge ties and the spacing of every net it draws.
   * - R6
     - A compact 16 x 16 macro would have to pass 768 U, M and Y nets across its edge, while Metal2 and Metal3 give about 448 tracks at an 11-site W_A. It would need 21 sites, which makes acla_dyn_x1 larger than the kit's static equivalent.
     - High
     - Each die pixel is a tile of one acla_dyn_x1 and its own kit scan flip-flops, placed on a regular grid and routed by OpenROAD. The compact arrays serve only the extracted simulations.
     - DRC and LVS of the routed die tiles (``die:array16``, ``die:signoff``, pending).
   * - R7
     - A one-wide staircase feeds each cell from a single neighbour, so it reads gamma = 1 and p = 1 for any cell. From a centre marker the RC array gives 1.274 from centre to corner and 1.251 at radius 8, both outside 5 % of 1.333.
     - Medium
     - The RC array is read on flat fronts, which give 2.0 ns and 1.50 ns a step at the centre and gamma = 1.333. The cells are read on a three-wide staircase with gamma = T_C / (T_S - T_C), and a gamma outside 1 to 2 is an error.
     - ``tewa gamma -ref rc``, which CI runs, compares the ngspice RC array with an event model of it and stops when a pixel or gamma differs by more than 1 % (1.3333 against 1.3319 at 33 x 33). The unit tests ``gamma-p-*`` take the p-norm at gamma 1, just under 2, 2 and outside the range, and ``rcarray-*`` check the event model against hand values. signoff cannot judge the row gamma_rc yet, because it refuses a bench that instantiates none of the library's cells (``tewa:spec:gamma_rc``, pending with that reason). The cell's gamma is the bench ``gamma_cell`` on a line and a three-wide staircase of the extracted acla_array16.
   * - R8
     - If U is still high when DIS rises, a fired cell conducts from U through Mx and Mdis to VSS for as long as the two overlap, a charge comparable with the node charge of equation (2).
     - Medium
     - U and M fall before DIS rises, and PRE_N falls only after DIS is high, with the reverse order at the end of precharge. prch_drv_x4 derives this order from one input, and the die gates U and M with the evaluation phase.
     - The bench ``energy``, which applies this order, and the unit tests ``driver-extracted-*``, which run the extracted prch_drv_x4 at all five corners with equal and unequal loads of 50 fF and 300 fF and require DIS to rise before PRE_N falls and PRE_N to rise before DIS falls.
   * - R9
     - A kit buffer on U adds its own internal energy and input charge to every edge, a large share of what equation (2) gives for the cell. Capacitance taken at an operating point also undercounts Y, whose devices change state over the swing.
     - Medium
     - U, M, DIS and PRE_N come from ideal sources, and each source's charge is reported. Each node capacitance is the extracted wiring plus the device charge over a full-swing ramp of that node, in a separate run.
     - The bench ``energy`` (row ``energy_eq2``) with ideal sources and the two-ramp capacitance runs. Y of one pixel reads 10.29 fF from the ramps, 10.60 fF from its AC admittance and about 11.3 fF from a hand sum of its wiring, junction, overlap and gate capacitance (Energy of a cycle, in the README).
   * - R10
     - Eight cells at three corners and 3 minutes each take 36 minutes on 2 cores. The 30 minutes of signoff come on top, before the builds, the block and the tests, which is past the 60 minutes that CI allows.
     - Medium
     - Characterisation gets 1 minute a cell and corner, the block is routed alongside it, every bench has its own budget, and the critical path is planned at 45 minutes.
     - ``.ci/run`` prints the time of each stage, so the CI log shows every stage against its budget. The characterisation budget is one minute a cell and corner.

Review of the keeper change
---------------------------

The first drawn acla_dyn_x1 and acla_dir_x1 lost their precharged state
within 0.04 µs to 6 µs at 125 C, so both gained a foot Mu (gate U) under the
neighbour pull-downs, a weak keeper of two series pmos Mk1 and Mk2 (gates Y)
on x, and Mxn (gate x) from Y to VSS. A second review of that change found the
faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R11
     - The single nmos strip of acla_dir_x1 grows by the gates and contacts of Mu and Mxn to about 6.10 µm, which no longer fits the 5.76 µm of a 12-site W_A.
     - High
     - acla_dir_x1 and acla_sync_x1 were floorplanned again before any cell was redrawn, and W_A is restated as 14 sites (6.72 µm) from acla_dir_x1, the wider of the two (specification, Array cells).
     - signoff's drc, abutment, lvs, pex and lef on both redrawn cells, the unit tests ``pins-built-*`` on the new pin tables, and the routed block, which places every array cell at the new width.
   * - R12
     - With its clocks on, acla_sync_x1 is the paper's cell, whose floating nodes the first drawn cells could not hold, and the checkerboard cells face the same balance on their evaluation nodes.
     - High
     - acla_sync_x1 takes the foot, the keeper and Mxn (14 devices, floorplanned in the specification), and each checkerboard cell a weak keeper on its evaluation node.
     - The retention row of the checkerboard pair (``retention_acla_ncb_pcb``), which holds each cell's inputs on the other's output, and that of acla_sync_x1, pending until the cell is drawn (``tewa:spec:retention_acla_sync_x1``).
   * - R13
     - Ramping Y with x at VDD (Mxn on), or x with Y at 0 V (keeper on), draws a charge that grows with the ramp's length, because the holder conducts. A single ramp therefore reads conduction as capacitance.
     - High
     - Each node is ramped over T and over 2T, and C V = 2 Q(T) − Q(2T), in which the conduction cancels. One node is checked against its AC admittance.
     - The bench ``energy`` (row ``energy_eq2``), and the unit test ``energy-ramp-2``, in which a resistor across a 10 fF capacitor to either rail leaves the two-ramp result within 1 %, while a single ramp reads 25 or 5 fF.
   * - R14
     - The net charge of U hides the charge that Y returns to U when U falls first, and VDD's charge through the keeper while x falls. The two errors partly cancel, so a ratio within 25 % would not show agreement with equation (2).
     - Medium
     - Each source's energy is reported as the integral of V times I, and VDD's charge during evaluation as a separate crowbar term.
     - The bench ``energy`` prints each source's supply energy and its integral of V times I one by one, and the VDD charge from the markers to the fall of U and M as the crowbar term (41.6 fC at tt 27 C). Its ratio is the supply energy over equation (2), as the specification's row defines it.
   * - R15
     - A narrow foot shared by the pull-downs slows a cell fed by one neighbour and one fed by two alike, which flattens gamma and p.
     - Medium
     - Mu is 0.60 µm, the width of the four 0.15 µm pull-downs that it may carry at once.
     - The bench ``gamma_cell`` (row ``gamma_cell``) on a line and a three-wide staircase of the extracted acla_array16, with p against the foot's width below (Foot width and gamma).

Foot width and gamma
~~~~~~~~~~~~~~~~~~~~

``tclsh scripts/foot_study.tcl`` runs the two images of the bench
``gamma_cell`` on the schematic acla_array16 at tt 27 C with the foot Mu at
four widths, and on the extracted array as drawn. The schematic has no
wiring, so its steps are about 2.4 times shorter than the extracted ones.

.. list-table::
   :header-rows: 1

   * - View
     - Mu (µm)
     - T_C (ps)
     - T_S (ps)
     - gamma
     - p
   * - schematic
     - 0.3
     - 81.19
     - 144.23
     - 1.288
     - 1.58
   * - schematic
     - 0.6
     - 68.22
     - 117.44
     - 1.386
     - 1.89
   * - schematic
     - 1.0
     - 63.51
     - 107.74
     - 1.436
     - 2.09
   * - schematic
     - 1.5
     - 61.35
     - 103.45
     - 1.458
     - 2.19
   * - extracted, as drawn
     - 0.6
     - 166.09
     - 284.05
     - 1.408
     - 1.97

A narrower foot flattens gamma, as R15 predicts. At the drawn 0.60 µm the
extracted cell gives p between 1.84 and 2.17 at the five corners, close to
the Euclidean norm, so the foot was not widened.

Sizing of acla_dyn_x1
~~~~~~~~~~~~~~~~~~~~~

The sizes were first chosen in a schematic-level study: the twelve devices
with 1 fF of wiring on x and 3 fF on Y, a line of eight cells each loaded by
four neighbour inputs and 1.5 fF for each, the kit line beside it, the
keeper against one pull-down at five corners and three temperatures, and the
retention state for 1 ms at -40, 27, 125 and 150 C. Those ngspice decks were
not kept in the project. Every set held its state and fired everywhere, so
speed decided. All widths are in µm, Mxn and each keeper device 0.15 µm.

.. list-table::
   :header-rows: 1

   * - Set
     - Mpre
     - Pull-downs
     - Mu
     - Mx
     - Mdis
     - Step over the kit line's, tt 27 C
   * - A
     - 0.3
     - 0.15
     - 1.0
     - 0.3
     - 0.3
     - 0.868
   * - B
     - 0.3
     - 0.15
     - 1.0
     - 0.6
     - 0.3
     - 0.611
   * - C
     - 0.15
     - 0.15
     - 0.7
     - 0.75
     - 0.15
     - 0.574
   * - E
     - 0.15
     - 0.15
     - 0.7
     - 0.6
     - 0.15
     - 0.620
   * - G
     - 0.15
     - 0.15
     - 0.6
     - 3 × 0.15
     - 0.15
     - 0.543

Wider pull-downs were slower, because they load every neighbour's Y. Fingers
of 0.15 µm carry more current per µm in the kit's models than one wide
finger, so Mx is drawn as narrow fingers. With set G a cell fed by one
neighbour fired in 120.6 ps at tt 27 C and one fed by two in 90.8 ps; the
ratio moved only from 0.733 to 0.786 as Mu went from 2.0 µm to 0.3 µm, so
Mu is 0.60 µm, the width of the four pull-downs that it may carry at once.

The drawn cell was then measured with the bench ``step_delay`` on its
extracted netlist (``signoff sim signoff/tewa.toml step_delay --corner tt
--at temp=27``), against 199.3 ps for the kit line:

.. list-table::
   :header-rows: 1

   * - Layout
     - Wiring on x / Y (fF)
     - Step (ps)
     - Over the kit line's
   * - set G as first drawn
     - 2.16 / 1.81
     - 163.1
     - 0.818
   * - x kept short and on poly, Mx four fingers
     - 1.70 / 1.26
     - 133.6
     - 0.670
   * - Mdis 1.20 µm (two fingers), so that DIS wins against Mx
     - 1.70 / 1.26
     - 137.0
     - 0.688

Mdis had to grow because signoff's logic and arcs checks raise DIS while U
and the pull-downs are still high. x then stays low, and Mx, fed from U,
holds Y near 0.9 V against a 0.15 µm Mdis, where the Liberty function needs
it within 10 % of VSS.

Sizing of the checkerboard pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair was sized in a schematic-level study of a checkerboard line of
eight cells, each Y loaded by its two line neighbours, two inputs of idle
cells of the other type and 2.5 fF of wiring, beside the extracted line of
acla_dyn_x1, at tt 27 C. Those ngspice decks were not kept in the project.
Each cell's keeper fights its pull-down or pull-up until the inverter turns
it off, so the keeper's strength against the firing path decided the step.
All widths are in µm, the inverter devices 0.15 µm, and each keeper is one
0.15 µm device or, where marked, two in series.

.. list-table::
   :header-rows: 1

   * - p-type pull-ups / head
     - n-type pull-downs / foot
     - Keepers
     - Mean step (ps)
   * - 0.30 / 1.2
     - 0.15 / 0.6
     - one device each
     - p-type Y stuck at 0.2 V
   * - 0.30 / 1.2
     - 0.15 / 0.6
     - series nmos, one pmos
     - 309
   * - 0.60 / 2.4
     - 0.30 / 1.2
     - series nmos, one pmos
     - 145
   * - 0.60 / 2.4
     - 0.30 / 1.2
     - series in both
     - 132

One nmos keeper of 0.15 µm held the p-type Y at 0.2 V against a 0.30 µm
pull-up, because the nmos carries about twice the current of a pmos of its
width, so both keepers are two devices in series and each cell has eleven
devices, one more than the plan's estimate. The drawn pair steps in 162.0 ps
on its extracted netlists (``signoff sim signoff/tewa.toml step_delay
--corner tt --at temp=27``), against 136.9 ps for acla_dyn_x1 and 199.3 ps
for the kit line, so the paper's single gate a step does not make the pair
faster here. The n-type Y drives four pmos gates of 0.60 µm, and each firing
waits for the inverter to release the keeper.

The same study showed that the precharge cannot win against a firing cell.
With U and M active during precharge, Y settles between the rails (up to
0.19 VDD on the n-type cell and 0.75 VDD on the p-type cell at sf 125 C),
where the Liberty function needs it within 10 % of a rail. A 0.15 µm Mpre or
Mdis keeps the load on Y small, so the pair keeps them narrow and requires U
and M to wait during precharge, as the cycle of acla_dyn_x1 already does.
signoff's ``legal`` setting says so for each cell, and the Verilog models
give an unknown Y in that state.

Equations (1) and (2) are those of *An Asynchronous Cellular Logic Network for Trigger-Wave Image Processing on Fine-Grain Massively Parallel Arrays* (Sections I and III). Gamma and the p-norm follow equation (4) of *Trigger-Wave Propagation in Arbitrary Metrics in Asynchronous Cellular Logic Arrays* (Section III).

Second review
-------------

Three further cases were later raised against the plan by reading it. All three concern the die, which is not built yet, so each row gives the rule that the die's description (Shuttle die, Rules for the die) now carries and the pending row that stands for the case. C1 was run on two extracted cells with the bench ``coupling`` (``signoff sim signoff/tewa.toml coupling --corner tt``). On the first drawn cells the waiting cell's Y stepped to 0.49 V when a 6 fF neighbour net rose, and the cell fed by it fired, so the case held. Mxn now holds Y low whenever x is high: the same bench at each of the five corners gives a peak of 0.31 V (ff) to 0.35 V (sf) on the waiting Y, which Mxn pulls back to within 12 µV of VSS one nanosecond after the edge (ya_step_v), and the cell fed by it fires at none of them. The die's rule stays until die tiles are simulated with their own coupling, because a larger coupling or a slower U and M edge could still lift Y past the neighbour's threshold. C2 needs prch_drv_x4 and the loop, which are not drawn, so it was not simulated. C3 holds by the hand calculation in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 45 35 15

   * - ID
     - Case
     - Rule
     - Pending
   * - C1
     - After precharge the die's Y nodes float, and they are routed as ordinary nets beside U and M nets. About 6 fF of coupling on a 16 fF node gives a step of about 0.45 V when those nets rise, which can false-trigger a waiting pixel. The retention bench holds single cells and wave8 drives ideal sources, so neither can show it.
     - Each die pixel buffers its Y with a kit gate placed beside the cell, so only driven nets are routed. An ngspice bench of extracted die tiles with coupling raises every adjacent U and M net.
     - ``tests:die_y_coupling``
   * - C2
     - In the self-resetting loop DIS discharges the last Y within tens of picoseconds, and that removes PRE. PRE_N then rises after a very short pulse or never falls, the x nodes stay low, and the loop oscillates through the driver and the last cell alone at a plausible but meaningless frequency.
     - The arrival is latched, and PRE is held until a replica x node at the far end of the line has recharged. The extracted loop is simulated at all five corners, and every x must recharge in every cycle.
     - ``tests:loop_recharge``
   * - C3
     - Pad and launch delay swamps the delays of the line and the staircase. Take a 40 ps cardinal step, gamma = 1.33 and 2 ns of access delay on each path. Over 64 steps the line takes 2.56 ns and the staircase 4.48 ns (70 ps a step), so the pads read T_C = (2.56 + 2)/64 = 71 ps and T_S = (4.48 + 2)/64 = 101 ps. The formula then gives gamma = 71/(101 - 71) = 2.4 instead of 1.33.
     - Each structure is tapped near its start and at its end, both taps pass through one matched multiplexer and pad, and the step is taken from the difference of the two arrivals.
     - ``tests:die_gamma_taps``
