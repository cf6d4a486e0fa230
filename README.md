# TEWA

TEWA (Trigger-wave Evaluation Array) is a library of trigger-wave propagation
cells for IHP SG13G2, and the shuttle die that carries them. The cells
evaluate the binary trigger wave of the first paper below: a marked pixel
fires, and every pixel whose input u is high fires once one of its four
neighbours has fired. Each cell is a hand-placed Magic layout in the frame of
the kit's sg13g2_stdcell rows (3.78 µm high, 0.48 µm sites, rails and pins on
Metal1), with an xschem schematic, a LEF abstract, a Verilog model and
Liberty tables at three corners.

The first cell, acla_dyn_x1, is the dynamic cell of Fig. 4 of the first
paper, resized for sg13_lv devices at 1.2 V with L = 0.13 µm. Node x is
precharged high by Mpre and discharged by the marker M or by any neighbour
output, through a foot Mu that only conducts while U is high. Y is charged
from U through Mx once x has fallen, and discharged by DIS during precharge.
Three devices that the paper's cell lacks hold a waiting cell at every
corner: a weak keeper of two series pmos (Mk1 and Mk2, gates on Y) holds x
high while Y is low, Mxn holds Y low while x is high, and the foot keeps a
cell whose U is low from discharging x at all. Without them x and Y float
during evaluation, and at 125 C leakage fires the cell within microseconds.
The price is a short path from VDD to VSS while x falls, through the keeper
until Y has risen, so the paper's claim of no direct path even during
switching no longer holds exactly.

| Port | Direction | Function |
|---|---|---|
| U | input | image bit, and the supply of Y |
| M | input | marker, fires the cell |
| YN, YE, YW, YS | input | outputs of the four neighbours |
| DIS | input | discharges Y, high during precharge |
| PRE_N | input | precharges x, low during precharge |
| Y | output | high once U is high and M or a neighbour output has risen, low while DIS is high |
| VDD, VSS | supply | 1.2 V and ground |

A cycle runs in this order: U and M low, DIS high, PRE_N low, then PRE_N
high, DIS low, and U and M applied. During evaluation the inputs only rise.

U is the supply of Y. When a cell fires, Mx charges Y and every input that Y
drives from U, so the driver of U delivers that charge although U's Liberty
capacitance is only the gate of the foot. Size a U driver for the pin
capacitance of U plus the load of Y, and count its delay into that load as
part of the Y rise, because the Liberty arcs of Y assume an ideal U. The die
gives every pixel's U its own kit gate for this reason
(specification, Driving U).

prch_drv_x4 makes that order from one input. DIS follows PRE, PRE_N falls
only once DIS is high, and PRE_N rises before DIS falls. It is an inverter
and two cross-coupled NAND2 gates with the drive of the kit's x4 cells.
Its Liberty arcs are taken with the other output unloaded (1 aF). The PRE_N
fall waits for DIS to rise and the DIS fall waits for PRE_N to rise, so both
edges take longer as the other output's load grows, which STA on these
tables does not see.

| Port | Direction | Function |
|---|---|---|
| PRE | input | high for precharge |
| DIS | output | follows PRE |
| PRE_N | output | complement of PRE, ordered against DIS |

prop_or_kp_x1 is the two-stage propagation gate of the second paper
(Fig. 3). M1 to M5 pull the NOR node low from the neighbour inputs and the
marker, the weak keeper M8 holds it high while P is low, M6 clears P during
precharge and M7 drives P high once NOR has fallen.

| Port | Direction | Function |
|---|---|---|
| PN, PE, PW, PS | input | outputs of the four neighbours |
| M | input | marker |
| PRE | input | clears P, high during precharge |
| P | output | high once M or a neighbour output has risen, low while PRE is high |

acla_dir_x1 is acla_dyn_x1 with an enable in series with each neighbour
pull-down (Fig. 6b of the first paper). Its ports are those of acla_dyn_x1
and CN, CE, CW and CS, and a neighbour input counts only while its enable
is high.

acla_dyn_x2 is acla_dyn_x1 with twice the drive: the pull-downs, the foot
Mu, Mpre and Mx are twice as wide, and so is Mdis, which must still win
against Mx while DIS is high. The keeper and Mxn keep their widths. It has
the ports and pin positions of acla_dyn_x1, so it can replace acla_dyn_x1 in
any array.

acla_ncb_x1 and acla_pcb_x1 are the checkerboard pair of the first paper
(Fig. 5). They alternate like the squares of a checkerboard, so that each
n-type cell has four p-type neighbours and the reverse. Each cell has one
evaluation node, its output Y, and a wave step is one gate. A weak keeper of
two series devices, driven by an inverter from Y, holds Y at its waiting
level. The p-type cell takes the image and the marker inverted, and the
final map of the n-type cells is the complement of their Y.

| Port | acla_ncb_x1 | acla_pcb_x1 |
|---|---|---|
| U | high on an object pixel | low on an object pixel |
| M | high marks the pixel | low marks the pixel |
| YN, YE, YW, YS | outputs of four p-type neighbours, high once fired | outputs of four n-type neighbours, low once fired |
| PRE_N or DIS | PRE_N, low during precharge | DIS, high during precharge |
| Y | high while waiting, falls when the cell fires | low while waiting, rises when the cell fires |

U and M must wait during precharge (low on an n-type cell, high on a p-type
cell), because a pull-down or pull-up that conducts against the precharge
leaves Y between the rails. The Verilog models give an unknown Y in that
state. An input on the edge of an array is tied to its cell's waiting level.

acla_dyn_x1, acla_dyn_x2, acla_dir_x1, acla_ncb_x1 and acla_pcb_x1 are array
cells of width W_A (14 sites), with the neighbour link pins at the same
positions.
prch_drv_x4 (21 sites) and prop_or_kp_x1 (14 sites) are row cells.

## Cells against the kit

The kit's static equivalent of one pixel is sg13g2_nor3_1 on M, YN and YE,
sg13g2_nor2_1 on YW and YS, sg13g2_inv_1 on U and sg13g2_a21oi_1, which
computes Y = U & (M | YN | YE | YW | YS). The table compares it with the
array cells at tt 27 C.

| Figure | acla_dyn_x1 | acla_dyn_x2 | acla_dir_x1 | acla_ncb_x1 | acla_pcb_x1 | kit pixel | Run |
|---|---|---|---|---|---|---|---|
| area (µm²) | 25.40 | 25.40 | 25.40 | 25.40 | 25.40 | 30.85 | cell boundary; the kit Liberty's areas |
| step in a line of eight (ps) | 136.9 | 119.3 | 265.4 | 162.0 (pair) | 162.0 (pair) | 199.3 | bench `step_delay`, kit cells extracted from the kit's layouts |
| step over the kit line's | 0.687 | 0.599 | 1.331 | 0.812 (pair) | 0.812 (pair) | 1 | bench `step_delay` |
| step along row 8 of the extracted acla_array16 (ps) | 165.0 | | | | | | bench `step_array` |
| YW to Y at 96.6 ps and 23.4 fF (ps) | 232 | 192 | 413 | 255 (Y falls) | 317 | 343 | typical Liberty (kit: nor2_1 A to Y falling, then a21oi_1 A2 to Y rising) |
| internal energy of a firing (fJ) | 3.3 | 2.0 | 6.5 | 7.7 | 18.2 | 6.6 | typical Liberty, YW to Y at the same point |
| leakage (pW) | 63 | 156 | 55 | 47 | 111 | 355 | typical Liberty, mean over its states |
| retention | at least 1 ms | at least 1 ms | at least 1 ms | at least 1 ms (pair) | at least 1 ms (pair) | static | `tewa retain` at every corner, -40 to 150 C, on devices without mismatch (Retention) |

The step figures come from `signoff sim signoff/tewa.toml step_delay
--corner tt --at temp=27`, which runs the five lines side by side in one
ngspice deck on extracted netlists, each Y loaded by its neighbours and
2.5 fF of wiring. The checkerboard line alternates acla_ncb_x1 and
acla_pcb_x1, so its step is the mean of one n-type and one p-type firing,
and the idle cells that load it are of the other type. signoff gives the
deck the kit's cells as Magic extracts them from the kit's layouts, with
shared source and drain areas and each cell's own wiring, as it does the
library's cells. The kit's published SPICE netlists give every source and
drain a whole contacted area and have no wiring; with them in place of the
four extracted kit cells, the same deck gives the kit line a step of
236.2 ps at tt 27 C (one run of the deck that signoff wrote), so the
extracted kit line is the like-for-like comparison. Run at each corner with
`--at temp=-40,27,125`, acla_dyn_x1 steps in 0.62 (fs -40 C) to 0.83
(sf 125 C) times the kit line's step, from 88 ps at ff -40 C to 247 ps at
ss 125 C, and every line reaches its last cell at all five corners at -40,
27 and 125 C. The internal energy of the array cells counts only what VDD
delivers, while the charge of Y and its load comes from U, so the two energy
figures are not alike and the energy bench of the 8 x 8 array is the fair
comparison.
The drawn arrays carry more wiring than that estimate: a Y of acla_array16
has about 6.8 fF of wiring beyond the cell's own (specification, Compact
arrays). `signoff sim signoff/tewa.toml step_array --corner tt` fires row 8
of the extracted acla_array16 from its first cell, with every other pixel's
U low, and gives a step of 165.0 ps from cell 2 to cell 6. It runs with the
solver options of `tewa wave`, which take 1.7 minutes where ngspice's
defaults took 8.7 minutes and gave 163.0 ps. The line bench with 6.8 fF of
wiring on each Y (`signoff sim signoff/tewa.toml step_delay --corner tt
--at cwire=6.8e-15`) gives 167.6 ps for acla_dyn_x1 and 233.1 ps for the
kit line, a ratio of 0.72 (270.2 ps for the kit line with the published
netlists). signoff's row `step_array_reach` requires the
wave to reach the last cell of the row at every corner.
acla_dir_x1 is slower than the kit pixel, because each
neighbour pull-down is a series pair and its Mx has three fingers.
acla_dyn_x2 steps 13 % faster than acla_dyn_x1 in the same line, at 2.5
times its leakage. The checkerboard pair is slower than acla_dyn_x1 although
each step is one gate: the n-type Y drives four pmos gates of 0.60 µm, and
every firing waits for the inverter to release the keeper (design review,
Sizing of the checkerboard pair). The internal energy of acla_pcb_x1 counts
VDD's charge of its inner nodes and the keeper's crowbar current, but not
the load, which it charges from VDD.

## Tools

TEWA needs Magic, Netgen, xschem, ngspice, KLayout's Python module
(`$PYTHON_EXE`), OpenSTA (`sta`), OpenROAD-flow-scripts (`$FLOW_HOME`),
tclsh 8.6, gnuplot (Debian's `gnuplot-nox`, for the plots of
`tewa retain`, `tewa wave` and `tewa gamma`), Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs gnuplot and Icarus Verilog from Debian's packages when
they are missing.

It also needs `signoff`, the sign-off command installed on the machine. It
judges DRC, abutment, LVS, extraction, LEF, Liberty, arcs, logic, the
committed views, the specification's benches and the planted faults. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

## Set-up

    make          # build every view of every cell and update lef/, lib/ and verilog/
    make check    # everything that CI runs: build, characterise, signoff, tests
    make test     # the unit tests alone, on cells already built (TEWA_TEST_JOBS files at once)

`make check` builds into `build/` and lets signoff compare the committed
views with the rebuilt ones. Run `make` and commit its views after you
change a cell. Builds and characterisations are file targets, so `make`
after `make check` only copies the views. The unit tests need the built
cells and stop with one line that says so when `build/` lacks them.

## The tewa command

Start Magic from the project root with TEWA loaded:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tewa.tcl

This defines `tewa` in Magic's Tcl interpreter. `bin/tewa` runs the same
interpreter in batch with one command, for example
`bin/tewa char acla_dyn_x1 -corner ss -temp 125`. It prints TEWA's own
lines as they come and keeps Magic's output in `build/logs/`, whose path it
prints when a command fails. A list argument is quoted once for the shell,
for example `bin/tewa retain -temps '{-40 27 125}'` or
`bin/tewa retain -temps '-40 27 125'`.

| Command | What it does |
|---|---|
| `tewa build CELL` | netlists the schematic, writes GDS and LEF from the layout, calls `signoff extract` (extraction and LVS) and writes the Verilog model |
| `tewa char CELL -corner C ?-temp T? ?-out DIR?` | characterises the extracted netlist in one ngspice session, prints its progress by arcs, and writes `build/lib/C/CELL.lib`; a temperature other than the corner's goes to `build/lib/C_TC/` |
| `tewa verilog CELL` | writes the Verilog model with specify delays from the typical Liberty |
| `tewa array SIZE` | draws the compact array acla_array8 or acla_array16 of acla_dyn_x1, writes its GDS, LEF and schematic netlist into `build/arrays/`, and extracts it and matches it with the schematic (`build/extracted/`) |
| `tewa retain ?-temps {-40 27 125}? ?-corners {tt ss}?` | runs the retention bench, writes `build/retain/retention.md` with a verdict for every figure against the specification's limit, and a plot of each waiting node against time for each corner and temperature; it fails when a figure misses its limit |
| `tewa reference -image FILE -marker MARKER -out FILE.pbm` | iterates equation (1) on a PBM image and writes the final y map, and with `-marker border` also the filled image; prints the number of sweeps |
| `tewa wave -image FILE -marker MARKER ?-corner C? ?-temp T? ?-out FILE.pbm?` | runs the extracted acla_array8 or acla_array16 (by the image's size) in ngspice at the corner and temperature given (tt at its own temperature by default), prints the simulated time as it goes, and writes the final Y map, an arrival table in ns and a PNG of arrival times |
| `tewa wave -image FILE -marker MARKER -sim icarus ?-out FILE.pbm?` | the same with the cell's Verilog model in Icarus |
| `tewa gamma -ref rc ?-array N?` | runs the switched-RC array of the second paper, N x N gates (N odd from 5 to 65, 33 by default), in ngspice and in an event model, prints the cardinal and diagonal steps, gamma and p, and writes `build/gamma/rcN.txt` and a contour plot `build/gamma/rcN.png` |
| `tewa gamma -ref cell ?-corner C? ?-temp T?` | measures the line and staircase steps of the extracted acla_array16 in ngspice at the corner and temperature given (tt at its own temperature by default) and writes gamma and p to `build/gamma/cell_C_T.txt` |

A marker is `ROW,COL` (0-based, row 0 at the top), a marker PBM of the
image's size, or `border`. With `border` the command fills holes: u is the
complement of the image, every border pixel is a marker, and the filled
image is the complement of the final y. `tewa build` also reports the n and
p diffusion area on each dynamic node, and writes the table that
`doc/spec.rst` includes. `tewa die` is not built yet and stops with an
error that names its pending row.

## Images and the arrays in Icarus

`tclsh scripts/images.tcl` writes twenty test images with fixed seeds into
`tests/cases/`, each at 8 x 8 and 16 x 16, with an index (`images.txt`)
that gives each image's kind, marker and what it exercises: an unmarked
second object, objects that touch only at a corner, a hole open to the
border through one pixel, long spirals, a marker on a pixel whose u is 0,
and full and empty images. The reference iterates
y = u & (m | y | yN | yE | yW | yS) from y = 0 until nothing changes, which
is equation (1) of the first paper with the cell's own state, so that it
settles where the literal equation would oscillate.

`make arrays` draws acla_array8 and acla_array16 with `tewa array`, and
writes the structural Verilog of both from the cell's model, with every
second row turned by 180 degrees as in the layout, and checks every cell's
neighbours against the grid. The layout generator (`arrays/layout.tcl`)
abuts the cells, turns every second row, draws the north-south links on
Metal2 and the east-west links on Metal3 on the track plan of the
specification, ties the inputs on the array's edge to VSS, and labels every
pixel's U, M and Y as ports. The array schematic is written from the cell's
schematic netlist by `arrays/schematic.tcl`, never from the layout. signoff
judges both arrays as blocks (drc, lvs, pex and lef), and only their
generators are committed. `make icarus` runs both arrays on every image and writes
`doc/icarus.rst`, which compares each final map with the reference. A
mismatch is listed there and printed as a line for the pending list; it
does not stop the run.

Each run works in its own folder under `build/run` and moves its results
into place only when the last step has passed, so a failed run leaves
earlier results untouched. The newest failed folder of each kind is kept
for its logs. An unknown cell, a corner that the specification lacks, a
garbled layout file or a missing extracted netlist stops the command with a
message that names the cause. A partial retention run (one corner, say)
replaces only its own rows of the table and its own plots.

## The arrays in ngspice

`tewa wave` and the bench `wave8` run the extracted compact arrays in
ngspice with ideal sources on every U and M, on DIS and on PRE_N. Each image
is one cycle: precharge until 0.4 ns, PRE_N rises at 0.4 ns, DIS falls at
0.6 ns, and U and M rise at 0.8 ns. Arrivals count from 0.81 ns, the middle
of that edge, and the window gives each pixel of the array 0.5 ns (32 ns for
acla_array8, 128 ns for acla_array16). A pixel is high when its Y is above
VDD/2 at the end of the window, and its arrival is its first rise past
VDD/2, or none. A Y still between 10 % and 90 % of VDD at the end stops the
run with an error. The twenty images of a corner run in one ngspice
session, each from the precharged operating point. The arrays are fed from
a top-level net that is not named VDD, because ngspice renames a net VDD
inside a large subcircuit to `{vdd}` when the deck defines the parameter
vdd, which leaves every cell unpowered.

signoff runs `wave8` at tt 27 C and ss 125 C, and each corner must give the
reference's final map on at least 19 of the 20 images (specification row
`wave8`). To run it alone, use `tclsh bench/wave8.tcl -netlist
build/extracted/acla_array8.spice -corner ss`. With the extracted array,
such runs gave 20 of 20 at all five corners, in 130 to 200 s a corner.

`make examples` runs `tewa wave -image tests/cases/holes16.pbm -marker
border` on the extracted acla_array16 at tt 27 C and requires the same map
as the reference and as Icarus. Its last pixel (row 7, column 7) fires at
1.221 ns in ngspice and at 1.852 ns in Icarus. The ngspice arrival is 0.66
times the Icarus one, because the Verilog model's specify delays are the
typical Liberty's at a load of 23.4 fF, while a Y of the array drives four inputs
and about 6.8 fF of wiring. The ngspice steps of about 157 ps agree with the
165 ps of the bench `step_array`. For a hand check on the
8 x 8 array, the last pixel of the spiral image (38 steps from its marker)
fires at 2612 ps on the schematic at tt, against a hand sum of 2636 ps from
the first delay and 38 steps of a line of eight cells loaded as in the
array. On the extracted array it fires at 6047 ps, 13.5 % later than the
same sum from the extracted line with 2.5 fF of wiring on each Y, because
the drawn links carry more.

## Delay ratio and metric

The switched-RC array models the gate of the second paper. Each gate
discharges C_NOR through one 10 kOhm switch for each input (its marker and
its four neighbours), and once C_NOR is below 0.5 V it charges C_P through a
second switch. Both nodes have 144.27 fF, so each stage takes 1 ns.
`tewa gamma -ref rc` runs three marker patterns. A column of markers gives
the cardinal step, the full anti-diagonal gives the diagonal step, and a
centre marker gives the contour plot. Each step is the mean step along the
centre row, over up to four columns east of the centre, and gamma is the
cardinal step over the diagonal step. An event model fires the same gates in
time order from the exact RC solution, and the command stops when any pixel
or gamma differs from ngspice by more than 1 %. At 33 x 33 ngspice gives
2.0000 ns and 1.5000 ns, gamma 1.3333 and p 1.710, and the event model
1.3319, in about 1.5 minutes. The plot draws a circle and a diamond through
the same cardinal arrival, so that you can see where the contours lie
between the Euclidean and the Manhattan norm. The bench deck
`bench/gamma_rc.sp` is written by `tclsh bench/gamma_rc_deck.tcl` from
`tcl/rcarray.tcl`, and a unit test checks that the committed deck matches
its generator. signoff cannot run it yet, because it refuses a bench that
instantiates none of the library's cells (`signoff/pending`).

The bench `gamma_cell` measures gamma of acla_dyn_x1 on the extracted
acla_array16, with two images in one ngspice session. In the line, U is high
along row 8 and the marker is on its first cell. In the staircase, U is high
on the three-wide band around the main diagonal and the marker is on pixel
0,0, so each diagonal cell is fed by two neighbours at once. Every other
pixel has U low and loads the measured cells through its inputs, so each
measured cell drives four inputs as in an array. T_C and T_S are the mean
steps along the line and along the diagonal, read between cells 4 and 11,
gamma is T_C / (T_S − T_C), and p follows from equation (4) of the second
paper. A gamma outside 1 to 2 stops the bench with an error. Each image
starts in evaluation, from the operating point in which every keeper holds x
high; U rises at 0.1 ns and the marker at 0.5 ns, and a Y that rises before
the marker stops the run, because that is how an unpowered array shows.
`tewa gamma -ref cell` runs the same measurement.

| Corner | T_C (ps) | T_S (ps) | gamma | p |
|---|---|---|---|---|
| tt 27 C | 166.1 | 284.0 | 1.408 | 1.97 |
| ss 125 C | 299.5 | 515.7 | 1.386 | 1.89 |
| ff −40 C | 107.0 | 183.0 | 1.408 | 1.97 |
| sf 125 C | 186.6 | 315.0 | 1.453 | 2.17 |
| fs 125 C | 177.3 | 306.5 | 1.372 | 1.84 |

The table comes from `tclsh bench/gamma_cell.tcl -netlist
build/extracted/acla_array16.spice -corner C`, about 3 minutes a corner.
The table is for ideal sources on U and the marker. A kit gate on each U, as
on the die, lengthens both steps and lowers p; no bench of the project
measures that case. At 27 C gamma is 1.366 to 1.461 at all five corners. The line's step from cell
2 to cell 6 is 165.8 ps, against 165.0 ps from the bench `step_array`, and
on the extracted acla_array8 the same images give gamma 1.416. The contours
of the cell lie close to the Euclidean norm (p = 2) at every corner, while
the switched-RC gate with equal stages gives p = 1.71. `tclsh
scripts/foot_study.tcl` repeats both images on the schematic array with
other widths of the foot Mu (design review, R15).

## Energy of a cycle

The bench `energy` measures the energy of a full cycle of the extracted
acla_array8 and compares it with equation (2) of the first paper. It runs
holes8 with its border markers. The background fills from the border over
35 pixels, five pixels of closed holes keep U high and stay low, and 24
object pixels have U low, three of them under a marker, so every rule of
the count is used. VDD (fed from a net named SUPPLY), every U and M, DIS and
PRE_N are ideal sources. Two cycles run in the architecture's order and the
second is measured, because the first also charges the floating foot nodes
from their operating-point levels. The bench fails when a Y rises above a
tenth of VDD before the markers, when the map before U falls differs from
the reference, or when a cell does not end a cycle precharged.

The energy of each source is VDD times the charge that its supply provides,
as the specification's row `energy_eq2` defines it. For VDD that is its net
charge. For U, M, DIS and PRE_N it is the charge delivered while the source
rises or is high, which a CMOS driver draws from its rail, because charge
that returns to a source while it falls goes to ground through the driver.
The integral of V times I of every source is printed as well, one by one,
and the VDD charge from the markers rising to U and M falling is printed
as the crowbar term. The integrals leave out what the drivers dissipate, so
their total is not compared with equation (2).

Equation (2) sums C VDD² over the nodes that switch: the DIS and PRE_N nets
whole, U where U is high, M under a marker, and x and Y where the pixel
fires. Each capacitance comes from two ramps of the node's own source, over
0.1 ns and 0.2 ns, with the other nodes held at their waiting levels, as
C V = 2 Q(T) − Q(2T), which cancels the conduction of the keeper or Mxn. Y
of pixel 6,2 is checked against its AC admittance and a hand sum.

| Figure at tt 27 C | Value | Run |
|---|---|---|
| supply energy over equation (2) | 1.105 (1.084 to 1.120 at the five corners) | `tclsh bench/energy.tcl -netlist build/extracted/acla_array8.spice -corner C` |
| integral of V times I over equation (2) | 0.641 | the same |
| energy per cell | 21.6 fJ | the same |
| crowbar charge from VDD | 41.6 fC | the same |
| C of Y of pixel 6,2: two ramps, AC at rest, hand sum | 10.29, 10.60, about 11.3 fF | the same |

The measured energy is above equation (2) mainly on VDD (330 fJ against
181 fJ for x), because x is pulled to −0.36 V through Mx when U falls first
and is recharged from there, and because of the keeper's crowbar current.
The energy per cell misses the specification's stretch goal of 20 fJ.

## Routed block

`make block` places and routes `block/tewa_block.v` with OpenROAD-flow-scripts
on the ihp-sg13g2 platform and copies the result to `build/block/6_final.odb`
and `6_final.gds`, which signoff's routed check reads. The block holds an
array of four columns with three rows of acla_dyn_x1, a row of acla_dyn_x2
and a row of acla_dir_x1, a 2 x 4 checkerboard patch of acla_ncb_x1 and
acla_pcb_x1, a line of four prop_or_kp_x1 and a prch_drv_x4 on each
precharge line, and every cell input comes from a kit flip-flop of one load
chain. The p-type cells of the patch take U and M from the inverted outputs
of their flip-flops, and the patch's border reads as a waiting neighbour: 0
beside an n-type cell and 1 beside a p-type cell. The nets that the TEWA cells
drive are kept out of buffering until detailed routing, so the neighbour
links are routed as written. `make check` runs the flow alongside
characterisation, with the committed LEF and Liberty views.

## Characterisation

`tewa char` writes one deck for a cell and corner. It runs every arc over
the kit's 7 x 7 grid of input slew and load with `alter` in a `.control`
block, one thread, and measures the waveforms in Tcl: 50 % delays, 20 % to
80 % slews, input capacitance as charge over swing, leakage in each state
of the cell's set-up, and switching energy above the final state's static current.
Dynamic cells start every run with a precharge, and their inputs only rise
during evaluation.

The deck loads the kit's models and sets the simulator's options as
signoff's arcs decks do (`cornerMOSlv.lib`, `.option noinit klu method=gear
reltol=1e-3 chgtol=1e-16 trtol=0.15` and an abstol of 1 nA per volt of
supply), because fast edges at small loads move by more than the 2 ps that
the arcs check allows when the time step is controlled differently. A cell
may set its own phase times. prop_or_kp_x1 is measured 2 ns after a
precharge that ends with an 83 ps ramp, as signoff simulates it, because the
fall of PRE kicks its P node below VSS and the gate's delay depends on how
far P has recovered.

Leakage is taken at an operating point in each state of the cell's set-up,
starting from the held nodes at their waiting levels (x high and Y low in
the array cells), so that the waiting state, which holds either way at DC,
is the one that a precharge leaves.

Each output's `max_capacitance` is the largest load at which every one of
its transition tables stays within the library's `max_transition` at the
largest input slew.

The Verilog model of a dynamic cell keeps its precharged state (x in
acla_dyn_x1, Y in the checkerboard pair), so a simulation that starts with a
precharge has no unknown loops. Its specify
delays are the typical Liberty's at an input slew of 0.0966 ns and a load of
0.0234 pF. An edge that has no arc in the Liberty file gets a delay of zero,
marked in a comment. The fall of Y from U, M and the neighbour inputs is such
an edge, because in a legal cycle Y falls only through DIS. In the
checkerboard pair the return of Y to its waiting level is such an edge, since
only the precharge makes it.

The checkerboard pair's signoff settings give each cell its own cycles
(`vectors` in `signoff/tewa.toml`): a precharge, U applied, one input fired,
U removed and a precharge again, for each input in turn. The step in which U
leaves a fired cell is not judged, because Y keeps its fired level there
while the combinational function returns to the waiting level.

## Documents

- `doc/spec.rst`: the cell frame measured from kit cells, the array pin
  positions, the track plan and the floorplan of acla_dir_x1.
- `doc/design_review.rst`: the faults found in the plan and what covers each.
- `doc/retention.rst`: how long each dynamic cell holds its state.
- `doc/icarus.rst`: the Icarus arrays on the twenty images against the
  reference (generated by `make icarus`).
- `signoff/tewa.limits.toml`: the specification's limits (locked).
- `signoff/pending`: everything not built or not met yet.

## References

- P. Dudek, "An Asynchronous Cellular Logic Network for Trigger-Wave Image
  Processing on Fine-Grain Massively Parallel Arrays".
- P. Mroszczyk and P. Dudek, "Trigger-Wave Propagation in Arbitrary Metrics
  in Asynchronous Cellular Logic Arrays".

The figures of the first paper come from a 0.35 µm process at 2.5 V and are
context only.
