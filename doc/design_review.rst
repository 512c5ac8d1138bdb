Design review
=============

The channel plan was reviewed once before any design work began. The
reviewers had only the requirements and the plan, and they worked concrete
cases through it by reading and hand calculation. A second review, also by
reading, added three cases (S1 to S3). After the first step landed, the plan
was revised for those cases, with figures from a short probe of the kit's
models (the follower's gain and range, M1's mismatch and capacitances,
rppd's sheet resistance and its corner spread). One more fault (P1) came up
while revising. Because the revision changes the architecture, it had a
review of its own, by one reviewer who read only the requirements and the
revised plan (R11 to R15). Nothing in any of the reviews was simulated. The
findings and the fixes they led to are below. The plan is cited as the
channel architecture. The reference design is "A 16×16 Multi-electrode
Array with Integrated CMOS Amplifiers for Neural Signal Recording", whose
Section III describes the pre-amplifier, the conveyor and the row scanning.

The revision, in short:

* The output stage is a PMOS source follower in an n-well of its own, tied
  to its source (gain 0.999, output about 0.65 to 3.1 V at tt), in place of
  an NMOS follower with its bulk at vss (gain 0.83, top near 2.2 V).
* M1's reference point is W/L = 1000/2 at 10 uA, drawn as 100 fingers of
  10/2 (gm1 = 220 uS, Cgg = 3.8 pF, a_in = 0.69), which replaces the 500/2
  device of R5. The transimpedance reference sits near 1.3 V, and the
  declared output range is about 0.95 to 3.1 V.
* M0's n-well is tied to v1, and vreb comes from a diode-connected replica
  of M0 that carries about 100 pA from ibias, so the high-pass corner is
  set by a current ratio (aim 0.1 to 0.3 Hz at every corner and at 70 C).
* The row drivers guarantee at most 2 ns of skew between hand-over edges.
  The 20 ns cases stay in the settle testbench as a printed stress figure.
* The column servo's trim adds or removes at least 5 % of M3's current, and
  its reference is made from vdd so that out's centre stays midway in the
  range.

Where the work stands
---------------------

The first two steps of the order of work are done: the device layer with
diff_pair and guard_ring, then cascode_mirror, mim_array and
pseudo_resistor with their characterisation testbenches. Step 3 has begun.
The schematics of preamp, bias, conveyor and channel exist (written by
verlay.blocks from design/channel.toml), and so do the ac, noise, loop,
thd, settle, spread, reset and recon testbenches, which signoff runs on
the schematic at tt, slow and fast, the spread over 40 mismatch samples at
tt. The long forms (the 20 ns stress cases, the reconstruction at full
length and its transient-noise check) run from signoff/channel_long.toml
with make long, outside CI. The sizing study and the crossings study do not
exist yet, and make mc runs more samples but no study has been made with
it. The table
under "Step 3 so far" gives the cases that the existing testbenches show.
For the rest, the last column of the findings names the test or run that
will cover each, and the step that builds it:

#. device layer, diff_pair and guard_ring
#. cascode_mirror, mim_array and pseudo_resistor with their testbenches
#. schematics of preamp, bias, conveyor and channel, with every testbench
#. sizing
#. layout of the cells, with the planted faults
#. hand-over views
#. crossings, Monte Carlo and pitch studies
#. next release

Step 3 so far
-------------

Each case below is shown by a row of signoff/channel.toml or by a run named
in the channel design notes ("Channel design"). All figures are on the
schematic, from `signoff sim signoff/channel.toml BENCH --schematic --corner
CORNER --samples 0`.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Case
     - What the run shows
     - Row or run, and its state
   * - R3
     - ti sits at tref at tt, slow and fast, with the trim's gate 0.16 to
       0.21 V below vcas, inside its ±0.6 V. The testbench imposes ti =
       tref and prints the servo's own output current there, which is -17,
       -8 and -301 fA. At fast the servo cannot deliver that (its outputs
       give about 150 fA), so it would not centre ti there.
     - rows ti_level and trim_use met; row servo_residual missed at fast,
       listed
   * - R5
     - gain_db 59.62, 60.58 and 58.51 dB at tt, slow and fast against 57 to
       63. The hand calculation beside it is in the channel design notes.
     - row gain met on the schematic
   * - R8
     - f_hp_hz 0.19, 0.18 and 0.20 Hz with gmin at 1e-15 S, four decades
       below M0's conductance, so M0 sets the corner and not the simulator.
       The reset testbench holds vre low for 1 ms and releases it over
       10 us: pedestal_v 59.5, 60.5 and 58.2 mV at tt, slow and fast
       against 0.1 V (0.62, 0.58 and 0.66 fC on the gate), recovery_ms
       0.0107 at each. With a 10 ns release the pedestal was 0.159 V at tt
       and missed. After the release the gate creeps by 1.8 to 2.6 uV/ms at
       tt, partly with the transient's tolerance, which is not explained in
       full.
     - row highpass met (stretch); row reset_pedestal met on the schematic
       (binding); the reset testbench's section of the channel design
       notes
   * - S1
     - every DC level of the plan's table inside its window at the three
       corners. The range budget with the scanned spread is not run yet.
     - rows v1_level, m1_vsd, m2_headroom, vcas_level, col_level, ti_level
       and vout_level met; spread testbench not built
   * - S2
     - vin_uvrms 4.36, 4.22 and 4.55 uVrms with M0's share 1.93, 1.72 and
       2.19 uVrms; f_hp_hz at 70 C 0.168, 0.158 and 0.177 Hz. The noise run
       at 70 C, made outside CI, gives 5.00, 4.85 and 5.23 uVrms with M0's
       share 2.25, 2.01 and 2.58 uVrms.
     - row noise met on the schematic; row highpass_hot met (stretch); the
       70 C noise run in the channel design notes, section "Noise"
   * - P1
     - the net current onto M0's gate at the operating point, printed as
       gate_leak_fa: -0.54, -0.94 and -1.10 fA at 27 C, and -0.54, -0.43 and
       -0.28 fA at 70 C, with M0's well at v1. The M0 replica that sets
       vreb stays saturated when hot: its source-drain voltage is 0.56, 0.76
       and 0.37 V at 70 C (replica_vsd_v).
     - printed by the ac testbench
   * - R13
     - the trim steers 0 to 1.5 uA into the column, 7 % of M3 either way,
       and the gate sits inside its range at the three corners. Over the
       ac testbench's 40 mismatch samples at tt the gate stays between
       -0.348 and -0.049 V (sigma 0.072 V), 3.5 sigma inside the range at
       the worse end. The servo's residual current (R3) is the open part:
       -301 fA at fast, and a spread of 111 fA sigma over the samples at tt.
     - row trim_use met; the mismatch run in the channel design notes,
       section "Mismatch at tt"; residual listed
   * - R7, R15
     - the loop testbench places 16 pre-amplifiers (15 idle on their own
       supply) and 0.4 pF of wire on col, and runs at ti = tref and at ti
       0.28 and 2.43 V (out at 0.95 and 3.1 V at tt), with Mx at 0.33 to
       0.73 uA. With the conveyor's 0.5 uA tail the worst margin is at the
       bottom of the range: 100.0, 107.1 and 92.8 degrees at tt, slow and
       fast (with the first 2 uA tail it was 64.5, 60.0 and 70.3 at the
       top).
     - row phase_margin met on the schematic
   * - R14
     - tref is 0.4 vdd from an rppd divider. At 3.0 and 3.6 V ti sits at
       1.20 and 1.44 V at every corner and out at 1.87 and 2.11 V at tt,
       within 0.07 V of its range's centre; the gain moves by less than 0.05
       dB.
     - the run outside CI in the channel design notes, section "Supply at
       3.0 and 3.6 V"
   * - R1
     - the settle testbench hands the column between two rows at one edge,
       with 15 more rows on col. The full-range case (out from 3.1 to
       0.95 V and back) gives 8.5, 8.9 and 7.4 % at the end of the slot at
       tt, slow and fast. With the
       conveyor's first 2 uA tail it gave 79 %: the pair's slewing current
       through Cc cut Mx off and the column recovered over 5 to 10 us,
       which is the rail of R1 by another route.
     - row settle missed, listed with what was tried
   * - R2
     - selecting a row still moves M1's drain, by 4.6 mV, because M2's drain
       sits at col (1.5 V) and M2b's at dump (0 V). That moves the floating
       gate by about 50 uV and out by 77 mV at tt (scan_shift_v). The shift
       is the same for every row, so the servo, which sees the rows'
       average, takes it out, and the testbenches measure it and start the
       scanned rows from an idle gate. The slot after an idle frame gives
       10 % at tt (idle_frame_error_pct).
     - printed by the settle testbench; listed as a case
   * - R6
     - the inputs are stepped after the operating point and the settled
       levels come from long slots. The measured steps are -2.127, 0.048
       and -0.046 V at tt against -2.15, 0.05 and -0.05 V, inside the 20 %
       that the testbench allows; the post script's tests plant a stuck
       output and a missing value.
     - settle testbench and tests/test_measure_settle.py
   * - R12, S1
     - each of 40 samples scans 16 mismatched rows once. Row 0 holds the
       operating point and is left out, so 15 rows a sample (600 rows) give
       a pooled sigma of 0.159 V against 0.192 V, which puts the range's
       ends 3.8 sigma from the centre at tt.
     - row vout_spread met on the schematic (stretch)
   * - S3
     - the small-step cases (50 mV near each end, both orders, on time and
       2 ns late or early) give 18.5 and 31.5 % at tt, and up to 45.8 %
       at slow. A 2 ns overlap or gap
       swings out by about 0.2 V, and the conveyor's loop, now crossing at
       0.25 MHz, does not bring it back within the slot.
     - row settle missed, listed
   * - R3, R4
     - the thd testbench drives 1 mVpp at 1 kHz for five periods at tt,
       slow and fast: thd_pct 0.101, 0.164 and 0.052 % against 1 %, largest
       at slow, where the gain is largest. The crossings and mismatch runs
       of thd are not made yet.
     - row thd met on the schematic
   * - R11
     - belongs to the layout step.
     - listed
   * - R10
     - one whole evaluation of every channel testbench at tt, slow and
       fast, with the ac and spread testbenches' 40 mismatch samples, took
       2107 s on two cores (4207 core-seconds), with the recon short form
       at 8 frames (848 core-seconds) and spread at 1309. The four planted
       faults' reruns are estimated from it at about 2,020 core-seconds,
       which puts the channel's sign-off near 52 minutes and the whole
       .ci/run near 53 minutes on two cores (35.8 without them, in the
       clean-clone run of this commit).
     - the table in the channel design notes, section "Evaluation time";
       kept open as verlay:study:ci_budget, since the faults and the
       sizing rerun are estimates and spread and recon run over their
       shares
   * - Start-up
     - Cs starts near 0 V, so out stays below its range for up to about
       half a minute while the servo charges Cs to balance.
     - no row, since no requirement sets a start-up time (channel design
       notes, "Closed loop")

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
       with the new row 20 ns late and 20 ns early. Built in step 3 (see
       "Step 3 so far"); the row settle is missed on the schematic.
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
       rows, and a slot that follows an idle frame. The settle testbench
       is built (step 3, see "Step 3 so far"); recon is not yet.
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
       for it (see S1). The revision widens the trim to ±5 % (R13) and
       takes the reference from vdd (R14).
     - spread.vout_sigma_v over 40 mismatch samples (R12), and ac, thd and
       settle at all three corners, built in step 3 (the spread row holds
       the pooled variance, vout_spread). The mirrors' share of the trim is
       held by the cascode_mirror rows (step 2, see R13).
   * - R4. The output has no room at the bottom
     - out sits one follower VGS (about 0.8 V with body effect) below the
       transimpedance node. With the node at 1.6 V, out rests at 0.78 V at
       tt and 0.70 V at slow, and the negative peak of the THD test reaches
       0.2 V, below the sink's compliance.
     - high
     - The node's reference moves to about 2.0 V and out to about 1.2 V.
       The declared range is 0.35 to 2.2 V, and the node swings ±0.6 V
       because a_sf is about 0.8. S1 shows that the top of this range
       cannot be reached. Superseded by the revision: with the PMOS
       follower the reference is near 1.3 V and out near 2.0 V, and the
       range is about 0.95 to 3.1 V.
     - thd at the slow corner, and spread.vout_sigma_v over mismatch. Not
       built yet, step 3.
   * - R5. The gain budget used the gm of a different M1
     - The gain line took gm1 = 180 uS from a 1000/2 device, while the
       other lines assumed a 200/5 device with about 117 uS at 10 uA. The
       gain then came to 56.3 dB at tt and 55.4 dB with Rt 10 % low, below
       the 57 dB bound.
     - high
     - One reference M1 serves every budget: W/L = 500/2 at 10 uA, with
       gm1 = 198 uS, Cgg = 2.1 pF, a_in = 0.81, a_sf about 0.8 and k·Rt
       about 7.8 MOhm at tt. M1 alone gives 1.8 uVrms. Superseded by the
       revision, which keeps one reference M1 for every budget but makes it
       1000/2 as 100 fingers (gm1 = 220 uS, Cgg = 3.8 pF, a_in = 0.69,
       a_sf = 1.0, k·Rt about 6.6 MOhm).
     - ac at three corners, and the gain worked out in the design notes
       compared with the schematic's ac result. Built in step 3.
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
       stuck output and a missing value. Built in step 3.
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
       table of the sizing notes. The loop testbench and a first pole and
       zero table are built (step 3, channel design notes); the sizing
       study's table (step 4) and the extracted tiles (step 5) are not.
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
       the gate. The revision makes vreb with a current-biased replica of
       M0 (see S2).
     - reset testbench (pedestal_v, recovery_ms), and the ac testbench
       with gmin well below M0's conductance. The ac testbench is built
       (step 3); the reset testbench is not yet. The
       pseudo_resistor testbench (step 2) sets the gate with a replica at
       0.5 pA and reads 80 to 104 GOhm for the minimum pair (0.13 to 0.17 Hz
       on 12 pF), 22,500 times or more below its off floor, and shows that
       gmin does not set it. Its release row (at most 1 fC) is missed at
       1.17 to 1.33 fC with a 10 ns release from 0 V and stays open. A
       slower edge or a reset level nearer v1 meets it at schematic level
       (doc/runs/release_edge.sp), and the reset testbench must choose.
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
       and after each change to them. Measured for the ac, noise and loop
       testbenches and for a run with settle and spread (channel design
       notes, "Evaluation time"); reset and recon are not built.
   * - S1. The output stage cannot hold 1 Vpp plus the row offsets
     - The declared top of 2.2 V is 1.0 V above out's 1.2 V, so the node
       would have to reach 3.25 V, but the mirror stops at 2.7 V (out about
       1.76 V). A centred 1 Vpp output leaves 0.06 V at out, 0.3 sigma of
       the 0.19 V row spread, and about 41 % of rows clip. Re-centring in
       0.35 to 1.76 V leaves ±0.2 V (1.1 sigma) and 28 % still clip.
     - high
     - A PMOS follower in its own n-well tied to its source (gain 0.999,
       output 0.65 to 3.1 V at tt, probed), the transimpedance reference
       near 1.3 V, and M1 at 1000/2 as 100 fingers (0.10 mV threshold
       sigma, probed). The declared range is about 0.95 to 3.1 V (2.15 V)
       against 1.9 V needed for 1 V plus ±3 sigma at 60 dB. A per-row
       offset correction is the next step if sizing cannot meet the range
       row.
     - the project's row spread.vout_sigma_v, at most (range - A × 1 mV)
       / 6, over 40 samples of 16 scanned rows, and thd at every corner and
       crossing. The spread row (pooled, vout_spread) and thd at the three
       corners are built in step 3; the crossings and the Monte Carlo
       study (step 7) are not.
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
     - make crossings runs ac, noise and thd. vreb comes from a replica of
       M0 carrying a current derived from ibias, so the corner is set by a
       current ratio (aim 0.1 to 0.3 Hz, which gives 2.0 to 3.4 uVrms of M0
       noise at the input), and M0's share enters the noise budget. The
       transimpedance reference sits low enough (1.3 V) for the signal to
       fit at 3.0 V.
     - make crossings with ac, noise and thd (step 7), the project's row on
       ac.f_hp_hz at 70 C (at most 0.5 Hz) and the noise row at every
       corner (step 3). The pseudo_resistor testbench (step 2) sets M0's
       gate with such a replica and holds the corner below 1 Hz on 12 pF
       at the three corners. A probe of the same replica at 70 C shows it
       leaving saturation (see the notes below), which the bias cell has to
       avoid.
   * - S3. Settling is judged only against a full-range step
     - Rows at 0.45 and 0.40 V hand over with the new row 20 ns late. M3
       draws 10 uA x 20 ns = 0.2 pC from col, which Mx replaces, and the
       mirror turns it into 2 pC at the node. That drives the node to its
       upper limit, and out must then fall back about 1.36 V into 15 pF.
       The full-range test accepts 1 % of 1.85 V (18.5 mV), which is 37 %
       of this 50 mV step and 18.5 uV at in, nearly the whole 20 uVpp test
       signal. The settle testbench never makes this hand-over.
     - high
     - The row drivers guarantee at most 2 ns of skew (20 fC, 0.2 pC on the
       node, about 0.4 V that decays with about 0.3 us). The settle
       testbench adds 50 mV hand-overs near both ends of the range, in both
       orders and with ±2 ns, each judged against its own step. The 20 ns
       cases are printed as stress_error_pct.
     - settle testbench, whose error_pct holds the small-step cases (step
       3), and the level shifter's skew testbench (next release).
   * - P1. Leakage onto the floating gate is multiplied by the
       pseudo-resistor
     - Found while revising. With M0's n-well at vdd, its gate-side
       diffusion is reverse biased by about 0.6 V. 1 fA of junction leakage
       through M0's 10^11 Ohm moves the gate by 0.1 mV and out by about
       0.15 V, and junction leakage grows by roughly two decades from 27 to
       70 C.
     - high
     - M0's n-well is tied to v1, so its diffusions sit within millivolts of
       their well and carry no leakage onto the gate.
     - ac.vout_dc at the hot crossings and the reset testbench's recovery
       (steps 3 and 7). The pseudo_resistor cell keeps its well as a port of
       its own (w), and its testbench holds the well at the terminals'
       level (step 2).
   * - R11. The column's vdd drop gives rows fixed offsets near 1 V
     - Every M1 takes 10 uA from its local vdd while its gate sits at v1,
       which is set against vdd at the bias cell. With a 20 um Metal4 strap
       (1 Ohm a tile) fed from one end, the rows at the column's ends sit
       0.16 and 1.36 mV off in VSG, 0.78 and 0.43 mV from the column mean,
       which is 1.1 and 0.6 V at out. The idle tiles of the single-channel
       testbenches have a supply of their own, so no testbench could show
       it.
     - high
     - The M1 sources are fed from a TopMetal2 strap at least 40 um wide in
       every tile, the column is fed at its middle, and the replica's source
       is taken from that point. The residual (about 30 uV at the gate,
       45 mV at out) enters the range budget.
     - the 16-cell column testbench on the extracted strap (next release).
       The preamp tile's layout draws the strap (step 5).
   * - R12. The output-spread row could not see the spread
     - With one row selected, the servo nulls that row's offset at the
       operating point (3 sigma of M1 is 66 nA, well inside the trim). Each
       mismatch sample's vout_dc then differs only by the follower and the
       servo, a few mV, so the row passes for any M1, including the
       quarter-area fault.
     - high
     - Each mismatch sample scans 16 mismatched pre-amplifiers once in a
       short transient, and the row takes the sigma of their settled
       outputs about the sample's mean (spread.vout_sigma_v).
     - the spread testbench over 40 samples, with its limit from the range
       budget. Built in step 3.
   * - R13. The trim range left out the replica's own mismatch
     - A 100/2 M1 replica at 1:10 has a threshold sigma of 0.32 mV, which
       moves all 16 M1 together by 0.7 % (1 sigma). With the systematic
       0.5 %, 2.1 % at 3 sigma, and an M0 replica drawing 10 nA from v1
       (1 %), the column-common error reaches 3.6 %, beyond a 3 % trim, and
       a trim that can only add current covers half of that.
     - medium
     - The trim adds or removes at least 5 % of M3's current, and the M0
       replica draws about 100 pA.
     - ac at tt, slow and fast with the servo settled, and the ac testbench
       over 40 mismatch samples with each sample's servo inside its range
       (step 3). The cascode_mirror rows (step 2) hold a mirror's
       systematic ratio error to 0.5 % and its mismatch to 0.8 % (1 sigma),
       the share of the trim that M3's mirror may take.
   * - R14. A fixed reference leaves the top of the range short at 3.0 V
     - The servo holds out's centre at 2.0 V at any supply, while only the
       top limit follows vdd. At 3.0 V the room above the signal is 0.3 V,
       which is 2 sigma, so 2.3 % of rows clip.
     - medium
     - The reference is made from vdd so that out's centre stays midway
       between the range's limits (2.8 sigma each side at 3.0 V), and the
       two sides are budgeted apart.
     - thd at the crossings at 3.0 V with a row offset of +3 and -3 sigma
       applied. Not built yet, step 7.
   * - R15. The phase margin was judged only at Mx's quiescent current
     - Mx carries 0.5 uA plus (node - reference) / (k × Rt), so 0.34 to
       0.67 uA over the range, and its gm follows. With Rc placing the zero
       on the second pole at 0.5 uA, the margin is 63 degrees there and 48
       degrees at 0.34 uA (out at 0.95 V). The reference design's Rc of
       2.86 kOhm is below 1/gm of Mx (67 kOhm), so its zero would stay in
       the right half-plane.
     - medium
     - The loop testbench also runs with a current at col that puts the
       node at each end of its range, and pm_deg is the worst of the three.
       Rc and Cc are sized at the lowest Mx current.
     - the loop testbench's three operating points at tt, slow and fast.
       Built in step 3.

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

Notes on the revision and its review
------------------------------------

We recomputed the revision's figures and those of P1 and R11 to R15 from
the values the cases state, with doc/runs/revision_checks.py. Each agrees
with the case as written, to the figures it gives:

* R11: fed from one end, the end rows drop 0.16 and 1.36 mV, and sit
  0.775 and 0.425 mV from the column mean, which is 1.13 and 0.62 V at out
  with gm1 × k × Rt × a_sf = 1,452 from gate to out.
* R12: 3 sigma of M1 is 66 nA against a trim of 500 nA, so the servo does
  null the selected row's own offset.
* R13: a 100/2 replica has a threshold sigma of 0.318 mV, which is 0.70 %
  of M1's current at gm/I = 22 /V, and 2.1 % at 3 sigma.
* R14: at 3.0 V the centred range leaves 2.83 sigma each side, and a fixed
  reference 2.0 sigma at the top, above which 2.3 % of rows lie.
* R15: 1/gm of Mx at 0.5 uA is 67 kOhm for a slope factor of 1.3, and Mx
  moves by ±0.163 uA over the range. We did not recompute the 63 and 48
  degree margins, which depend on pole positions that the case does not
  give.
* P1: 1 fA through 10^11 Ohm is 0.10 mV at the gate and 0.145 V at out.
* S2, revised: kT/C on 14.5 pF is 16.9 uVrms at the gate, and the part
  above 10 Hz referred to in is 1.95, 3.39 and 6.17 uVrms for corners of
  0.1, 0.3 and 1 Hz.
* S3, revised: 2 ns of skew takes 20 fC from col and puts 0.2 pC (0.40 V on
  0.5 pF) on the node, which has decayed to 0.018 mV after 3 us with a
  0.3 us time constant, far below 1 % of a 50 mV step.

The work on the pseudo-resistor in step 2 adds one fact for the bias cell.
A diode-connected replica of one M0 segment at 0.5 pA holds VSG at 115 mV
(4.4 UT) at 27 C, and two segments then read 99.7 GOhm against 103.5 GOhm
from N × UT / I. At 70 C the same replica's VSG falls to 18 mV, the replica
leaves saturation, and the pair reads 53.5 GOhm against 118 GOhm from the
formula (doc/runs/replica_hot.sp, kit models at tt, schematic level). The
bias cell therefore has to keep the replica's VSG well above UT when hot,
for example with a smaller current density in the replica, and the
project's row on ac.f_hp_hz at 70 C will hold it.

.. include:: design_review_second.rst

.. include:: design_review_third.rst
