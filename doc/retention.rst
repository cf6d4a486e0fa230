Retention
=========

A waiting cell holds its precharged state only in its node capacitances, so
leakage at high temperature decides how long an array can wait for a wave.
The bench ``retention`` holds acla_dyn_x1, acla_dir_x1 and prop_or_kp_x1 in
their worst waiting state: evaluation after a precharge, U high, M low, the
enables on, and every neighbour input tied to the cell's own output. A false
trigger is x or NOR below VDD/2, or Y or P above VDD/2. The figure is the
time from the end of precharge to the first false trigger, and a cell that
holds through the 1 ms window reports 1000 us. The specification asks for at
least 10 us at every corner at -40, 27 and 125 C.

Measured figures
----------------

The table was made by ``tewa retain -temps {-40 27 125}`` on the extracted
cells as committed (µs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - acla_dyn_x1
     - acla_dir_x1
     - prop_or_kp_x1
   * - tt
     - -40 / 27 / 125
     - 824 / 31.2 / 0.526
     - 778 / 29.7 / 0.273
     - 1000 / 1000 / 1000
   * - ss
     - -40 / 27 / 125
     - 1000 / 751 / 6.18
     - 1000 / 707 / 5.25
     - 1000 / 1000 / 1000
   * - ff
     - -40 / 27 / 125
     - 46.7 / 2.20 / 0.0755
     - 44.2 / 2.20 / 0.0404
     - 1000 / 1000 / 1000
   * - sf
     - -40 / 27 / 125
     - 475 / 17.7 / 0.298
     - 459 / 17.2 / 0.272
     - 1000 / 838 / 1000
   * - fs
     - -40 / 27 / 125
     - 735 / 27.3 / 0.388
     - 654 / 24.3 / 0.387
     - 1000 / 1000 / 1000

prop_or_kp_x1 meets the specification everywhere, also at 150 C, because
its keeper holds NOR statically and M6 (3.12 µm) outweighs M7 (0.15 µm) on
P. M7 was 0.30 µm at first, and P then rose past VDD/2 after 1.7 µs at sf
125 C.

acla_dyn_x1 and acla_dir_x1 miss the specification at 125 C at every corner
and at 27 C at ff. Both nodes float: x falls under the pull-down leakage,
Y rises under the leakage of Mx and the gate leakage from x, and each
change turns the other's devices further on, so the pair collapses
together. Their rows stay open in ``signoff/pending``.

Sizing attempts for acla_dyn_x1
-------------------------------

Attempts 2 and 3 were run at schematic level by
``scripts/retention_sizes.sh`` (the eight devices with 3 fF of wiring on x
and on Y, 125 C, a 200 µs window), attempt 1 on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mpre / Mdis / Mx (µm)
     - Result at 125 C
   * - 1, as drawn
     - 4.48 / 0.72 / 0.30
     - 0.0755 (ff) to 6.18 (ss) µs, none held
   * - 2
     - 4.48 / 2.0 / 0.15
     - held at tt and ss, 0.0575 µs at ff, 0.491 µs at fs, 1.31 µs at sf
   * - 3
     - 12 / 4.0 / 0.15
     - held at tt, ss, ff and sf, 3.65 µs at fs

Only Mpre 12 µm with Mdis 8 µm held at all five corners. That is about
20 µm of device width more than acla_dyn_x1 has, which needs a cell of
roughly twice W_A and more area than the kit's static equivalent
(30.8 µm²). The limit is therefore out of reach within W_A with sg13_lv
devices at L = 0.13 µm.
