Shuttle die
===========

The die carries a 16 x 16 pixel array of acla_dyn_x1, a 64-cell cardinal
line, a three-wide diagonal staircase, a self-resetting loop, a ring
oscillator of kit inverters, sg13g2_io pads and a seal ring. Each pixel is a
tile of one acla_dyn_x1 and its own kit scan flip-flops, placed on a regular
grid and routed by OpenROAD. None of it is built yet, and every part has its
row in ``signoff/pending``.

Rules for the die
-----------------

The die must keep the following rules, which came from a second review of
the plan. Each has a pending row until its bench exists.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
     - Pending
   * - Pixel array
     - Each pixel's Y drives a kit gate placed beside the cell, and only that
       gate's output is routed, because a floating Y that runs beside U and M
       nets is lifted by coupling when they rise. A bench of extracted tiles
       with their coupling, in which every adjacent U and M net rises, shows
       that no waiting pixel fires.
     - ``tests:die_y_coupling``
   * - Self-resetting loop
     - The arrival is latched, and PRE is held until a replica x node at the
       far end of the line has recharged, because DIS clears the last Y
       within tens of picoseconds and would otherwise end the precharge at
       once. The extracted loop is simulated at all five corners, and every
       x must recharge in each cycle.
     - ``tests:loop_recharge``
   * - Line and staircase
     - Each structure is tapped near its start and at its end, both taps
       reach the pad through one matched multiplexer, and the step delay is
       taken from the difference of the two delays, because access delay
       would otherwise enter the gamma figure.
     - ``tests:die_gamma_taps``
