Second revision and its review
------------------------------

The first schematic missed the settle row by far, its servo ran out of
range at fast, and a random draw of mim_array's parameters gave an array
that the kit's DRC refuses. The channel plan was revised for these three
cases (T1 to T3, and T4 found while revising), from the project's own runs and from probes made in a copy
of the project. One reviewer then read the requirements and the revised plan
and worked five more cases through it by hand (R16 to R20), and the plan was
changed for each of them. The probes behind the revision are not runs of
this repository, and the figures of R16 to R20 have not been recomputed
here. Each case below has its failing case as the plan states it, the fix
that the channel architecture now holds and the test or run that must cover
it. The table after them says what of this exists.

.. list-table::
   :header-rows: 1
   :widths: 14 32 7 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1. The conveyor loop was too slow for the slot
     - On the first schematic the settle testbench's worst case is the
       small step near the bottom, handed from B to A with the new row 2 ns
       early, at 31.5, 45.8 and 19.0 % at tt, slow and fast against 1 %.
       Even the on-time hand-overs leave 3 to 6 %. With Cc at 5.1 pF and the
       pair's tail at 0.5 uA the loop crosses at 0.25 MHz, and the Rc-Cc
       zero sits below that at 136 kHz, so the closed loop keeps a
       pole-zero pair of about 1.2 us. The first settling budget also gave
       the follower 2.7 us of the 3.125 us slot.
     - high
     - The loop gets speed targets in the channel architecture ("Conveyor
       loop"): a crossing, a margin, and no closed-loop pole-zero pair
       slower than 0.3 us (the figures as R19 left them). The slot is
       shared out ("Budgets"). The loop returns the column within about
       0.5 us, the transimpedance node's time constant is at most 0.25 us
       at slow, and the output stage takes 15 pF across the declared range
       to 1 % within 2.0 us. That needs an 18 uA follower or a class-AB
       pull-up, and the full-range case chooses. In a probe, Cc cut to
       1.27 pF left under 0.6 % in the small-step cases at the three
       corners.
     - settle testbench at tt, slow and fast, and the loop testbench at
       its three range points
   * - T2. The servo's output could not balance the leakage at its node
     - With ti at tref the servo still delivers -301 fA at fast, -0.93 pA
       at fast and 70 C, and -1.55 pA at fast, 70 C and 3.6 V, while its
       outputs can give about 150 fA. At fast it walks its output to a rail
       and the column is not centred.
     - high
     - The channel architecture ("Bias and reference") states the
       centring error as I_leak / gm_s, with gm_s = 2 pi f_u Cs / G, and
       bounds each of f_u, Cs and G (see R17).
     - row servo_residual at tt, slow and fast, the ac testbench at 70 C
       and 3.6 V, and a closed-loop servo testbench without holds
   * - T3. mim_array accepted arrays that the kit's DRC refuses
     - A random draw (unit 50.25 um, 11 x 9, no dummies, 249,981 um2 of
       MIM) failed MIM.gR, which holds the MIM area of one layout to
       174,800 um2. The largest array that the parameter checks accept
       (unit 75 um, 16 x 16, with dummies) is about ten times over. A
       column of 16 tiles with the servo's capacitor is over the limit as
       well.
     - medium
     - mim_array refuses an array above the limit. The column shares dummy
       rings between adjacent tiles, and the servo's capacitor is not a MIM
       array.
     - a unit test of mim_array's check just past the limit, and the
       column's DRC in the next release
   * - R16. The CI budget was already over, and the revision added to it
     - The channel architecture ("Budgets") gives 62.3 minutes on two
       cores for the first schematic, before reset, recon and the four
       planted faults. Spread and settle alone take 5,926 core-seconds
       (49 minutes on two cores), where the plan had allowed 25 minutes for
       the channel's whole sign-off. The 20 ns stress cases, which are only
       printed, forced 20 ns steps and took settle from 869 core-seconds
       with 100 ns steps to 2,663. The estimate as planned is 75 to 90
       minutes.
     - high
     - The channel's sign-off in CI gets at most 6,000 core-seconds, split
       by testbench (settle 900, spread 900, loop 700, ac with its 40
       samples, noise and thd 500, reset 300, recon 600, the planted
       faults' reruns 1,500). The printed-only long runs (the 20 ns stress
       cases, the long reconstruction and the transient-noise check) move
       to signoff/channel_long.toml, which a make target runs and CI does
       not. Spread takes one operating point a sample and fewer slots.
     - the two-core timing table in the channel design notes ("Evaluation
       time"), measured again after each change to a testbench
   * - R17. The servo's ten-times rule could not be met, and one of its
       fixes broke the MIM limit
     - The first form of T2's fix asked the servo to deliver ten times the
       worst leakage, 15.5 pA against 0.15 pA today. The hot high-pass row
       lets f_u rise to about 0.48 Hz (4.8 times), the 5 % trim holds G
       at about 3.2 (2.5 times), and a 16-tile column leaves 10 to 20 pF of
       MIM for Cs (0.2 to 0.45 times). Together that is at most about
       0.8 pA, less than the leakage itself.
     - high
     - The centring error (I_leak / gm_s, held to 0.1 V at out) is kept
       apart from the capacity, which must be at least three times the
       worst leakage and comes from a transconductor with a wide linear
       range. Cs is a thick-oxide MOS capacitor, which MIM.gR does not
       count, and the integrator's node has few junctions, guarded by a
       well tied to a buffered copy of the node. For example, 45 pF,
       0.3 Hz and G = 3.2 give a centring error of about 60 mV at 1.55 pA.
     - servo_residual and a centring-error row at tt, slow and fast, at
       70 C and at 3.6 V, and the closed-loop servo testbench
   * - R18. Interpolating each row's reference from long slots hides
       memory in the shared stages
     - The class-AB pull-up's coupled gate recovers with about 24 us and
       leaves 0.4 to 0.5 % when full-range slots alternate. A 10 us long
       slot after the judged slots still holds about two thirds of that, so
       a reference interpolated between long slots absorbs 35 to 60 % of
       it. The testbench then reads 0.2 to 0.3 % where a continuous scan
       shows the whole residue, and it is the same testbench that chooses
       the output stage.
     - medium
     - Each row's settled value at each judged instant comes from a
       reference run in which that row holds the column throughout, with
       the same input steps. Everything else that the hand-overs leave
       counts as settling error.
     - the settle testbench's reference runs, and unit tests of its post
       script on a synthetic run with a known drift and a known memory
   * - R19. The loop targets failed the probe they were drawn from
     - With the zero taken as 1 / (2 pi Rc Cc), the probe's 1.27 pF and
       229 kOhm put it at 547 kHz at tt, below the 0.74 MHz crossing, and
       at 451 kHz at slow, below the 0.5 MHz floor. At slow Cc is 10 %
       high and the crossing falls to about 0.67 MHz, under the 0.7 MHz
       target. The probe still settled to under 0.6 % at the three corners.
     - medium
     - The zero is written with its 1/gm_x term, 1 / (2 pi Cc (Rc -
       1/gm_x)). For the probe that is about 2.1, 1.05 and 0.84 MHz at the
       bottom, the operating point and the top of the range at tt, and
       0.66 MHz at the top at slow. The crossing must be at least 0.7 MHz
       at tt and 0.6 MHz at slow with out at the bottom of the range, with
       at least 60 degrees at every corner and range point. The targets
       guide the choice of Rc and Cc, and the settle testbench decides.
     - the loop testbench at three corners and three range points, and the
       settle testbench
   * - R20. The Mx cut-off check could not see a cut-off
     - The kept 0.5 uA tail is above Mx's least current (0.33 uA at slow
       with out at the bottom of the range), so slewing through Cc can
       still cut Mx off. A check that mx_min_ua stays above zero always
       passes, because a cut-off PMOS still carries picoamperes.
     - medium
     - mx_min_ua, Mx's least current in the judged hand-overs, is held to
       at least 0.1 uA, and the pair's tail is chosen against it.
     - the settle testbench's mx_min_ua at tt, slow and fast, a project
       row (stretch until met)
   * - T4. The settle testbench's tolerances are looser than what it
       measures
     - Found while the plan was revised. The settle transients run at
       reltol = 1e-4 and abstol = 1e-12 A, while 1 % of a 50 mV step is
       about 0.35 uV at a floating gate near 2.7 V that carries
       femtoamperes. The selected row's gate drifts by about 5 nV/us, more
       than the input high-pass would give from the rows' offsets. In a
       probe on the Cc 1.27 pF candidate, ten times tighter reltol and
       abstol moved the small-step figures by at most 0.034 %, but the
       maximum time step (20, 5, 2 and 1 ns) moved them by up to 0.163 %,
       and the long slots carry a ripple of about 1 us period and 6 to
       16 uVpp.
     - medium
     - The settle testbench shows that its time step leaves the figures
       within a tenth of the limit of a finer step, and the drift and the
       ripple are explained in the channel design notes.
     - a step-convergence run at tt and slow

Where these cases stand
~~~~~~~~~~~~~~~~~~~~~~~

Each row says what the repository holds for the case now and which open
issue takes it.

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Case
     - State
     - Taken by
   * - T1
     - Cc is now 1.27 pF (1 x 5 units of 13 um) with Rc kept at 229 kOhm
       and the 0.5 uA tail, Cti is 2 x 2 units of 6.5 um, and the output
       stage is a 16 uA follower (32 units of pb). In the sign-off run
       signoff-2026-12-24 the loop crosses at 0.735, 0.699 and 0.793 MHz
       with out at the bottom of the range at tt, slow and fast, with at
       least 68.6 degrees (fast, bottom), and ti's time constant is 0.199,
       0.224 and 0.175 us. The settle row is met at 0.577, 0.954 and
       0.590 % (100 ns steps). The 12 uA follower left the full range at
       2.34 and 2.58 % at tt and slow, an 18 uA follower 1.20 % at slow and
       over 40 uA of supply, and the class-AB pull-up 0.97 % at slow with a
       history residue that stays from slot to slot, so the 16 uA follower
       was chosen (channel design notes, "Settling", "Output stage").
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot"
   * - T2
     - The servo was redrawn (channel design notes, "Column servo"). The
       1.5 pA of the first schematic was GIDL in the PMOS copy that fed
       the NMOS mirror, with its drain 3.2 V below its gate; in the new
       servo the ti side's copy is NMOS and feeds a PMOS mirror whose
       drains stay within about 1 V of their gates. In
       `signoff sim signoff/channel.toml ac --schematic --corner
       tt,slow,fast --samples 0 --at temp=27,70 --at vdd=3.0,3.3,3.6 --at
       servo_leak=1` the residual is 31.9, 31.4 and 32.5 fA at tt, slow
       and fast and 87.4 fA at fast, 70 C and 3.6 V, where the node's
       junctions leak 7.6 fA and the servo delivers 5.11 pA. Row
       servo_residual (±1,400 fA, a third of the least capacity) is met
       at the three corners, and the new row centring_error (6.8 mV
       against 0.1 V at fast, 70 C and 3.6 V) is met. benches/servo.sp
       releases the integrator from either end of the trim with no hold
       on the servo, and its final error agrees with the ac testbench's
       centring error (2.70 and 2.74 mV against 2.71 mV at tt).
     - issue "A column servo that holds the transimpedance node at every
       corner, hot, and over mismatch"
   * - T3
     - verlay/kit.py holds MIM.gR (174,800 um2), and mim_array's check
       refuses an array whose MIM area with its dummies exceeds it, with an
       error that names the rule. tests/test_mim_array_checks.py has cases
       just inside and just past the limit and the failing draw. The
       channel's arrays held 10,221 (Cin), 75,000 (Cs), 3,549 (Cc) and 169
       (Cti) um2. cascode_mirror's check now also runs the bulk ring's
       latch-up reach that only the layout used to refuse (a 57.24 um
       cascode). Cs is now a MOS capacitor (issue "A column servo that
       holds the transimpedance node at every corner, hot, and over
       mismatch"), and the column and its DRC are not built.
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot" for the check, issue "A column servo that holds the
       transimpedance node at every corner, hot, and over mismatch" for Cs
       off MIM, and the next release for the column
   * - R16
     - The 20 ns stress cases run only from signoff/channel_long.toml
       (stress_cases = 1 with 20 ns steps), and CI's settle testbench runs
       with 100 ns steps. Its reference runs triple its transients, and the
       channel's sign-off, now with the planted fault cc_removed, was timed
       again on two cores (channel design notes, "Evaluation time"). The
       budget stays open on signoff/pending.
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot" (the stress cases moved, the timing of settle and
       of cc_removed)
   * - R17
     - Cs is a 69 pF thick-oxide MOS capacitor (8 x 100/20 sg13_hv_nmos),
       off MIM. The transconductor is a PMOS pair of 0.3/20 in strong
       inversion behind two NMOS followers, which saturates at about 0.4 V
       of input, so the servo delivers 4.3 to 5.4 pA at gm_s of 11.6 to
       13.2 pS. The capacity is 450 times the worst leakage and 50 times
       the worst residual of the nominal runs. f_u is 0.17 to 0.24 Hz and f_hp at most
       0.275 Hz at 70 C. G stays at 6.0 to 8.3 and the node is not guarded
       by a buffered well; both were left because the leakage term of the
       centring error is 0.6 mV (channel design notes, "Column servo",
       which gives the reasons).
     - issue "A column servo that holds the transimpedance node at every
       corner, hot, and over mismatch"
   * - R18
     - Each case of the settle testbench runs twice more, with row A or
       row B selected from 1 us to the end, and verlay/measure/settle.py
       judges every slot against the new row's reference at the same
       instant. Its unit tests include a synthetic run with a drift on
       both rows (cancelled), a memory of 1 mV in the scan alone (counted
       as 2 % of a 50 mV step), a residue just either side of 1 %, and
       missing, garbled or wrong references. On the class-AB pull-up the
       testbench read +0.97, +0.95 and +0.94 % in the alternating
       full-range rises at slow, the memory counted in full.
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot"
   * - R19
     - The hand model (channel design notes, "Hand calculations") gives
       the zero with its 1/gm_x term at the three range points and three
       corners, 2.19, 1.25 and 1.01 MHz at tt and 0.81 MHz at slow's top,
       and its crossing agrees with the loop testbench within 6 %. The
       plan's first figures, 1.05 and 0.84 MHz at tt, needed a gm/Id of Mx
       that the kit does not give, and its third revision quotes the hand
       model's.
       The crossing targets are met (0.735 MHz at tt, 0.699 MHz at slow,
       bottom of the range), and the hand model's slowest closed-loop pole
       is 0.31 to 0.37 us at the top of the range at tt and slow, a factor
       of two below the zero. The settle testbench meets its row.
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot"
   * - R20
     - The settle testbench saves Mx's current and prints mx_min_ua, and
       signoff/channel.toml holds it to at least 0.1 uA as a stretch row.
       It gives 0.0969, 0.0952 and 0.0982 uA at tt, slow and fast, at tt in
       the full-range fall with the new row 2 ns early, 0.3 us after the
       hand-over, so the stretch row is missed and listed.
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot"
   * - T4
     - The drift is the testbench's rshunt acting on the floating gate
       (28 times smaller in a run with rshunt at 1e14 Ohm), and the reference
       runs cancel it. The ripple is 1.3 to 7.7 uVpp and changes with the
       step. On the 100-finger design the 100 ns figures differed from the
       20 ns ones by up to 0.28 %, more than a tenth of the limit. With M1
       in 20 fingers CI runs 20 ns steps with a breakpoint at every judged
       instant, and those figures lie within 0.030 % of a 10 ns run at tt
       and slow (channel design notes, "Time step").
     - issue "Conveyor loop and output stage that settle every hand-over
       inside its slot" (drift, ripple, first step study), issue "M1 in 20
       fingers of 50/2, so that every scanning testbench costs a third and
       the layout step fits in CI" (the step met)
