Third revision and its review
-----------------------------

The schematic met the six binding rows at tt, slow and fast, and a probe
in a copy of the project found that M1's 100 separate fingers were most of
the devices in every scanning testbench. The plan now draws M1 as 20
fingers of 50/2, restates the supply budget with the 16 uA follower and the
0.5 uA tail, corrects the figures of the loop's zero to the project's hand
model, and notes that signoff sums the MIM of every cell that a
configuration lists. One reviewer read only the requirements and the
revised plan and worked five cases by hand (R21 to R25), and the plan was
changed for each. As for the second revision, the figures of the failing
cases are the plan's, and only those named under "Where these cases stand"
were run here.

.. list-table::
   :header-rows: 1
   :widths: 14 32 7 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R21. The settle row at slow has no room left for extraction
     - At slow the full-range rise needs 2.0 us of slew at 16 uA into
       15 pF, and the transimpedance node runs at 0.224 us against its
       0.25 us share. Extraction adds Rt's body and the wiring at ti and the
       follower's well and wiring at out, and about 6 % more capacitance at
       ti takes most of what the row has left at slow. In a copy of the
       project, with 0.2 pF more at out and 50 fF more at ti, the settle
       testbench read 1.313 % at slow (100 ns steps).
     - high
     - The conveyor's layout adds at most 50 fF to ti and 0.2 pF to out
       inside the cell. The sizing study judges settle in every trial at
       slow with both allowances, and its chosen point keeps the settle
       testbench at most 0.9 % there.
     - the sizing study's settle run with the allowances, and the settle
       testbench on the extracted conveyor
   * - R22. The CI budget had no margin and rested on schematic timings and
       a coarse step
     - The channel's 6,000 core-seconds and 10 minutes for everything else
       filled the whole 60 minutes, with no line for the layout sign-off,
       the faults' extraction or the slower extracted netlists. Settle's
       share assumed 100 ns steps, which moved its figures by up to 0.28 %
       against 20 ns ones while the row kept 0.05 % at slow.
     - high
     - CI is planned to 50 minutes on two cores in named lines, among them
       one for the layout sign-off. M1 in 20 fingers cuts the scanning
       testbenches to about a third, and settle runs with 20 ns steps in
       CI with a breakpoint at each judged instant.
     - the two-core timing table in the channel design notes, measured
       with nothing else running after each change, and the tile's first
       sign-off timed on two cores
   * - R23. The spread row is judged with tt's gain and range, but slow
       clips more rows
     - At slow the gain is about 1 dB higher and the range no wider. With
       tt's spread each side keeps about 2.7 sigma, so about 0.8 % of rows
       clip at 1 mVpp, and the thd testbench cannot see it because the
       servo nulls its own row's offset.
     - medium
     - The Monte Carlo study gives the clipping margin in sigma at each
       corner from that corner's gain and range, and the sizing study aims
       the gain so that every corner keeps at least 3 sigma.
     - the Monte Carlo study's table of margins per corner, and the sizing
       study's chosen point
   * - R24. The loop's zero moves into the right half-plane when hot
     - At fast and 70 C with Rc 10 % low (206 kOhm) and Mx at the bottom of
       the range (0.32 uA), 1/gm_x is about 212 kOhm, above Rc, which costs
       8 to 11 degrees. While the plan was revised, the loop testbench gave
       57.8 degrees at fast, 70 C and 3.0 V with out at the bottom of the
       range.
     - medium
     - Rc is held to at least 1.25 times 1/gm_x at that crossing, by its
       value or as a MOS resistor biased from a copy of Mx, and make
       crossings runs the loop testbench.
     - a project row on the phase margin at fast, 70 C and 3.0 V, the
       sizing study's constraint, and make crossings
   * - R25. The area budget still counted the servo's capacitor as MIM,
       twice with the listed cells
     - The plan counted 75,000 um2 of a 95,000 um2 channel's MIM as the
       45 pF servo capacitor, which the servo section had moved to a MOS
       capacitor, and with preamp, bias and conveyor listed beside channel
       signoff sums it twice (190,000 against 174,800 um2).
     - medium
     - The servo's capacitor comes off MIM (about 12,000 um2 a channel,
       24,000 as the configuration lists it), and each configuration's
       total MIM is stated.
     - the kit's DRC in the channel's sign-off, and mim_array's own check

Where these cases stand
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - What the repository holds
     - Taken by
   * - R21
     - Not run here. The settle testbench has no allowance parameters yet,
       and the plan's 1.313 % at slow comes from its probe. With M1 in 20
       fingers and 20 ns steps the settle testbench reads 0.748 % at slow
       without the allowances (channel design notes, "Settling"). Listed on
       signoff/pending (verlay:case:settle_allowances).
     - issue "The channel sized by the study: the chosen point through
       every testbench and the crossings"
   * - R22
     - M1 is drawn as 20 fingers of 50/2 and the replica as 2, settle runs
       with 20 ns steps in CI and a breakpoint at every judged instant, and
       its figures lie within 0.030 % of a 10 ns run at tt and slow. The
       clean-clone .ci/run of commit 20ccec0 took 29.1 minutes on two cores
       with nothing else running (2.1 minutes for installation, builds,
       unit tests and the primitives, 20.7 for the channel's testbenches,
       6.3 for the two planted faults), and the channel's sign-off of the
       100-finger design 48.2 minutes on its own (channel design notes,
       "Evaluation time"). The layout sign-off and the sizing rerun are not
       built, so their lines are not measured and the budget stays listed.
     - issue "M1 in 20 fingers of 50/2, so that every scanning testbench
       costs a third and the layout step fits in CI"
   * - R23
     - Not built. The Monte Carlo study and its table of margins per corner
       do not exist (verlay:study:monte_carlo on signoff/pending).
     - the Monte Carlo study, and the sizing issues
   * - R24
     - Not built. The row on the phase margin at fast, 70 C and 3.0 V is
       not written (verlay:spec:pm_hot_low on signoff/pending), and make
       crossings does not exist.
     - issue "The channel at every crossing of the specification's ranges:
       make crossings, the loop when hot at low supply, the operating point
       when cold"
   * - R25
     - The servo's Cs is now eight sg13_hv_nmos fingers of 100/20 in
       inversion (69 pF, 16,000 um2 of gate), so the channel's MIM is Cin,
       Cc and Cti alone (13,939 um2 with dummies). No cell has a layout, so
       the kit's DRC has not counted it. mim_array's own check refuses an
       array past MIM.gR.
     - issue "A column servo that holds the transimpedance node at every
       corner, hot, and over mismatch", and the layout issues
