The settling figures are checked against RC stand-ins for the channel in
doc/runs/settle_check.sp, which needs no kit. Two rows share one output,
each row's level is 2.0 V plus 1000 times its input step, and the output
follows the new row's level through a single RC from the new row's select
edge on. Each row's reference is the same RC driven by that row's level
alone, selected throughout. The selects follow the settle testbench's
timeline without its 1 us lead-in on the channel's own row: row A's long
slot to 10 us, row B's frame to 60 us, then ten short slots of 3.125 us
with the new row nominal, 2 ns late, 2 ns early, 20 ns late and 20 ns early
in both orders. By hand, a slot judged t after its new row's edge keeps
100 exp(-t / tau) % of the step, less the small part that the slot before
it left. With tau = 0.6 us and t = 3.116 us (the slot opened 2 ns late and
followed by a hand-over 2 ns early) that is 0.5523 %. In the full case
both rows' levels also drift at 10 uV/us, which moves the scan and the
references alike and leaves the error as it is, and Mx's current is a
stand-in of 0.5 uA while row A drives the output and 0.3 uA while row B
does. The run is made with

::

   mkdir -p build/settle_check && (cd build/settle_check && ngspice -b ../../doc/runs/settle_check.sp)
   python3 -m verlay.measure.settle build/settle_check
   python3 -m verlay.measure.settle build/settle_check slow

and we call it settle_check below. The full case steps from 3.0 to 1.0 V,
small_top from 3.0 to 3.05 V and small_bottom from 1.05 to 1.0 V, all with
tau = 0.6 us. The slow case is the full case with tau doubled to 1.2 us
and no drift.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Script on settle_check
   * - error_pct, tau 0.6 us
     - 0.5523 % (A to B, 2 ns late)
     - 0.5523 % (A to B, 2 ns late)
   * - stress_error_pct, tau 0.6 us
     - 0.5865 % (A to B, 20 ns late)
     - 0.5865 % (A to B, 20 ns late)
   * - idle_frame_error_pct, tau 0.6 us
     - 0.5517 %
     - 0.5516 %
   * - drift_uv_per_us
     - 10 (full)
     - 10.000 (full, row A)
   * - mx_min_ua
     - 0.3
     - 0.3
   * - step_v_full, step_v_small_top, step_v_small_bottom
     - -2.0, 0.05, -0.05 V
     - -2.0000, 0.0500, -0.0500 V
   * - error_pct, tau 1.2 us
     - 7.4274 % (B to A, nominal)
     - 7.4273 % (B to A, nominal)
   * - stress_error_pct, tau 1.2 us
     - 7.1495 %
     - 7.1495 %

The doubled time constant raises the figure from 0.55 to 7.4 %. Judging
each short slot at its start instead gives the whole step, about 99 %. An
earlier form of the script took each row's settled value from its longest
slot, and its hand figures for the 1.2 us case included what row A's long
slot left unsettled (7.4016 % then). The unit test of the script runs this
deck with ngspice, and fails if ngspice is not on the path.
