The settling figures are checked against RC stand-ins for the channel in
doc/runs/settle_check.sp, which needs no kit. Two rows share one output,
each row's level is 2.0 V plus 1000 times its input step, and the output
follows the new row's level through a single RC from the new row's select
edge on. The selects follow the settle testbench's timeline without its
1 us lead-in on the channel's own row: row A's long slot to 10 us, row B's
frame to 60 us, then ten short slots of 3.125 us with the new row nominal, 2 ns late, 2 ns early, 20 ns late and 20 ns early
in both orders. By hand, a slot judged t after its new row's edge keeps
100 exp(-t / tau) % of the step, less the small part that the slot before
it left. With tau = 0.6 us and t = 3.116 us (the slot opened 2 ns late and
followed by a hand-over 2 ns early) that is 0.5523 %. The run is made with

::

   mkdir -p build/settle_check && (cd build/settle_check && ngspice -b ../../doc/runs/settle_check.sp)
   python3 -m verlay.measure.settle build/settle_check
   python3 -m verlay.measure.settle build/settle_check slow

and we call it settle_check below. The full case steps from 3.0 to 1.0 V,
small_top from 3.0 to 3.05 V and small_bottom from 1.05 to 1.0 V, all with
tau = 0.6 us. The slow case is the full case with tau doubled to 1.2 us.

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
     - 0.5523 %
     - 0.5523 %
   * - step_v_full, step_v_small_top, step_v_small_bottom
     - -2.0, 0.05, -0.05 V
     - -2.0000, 0.0500, -0.0500 V
   * - error_pct, tau 1.2 us
     - 7.4016 % (B to A, nominal)
     - 7.4016 % (B to A, nominal)
   * - stress_error_pct, tau 1.2 us
     - 7.1515 %
     - 7.1515 %

The hand figures of the 1.2 us case include what row A's long slot leaves
unsettled of its input step (0.56 mV of 1 V), since the script takes row
A's settled value from that slot. The doubled time constant raises the
figure from 0.55 to 7.4 %. Judging each short slot at its start instead
(a change of the script that was tried and not kept) gives 99.17 %, and
judging the long slots there as well makes the step check fail, because
row A's output then reads 2.0 V before its input step. The unit test of
the script runs this deck whenever ngspice is on the path.
