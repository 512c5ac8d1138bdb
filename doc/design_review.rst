Design review
=============

The channel plan was reviewed once before any design work began. The
reviewers had only the requirements and the plan, and they worked concrete
cases through it by reading and hand calculation. A second review, also by
reading, added three cases. Nothing in either review was simulated, and no
simulation has been run for this document. The findings and the fixes they
led to are below, R1 to R10 from the first review and S1 to S3 from the
second. The plan is cited as the channel architecture. The reference design
is "A 16×16 Multi-electrode Array with Integrated CMOS Amplifiers for Neural
Signal Recording", whose Section III describes the pre-amplifier, the
conveyor and the row scanning.

Where the work stands
---------------------

Only the first step of the order of work is under way, which is the device
layer with the diff_pair and guard_ring primitives. The channel's cells
(preamp, bias, conveyor and channel) do not exist yet, and neither do its
testbenches (ac, noise, thd, loop, settle, reset and recon), the sizing
study, the crossings study or the Monte Carlo target. So no row of the table
below has been run. The last column names the test or run that will cover
each finding and the step that builds it:

#. device layer, diff_pair and guard_ring
#. cascode_mirror, mim_array and pseudo_resistor with their testbenches
#. schematics of preamp, bias, conveyor and channel, with every testbench
#. sizing
#. layout of the cells, with the planted faults
#. hand-over views
#. crossings, Monte Carlo and pitch studies
#. next release

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 32 7 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1. The non-overlap gap drives out to a rail
     - In the 100 ns gap between selects no row conducts, so Mx has to
       source all 10 uA of M3. The k = 10 mirror pushes the transimpedance
       node to its compliance (about 3 V) within nanoseconds and out rises
       to about 2.1 V. If the next row sits near 0.3 V, the 8 uA sink slews
       15 pF at 0.53 V/us and needs 3.4 us, with 3.0 us of the slot left.
       The plan's settling items also added up to more than 3.125 us.
     - high
     - We drop the non-overlapping selects of the reference design
       (Section III). Every pre-amplifier keeps its current and steers it
       to col through M2 or to dump through M2b, and rows hand over at one
       shared edge, so the column current never stops. The follower sink is
       sized for the worst step over the declared range (11 uA), and the
       supply budget becomes 32.5 uA.
     - settle testbench, hand-over in both orders with nominal edges and
       with the new row 20 ns late and 20 ns early. Not built yet, it comes
       with the channel schematics and testbenches (step 3).
   * - R2. Selecting a row kicks M1's floating gate
     - With M2 off, M1's drain sits at vdd and falls about 0.4 V at
       selection. Through about 40 fF of gate-drain overlap, plus channel
       charge as M1 re-enters saturation, this moves the 13 pF gate node by
       about 1.2 mV. The pseudo-resistor holds the average at v1, so the
       selected gate sits about 1.15 mV low, which is 1.5 V at out. The
       static ac, noise and thd testbenches never see this state.
     - high
     - The current steering of R1 keeps M1's drain and current constant,
       so no charge moves onto the gate while rows are scanned.
     - settle and recon testbenches with scanned rows starting from idle
       rows, and a slot that follows an idle frame. Not built yet, step 3.
   * - R3. DC errors of the column current are multiplied by about 8 MOhm
     - A 1 Vpp output is only ±62 nA at Mx. The replica's source-drain
       voltage (0.75 V) against M1's (0.4 V) alone gives 0.35 to 1 % of
       current error, and the PMOS pair (M1, replica) and NMOS pair (M3,
       sink) drift apart at ss and ff. The transimpedance node moves by 0.3
       to 0.85 V, so no fixed sizing centres all three corners. The 1:10
       replica against M1 adds 0.46 V (1 sigma) common to the column.
     - high
     - A cascode holds the replica's drain at M1's drain level. A slow
       column servo (pseudo-resistor into a MIM integrator, unity gain
       below 0.1 Hz) trims M3's current so that the node's average sits at
       its reference, where the reference design trimmed it with an
       adjustable off-chip source (Section III). The per-row spread from M1
       (about 0.19 V, 1 sigma) remains, and the output range is declared
       for it (see S1).
     - ac.vout_dc row over 40 mismatch samples, and ac, thd and settle at
       all three corners. Not built yet, step 3.
   * - R4. The output has no room at the bottom
     - out sits one follower VGS (about 0.8 V with body effect) below the
       transimpedance node. With the node at 1.6 V, out rests at 0.78 V at
       tt and 0.70 V at slow, and the negative peak of the THD test reaches
       0.2 V, below the sink's compliance.
     - high
     - The node's reference moves to about 2.0 V and out to about 1.2 V.
       The declared range is 0.35 to 2.2 V, and the node swings ±0.6 V
       because a_sf is about 0.8. S1 shows that the top of this range
       cannot be reached.
     - thd at the slow corner, and the ac.vout_dc row over mismatch. Not
       built yet, step 3.
   * - R5. The gain budget used the gm of a different M1
     - The gain line took gm1 = 180 uS from a 1000/2 device, while the
       other lines assumed a 200/5 device with about 117 uS at 10 uA. The
       gain then came to 56.3 dB at tt and 55.4 dB with Rt 10 % low, below
       the 57 dB bound.
     - high
     - One reference M1 serves every budget: W/L = 500/2 at 10 uA, with
       gm1 = 198 uS, Cgg = 2.1 pF, a_in = 0.81, a_sf about 0.8 and k·Rt
       about 7.8 MOhm at tt. M1 alone gives 1.8 uVrms.
     - ac at three corners, and the gain worked out in the design notes
       compared with the schematic's ac result. Not built yet, step 3.
   * - R6. The settle inputs never reached the gate
     - Quasi-static ±0.5 mV sources at in are blocked by Cin at the
       operating point, so both rows settle to the same level. The error
       is then divided by a step near zero, or, against the nominal step,
       reads 0 % for a stuck output.
     - medium
     - The row inputs are stepped after the operating point, so that one
       row's output sits at the top of the declared range and the other's
       at the bottom. The testbench fails when the measured step is not
       within 20 % of the expected one or a value is missing or not
       finite. The settled value comes from a run with a long slot.
     - settle testbench, and a unit test of its measurement with a planted
       stuck output and a missing value. Not built yet, step 3.
   * - R7. The loop testbench left out the column wire
     - The real column is 3.2 mm of Metal2 or Metal3 (0.3 to 0.5 pF) that
       no extracted cell contained. The second pole drops from about 4 MHz
       to 2.4 MHz, and a loop tuned to 60 degrees in the testbench keeps
       about 46 degrees on the real line.
     - medium
     - Each preamp tile carries its 200 um piece of col, and the loop,
       settle and recon testbenches place 16 extracted tiles. Rc and Cc
       are chosen with that load at the lowest Mx current of any corner.
     - loop at three corners on extracted tiles, and the pole and zero
       table of the sizing notes. Not built yet. The loop testbench comes
       in step 3, the table with sizing (step 4) and the extracted tiles
       with the cell layouts (step 5).
   * - R8. Reset release and a pseudo-resistor that is fully off
     - With vre at vdd in readout, M0 has a VSG of about -0.75 V and is
       off, so nothing removes charge from the gate. f_hp_hz then reports
       leakage or the simulator's gmin (1e-12 S on 13 pF gives 12 mHz).
       Releasing a reset from a 1 x 1 um M0 puts about 4 fC on the gate,
       0.43 V at out.
     - high
     - In readout vre sits at a bias near M0's terminals (pin vreb, taken
       from v1), so M0 conducts in deep weak inversion and sets the corner.
       M0 is drawn small, so that a reset release puts less than 1 fC on
       the gate.
     - reset testbench (pedestal_v, recovery_ms), and the ac testbench
       with gmin well below M0's conductance. Not built yet, step 3.
   * - R9. The planted fault input_area_quarter passes the noise row
     - Halving W and L (250/1 against 500/2) takes M1 alone from 1.8 to
       2.8 uVrms at tt. The channel goes from about 4 to about 4.6 uVrms
       against a limit of 10, and the gain moves by less than 1 dB, so no
       row catches it. Cutting W alone would unbalance the bias and fail
       every row for a DC reason.
     - medium
     - The patch halves W and L so that the bias holds. The fault will be
       listed as a miss on the pending list with its expected figure, and
       the design is not made noisier to catch it.
     - the fault's [[fault]] entry on every CI run, and its pending row.
       Not built yet, the planted faults come with the cell layouts
       (step 5).
   * - R10. The CI budget was not measured
     - On two cores the channel's sign-off has to run five evaluations
       (the clean run and four planted faults, each rebuilding and
       re-simulating its row), the benches at three corners, 40 mismatch
       samples and a reconstruction transient of 320 slots (at least about
       30,000 time points per corner). Reading cannot tell whether that
       fits in 60 minutes, and the rerun of the first sizing trials was
       missing from the budget.
     - medium
     - The budget now counts both, and one whole channel evaluation is
       timed on two cores as soon as the benches exist.
     - timing table in the design notes, measured when the benches exist
       and after each change to them. Not built yet, step 3.
   * - S1. The output stage cannot hold 1 Vpp plus the row offsets
     - The declared top of 2.2 V is 1.0 V above out's 1.2 V, so the node
       would have to reach 3.25 V, but the mirror stops at 2.7 V (out about
       1.76 V). A centred 1 Vpp output leaves 0.06 V at out, 0.3 sigma of
       the 0.19 V row spread, and about 41 % of rows clip. Re-centring in
       0.35 to 1.76 V leaves ±0.2 V (1.1 sigma) and 28 % still clip.
     - high
     - The range budget at the transimpedance node must fit 1 Vpp plus at
       least 3 sigma of row offset, or each row gets an offset correction.
       The conveyor and preamp are built to that rule, and the case stays
       open on the pending list until they meet it.
     - thd on the mismatch samples at the slow corner, and the ac.vout_dc
       row against a declared range worked out from the mirror's
       compliance. Not built yet, step 3, with more samples from the Monte
       Carlo target (step 7).
   * - S2. The crossings run only ac, which misses clipping at 3.0 V and
       M0's noise at 70 C
     - At 3.0 V the mirror's compliance falls to 2.4 V, and a centred
       1 Vpp output needs the node at 2.625 V, so every row clips while the
       small-signal gain still reads 60 dB. M0's noise is not in the
       budget. Its kT/C on 12.4 pF is 18.3 uVrms at the gate, and the part
       above 10 Hz, referred to in, is 5.7 uVrms for a 1 Hz corner and
       9.7 uVrms for 3 Hz. With 4 uVrms from the rest, a 3 Hz corner when
       hot gives 10.5 uVrms, over the noise limit. The study would report
       only the stretch highpass row.
     - high
     - thd and noise join ac at every crossing. M0's noise enters the
       noise budget, and its corner is limited when hot (below about 2.3 Hz
       at 70 C with 4 uVrms from the rest). The node's reference is set so
       that the signal fits at 3.0 V. The case stays open on the pending
       list until the study runs.
     - crossings study with ac, thd and noise. Not built yet, step 7. The
       noise testbench and the budget line for M0 come in step 3.
   * - S3. Settling is judged only against a full-range step
     - Rows at 0.45 and 0.40 V hand over with the new row 20 ns late. M3
       draws 10 uA x 20 ns = 0.2 pC from col, which Mx replaces, and the
       mirror turns it into 2 pC at the node. That drives the node to its
       upper limit, and out must then fall back about 1.36 V into 15 pF.
       The full-range test accepts 1 % of 1.85 V (18.5 mV), which is 37 %
       of this 50 mV step and 18.5 uV at in, nearly the whole 20 uVpp test
       signal. The settle testbench never makes this hand-over.
     - high
     - The settle testbench adds hand-overs between rows with nearly equal
       outputs, at both ends of the range and with both skews, and judges
       each against 1 % of its own small step. The case stays open on the
       pending list until then.
     - settle testbench with the small-step hand-overs. Not built yet,
       step 3.

Notes on the second review
--------------------------

We checked the arithmetic of the three cases by hand calculation. Nothing
was simulated. Each case holds for the channel architecture as written.

S1, output range
   The case works from the DC levels and Per-row offset sections of the
   channel architecture. With a_sf = 0.8, the declared top of out at 2.2 V
   needs the node at 2.0 + (2.2 - 1.2)/0.8 = 3.25 V. The mirror stops at
   2.7 V, where out is 1.2 + 0.8 × 0.7 = 1.76 V. A centred 1 Vpp output
   needs ±0.625 V at the node, so its peak is at 2.625 V and only 0.075 V
   (0.06 V at out) is left for row offset. That is 0.32 sigma of 0.19 V, so
   about 38 % of rows clip at the top. The bottom leaves 0.70 - 0.35 =
   0.35 V (1.84 sigma, 3 %), and the total is about 41 %, over a third as
   the case says. Re-centred in 0.35 to 1.76 V, the 1.41 V of range less 1 V
   leaves ±0.205 V (1.08 sigma) and 28 % of rows clip. Fitting 1 Vpp plus
   ±3 sigma would need 2.14 V at out with today's spread, against 1.41 V
   available. Note that the top of the declared range also sets the settle
   testbench's full-range step (1.85 V) and the 11 uA follower sink, so both
   move with the corrected range. As written, a full-range step could only
   reach about 1.41 V, which is 24 % short and outside the testbench's own
   20 % window.

S2, crossings and noise budget
   The case works from the Verification and Budgets sections. If the
   mirror's compliance stays a fixed 0.6 V below vdd, as 2.7 V at 3.3 V
   suggests, it is 2.4 V at 3.0 V. The channel architecture does not tie the
   node's reference to vdd, so it stays at 2.0 V, and a centred 1 Vpp output
   (node at 2.625 V) clips even with no offset. The crossings study runs
   only ac, which sees the operating point and the small-signal gain and not
   the clipping. For the noise, M0 is a conductance g on the gate node
   C = Cin + Cgg + Cpar = 12.4 pF. Its noise current sees a first-order
   low-pass at the same corner fc that high-passes the signal, and it
   integrates to kT/C. The share of that power above f1 is
   (2/π)·atan(fc/f1). At 27 C kT/C gives 18.3 uVrms at the gate. The share
   above 10 Hz is 0.063 for fc = 1 Hz and 0.186 for 3 Hz, which is 4.6 and
   7.9 uVrms at the gate. Referring these to in divides them by a_in = 0.81
   and gives 5.7 and 9.7 uVrms, the case's figures, so the case's numbers
   are already input-referred. A .noise run divides by the gain at each
   frequency, which includes the high-pass, and gives 5.7 and 9.9 uVrms
   instead. Adding 4 uVrms from the rest gives 7.0 uVrms for 1 Hz and
   10.5 uVrms for 3 Hz. At 70 C kT/C grows to 19.5 uVrms, and a 3 Hz corner
   alone gives 10.4 uVrms at the input (11.1 uVrms in total). With 4 uVrms
   from the rest, the limit of 10 holds only for a corner below about 2.3 Hz
   at 70 C (2.6 Hz at 27 C). The channel architecture gives M0's corner only
   as well below 1 Hz and says nothing of how it moves with temperature. So
   a 3 Hz corner when hot is a possibility that the channel architecture
   neither rules out nor would detect, because M0 is missing from the noise
   budget and the noise testbench does not run at 70 C.

S3, settling of small steps
   The case works from the Benches and Scanning sections. 10 uA × 20 ns =
   0.2 pC, and k = 10 makes it 2 pC at the node. For out at 0.40 V the node
   rests at 2.0 + (0.40 - 1.2)/0.8 = 1.0 V, so 2 pC reaches the 2.7 V limit
   for any node capacitance below about 1.2 pF. The channel architecture
   gives no figure for that node, but a mirror output, Rt and a follower
   gate should be well under it. The output then rises to about 1.76 V and must
   fall 1.36 V at 11 uA into 15 pF, which takes about 1.85 us before the
   final settling. 1 % of 1.85 V is 18.5 mV, which is 37 % of a 50 mV step.
   Divided by the gain of 1000 it is 18.5 uV at in, against a 20 uVpp test
   signal. The channel architecture's settle testbench steps only between
   the ends of the range and judges the error against that full step, so an
   error that does not shrink with the step passes there. The worst of these
   hand-overs should be the late edge near the bottom of the range, because
   the follower sources current quickly but its sink slews slowly. An early
   edge near the top pulls the node down instead, and out falls only at the
   sink's rate while the node recovers.
