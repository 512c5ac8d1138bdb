Channel design
==============

This note explains the channel to a new colleague: what each cell does, the
sizes in design/channel.toml and why, and what the testbenches give at tt,
slow and fast. Only the schematic exists so far. Every figure below names
the run that made it.

Signal path
-----------

The electrode drives the gate of M1 (g) through Cin, a 10 pF MIM array.
M0, a two-segment pseudo-resistor, biases g at v1. M1 (1000/2 as 20
fingers of 50/2) runs at 10 uA all the time. Its current goes through M2
onto the column (col) when the row is selected and through M2b to dump when
it is not. The conveyor holds col at v2 (1.5 V). M3, a 1:10 cascoded mirror
in the bias cell, sinks 10 uA from col, and the servo's trim sinks a little
more, so that Mx, the conveyor's PMOS X-drive, sources about 0.5 uA into
col. Mx's gate also drives its copy, ten units of Mx, which sources k times
Mx's current into the transimpedance node (ti). There an NMOS sink takes
3 uA and Rt (660 kOhm of rppd to vss) takes the rest, about 2 uA, which puts
ti near its reference (1.32 V). A PMOS follower in an n-well tied to its own
source buffers ti into the 15 pF load at out, one VSG (0.67 V at tt) above
ti.

The midband gain is a_in x gm1 x k x Rt x a_sf, with a_in the divider of Cin
against M1's gate capacitance. The column servo compares ti with tref, a
divider of vdd (0.4 vdd, so that out's centre moves with the top of the
range), and integrates the difference onto Cs, a 69 pF thick-oxide MOS
capacitor. Cs sets the gate of a long NMOS pair that steers between 0 and
1.5 uA of its tail into col, so the trim can add or remove 0.75 uA, 7 % of
M3's 10.5 uA at its centre (see "Column servo").

Cells and ports
---------------

The ports follow the channel architecture's port tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - preamp
     - in col dump sel_n sel v1 vre vdd vss
   * - bias
     - ibias col ti tref v1 vcas vreb nw pb vpc vdd vss
   * - conveyor
     - xs xf v2 out ti tref nw pb vpc vdd vss
   * - channel
     - in out col dump sel_n sel vcas v1 vre vreb v2 ibias vdd vss

nw, pb and vpc are the bias cell's gate lines for the conveyor's NMOS
current sources, its PMOS current sources and its PMOS cascodes. In the
channel xs and xf are joined on col. `python -m verlay.blocks` writes the
four netlists into build/spice/ from design/channel.toml, and a missing,
garbled or out-of-range value stops it with the key named.

Each MIM array is written without the shorted dummy units that its layout
draws (LVS drops shorted dummies). The kit's cap_cmim puts 55 mOhm in series
with its top plate, and on a node held only by M0 or by the servo's
picoampere outputs those resistors leave the simulator unable to resolve
the currents. For the same reason M1's gate takes the bottom plate.

Sizes
-----

Every finger is an instance of its own. Currents are ratios of ibias
(1 uA into the pin).

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Key
     - Value
     - Reason
   * - preamp.cin
     - 8 x 8 units of 10.11 um
     - 10.08 pF, the reference point's Cin (primitive mim_array_u10p11_r8_c8_d). Small units keep the dummy ring small (see "M1 in 20 fingers" for what the 64 units cost)
   * - preamp.m1
     - 20 x 50/2
     - the reference point, 1000/2. Its fingers are not matched one by one, so it is drawn as few wide ones, because every scanning testbench carries 16 rows and the extracted netlist holds a device a finger (see "M1 in 20 fingers")
   * - preamp.m2
     - 20/0.5
     - M2 and M2b, short and wide so that their VSG at 10 uA (0.71 V) leaves M1 0.25 V
   * - preamp.m0
     - 2 x 0.3/0.45
     - the pseudo-resistor candidate of the primitives, the least release charge
   * - bias.m3
     - 1:10 of 1/20, cascodes 2/2
     - strong inversion (gm3 well below gm1 / 5), the primitive cascode_mirror_n_w1_l20_1to10
   * - bias.trim_tail
     - 3 fingers of M3's unit
     - 1.5 uA, so the trim covers 7 % of M3 either way
   * - bias.trim_pair
     - 1/20
     - a long pair, so that its steering range is wide at the integrator's output
   * - bias.replica, replica_cascode, replica_sink
     - 2 x 50/2, 2/0.5, 2 fingers
     - M1 at 1:10 carrying 1 uA, its drain held at M1's by a 1:10 copy of M2
   * - bias.vcas_diode
     - 1/5
     - VSG of 1.07 V at 0.5 uA, which tracks M2's VSG plus 0.35 V at the three corners
   * - bias.vpc_diode
     - 1/2
     - the conveyor's PMOS cascode level, 0.9 V below vdd
   * - bias.pb_diode
     - 4/2
     - PMOS current-source line, moderate inversion, so the follower's source saturates at 0.15 V
   * - bias.nw_diode
     - 4/4
     - wide NMOS line for the conveyor's tail and sink, compliance near 0.15 V
   * - bias.ncas_diode
     - two 2/2 in series
     - cascode level near 1.5 V for the M3 mirror
   * - bias.nlo_diode, plo_diode, nq_diode
     - 50 x 2/2, 50 x 2/2, 2/2
     - weak-inversion lines at 10 nA, 0.2 nA and 0.24 nA a finger for the replica and the servo. Each 50:1 ratio rests on identical 2/2 units, so they stay units (see "M1 in 20 fingers")
   * - bias.m0_replica, m0_replica_sink
     - 10 x 0.3/0.45, 0.3/12
     - M0's own geometry at about 0.5 pA a finger, so M0 reads about 100 GOhm
   * - bias.vreb_follower
     - 1/1
     - holds the replica's drain a VSG below vreb, so the replica stays saturated when hot
   * - bias.servo_follower, servo_tail, servo_line
     - 2/2, 4 nlo units, 2/2
     - NMOS followers at 10 nA that take ti and tref to the pair without loading ti, and the pair's 40 nA tail
   * - bias.servo_pair, servo_load
     - 0.3/20, 4 x 100/1
     - a narrow, long PMOS pair in strong inversion, for a linear range of about 0.4 V; wide NMOS diodes as its loads
   * - bias.servo_out, servo_mirror
     - 0.3/20, 0.3/20
     - the outputs, about 1:9,000 of the four loads, so that the servo delivers about 4.5 pA and crosses near 0.2 Hz
   * - bias.cs
     - 8 x 100/20 sg13_hv_nmos
     - 69 pF MOS integrator in inversion, off the kit's MIM limit
   * - conveyor.pair, tail
     - 2 x 4/2 a side, 1 finger of nw
     - 0.5 uA tail. While the pair slews, its tail current flows through Cc into col; with 2 uA it outran Mx's least current (0.34 uA) and cut Mx off, and col then recovered at 0.34 uA over 5 to 10 us (settle testbench, section Scanning)
   * - conveyor.load
     - 2 x 4/1
     - twice Mx's unit; at the 0.5 uA tail each side runs at a quarter of Mx's current density, which moves col by 0.3 mV
   * - conveyor.mx, copy, cascode
     - 4/1, 10, 4/0.5
     - Mx at 0.5 uA and k = 10
   * - conveyor.sink
     - 6 fingers of nw
     - 3 uA, so Rt carries 2 uA and ti sits at 1.32 V
   * - conveyor.rt
     - 26 x 0.5/50 rppd
     - 660 kOhm at typical, so k x Rt is about 6.6 MOhm. Its body is part of ti's capacitance, so its segments are left to the sizing step
   * - conveyor.rc, cc
     - 9 x 0.5/50 rppd, 1 x 5 units of 13 um in a dummy ring
     - 229 kOhm and 1.27 pF, so that the loop crosses at least 0.7 MHz at tt with out at the bottom of the range (see Conveyor loop)
   * - conveyor.cti
     - 2 x 2 units of 6.5 um
     - 0.26 pF at ti, so that the node's time constant is at most 0.25 us at slow (ac testbench's ti_tau_us)
   * - conveyor.follower, follower_source
     - 40/0.5, 32 fingers of pb
     - 16 uA, so that 15 pF slews over the declared range in 2.0 us and settles within the slot (see Settling)
   * - conveyor.tref_top, tref_bottom
     - 150 and 100 x 0.5/50 rppd
     - 0.4 vdd at 0.5 uA

M1 in 20 fingers
~~~~~~~~~~~~~~~~

M1 was first drawn as 100 separate fingers of 10/2. Its fingers are not
matched one by one with anything, so the rows' spread follows M1's total
area, except for the kit's length mismatch, which is drawn once a finger
and does not shrink with area. By hand that term raises M1's threshold
sigma at the gate by about 2 % with 20 fingers of 50/2 (0.10 to 0.102 mV).
Simulation time, on the other hand, follows the count of devices. Every
scanning testbench (settle, spread, recon and loop) carries 16 rows, and
the 100 fingers a row made 1,600 of the 1,986 MOS devices in each of them.
With 20 fingers a row holds 24 devices and such a testbench 698. The
replica in the bias cell follows at 2 fingers of 50/2, so the ratio stays
1:10 at M1's own finger geometry. The extracted netlist holds a device for
every drawn finger, so the saving stays after layout. Note for the layout
that 20 fingers of 50 um in one row need a ring of 49.9 x 54.3 um inside,
past the latch-up reach (see the primitives' datasheet), while two rows of
10 fingers fit (27.5 x 108.2 um).

The rows with M1 in 20 fingers against the sign-off run of the design
before (c8d4c4e, `taskset -c 0,1 signoff run signoff/channel.toml` in a
work tree of that commit on 2026-12-24, nothing else running). The new
figures are from `taskset -c 0-4 signoff run signoff/channel.toml` in the
work tree on the same day, except settle, mx_min_ua and recon_gain, which
come from run scan20 (section "Settling"), because that sign-off voided
the settle run at tt when an operating point of its servo search failed
(section "Operating point"). The settle testbench's step also changed from
100 to 20 ns between the two, which moves its figures more than M1 does
(section "Time step").

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - tt, now / before
     - slow, now / before
     - fast, now / before
     - Limit
   * - gain (dB)
     - 59.615 / 59.616
     - 60.576 / 60.577
     - 58.510 / 58.511
     - 57 to 63
   * - noise (uVrms)
     - 4.356 / 4.356
     - 4.224 / 4.223
     - 4.545 / 4.545
     - at most 10
   * - thd (%)
     - 0.102 / 0.100
     - 0.159 / 0.162
     - 0.054 / 0.050
     - at most 1
   * - settle (%)
     - 0.473 / 0.577
     - 0.748 / 0.954
     - 0.366 / 0.590
     - at most 1
   * - phase_margin (degrees)
     - 75.33 / 75.40
     - 81.60 / 81.60
     - 68.63 / 68.64
     - at least 60
   * - supply (uA)
     - 38.744 / 38.744
     - 38.484 / 38.484
     - 39.057 / 39.057
     - at most 40
   * - mx_min_ua (uA, stretch)
     - 0.0977 / 0.0969
     - 0.0965 / 0.0952
     - 0.0992 / 0.0982
     - at least 0.1
   * - recon_gain_met (dB)
     - 59.617 / 59.648
     - 60.609 / 60.634
     - 58.528 / 58.525
     - 57 to 63
   * - vout_spread (V^2, 40 samples at tt)
     - 0.02120 / 0.02247
     -
     -
     - at most 0.03674
   * - gain_sigma (40 samples at tt, stretch)
     - 2.90 % / 2.83 %
     -
     -
     - at most 2 %

The DC levels, ti_tau, the high-pass corners (also at 70 C), the reset
pedestal and the servo's residual moved by less than 0.1 %, and
noise_sampled by less than 0.02 uVrms. The pooled spread is 0.146 V now
against 0.150 V before. A pooled sigma over 600 rows is known to about
3 %, so the two differ by about what 40 samples resolve, and the 2 % that
the length term adds by hand is not visible. Over the ac testbench's 40 samples the
column now sits at 1.4903 to 1.5100 V (sigma 3.6 mV, 2.5 sigma inside its
window, against 3.1 sigma in section "Mismatch at tt") and the servo's
residual at -262 to 180 fA (sigma 105 fA). With other devices in the
netlist the fixed seed gives other draws, so these are a new set of 40
samples rather than the old ones moved, and both findings stay listed on
signoff/pending.

The other devices of many equal units were tried the same way, each in a
copy of the project, by the settle testbench at tt on one core each (`signoff
sim signoff/channel.toml settle --schematic --corner tt --samples 0 -j 1`,
2026-12-24, four copies at once and then two, each against the present
design run beside it):

.. list-table::
   :header-rows: 1

   * - Drawn as
     - MOS devices in the testbench
     - Wall time (s), copy / present design
     - Kept because
   * - bias.nlo_diode and plo_diode as 2 fingers of 50/2, their 2/2
       outputs kept
     - 602
     - 364 / 436
     - each 50:1 ratio rests on identical units. Drawn wide, the ratio
       moved by the narrow-width effect, and f_hp went from 0.191 to
       0.210 Hz at tt and from 0.168 to 0.183 Hz at 70 C (ac testbench in
       the same copy)
   * - preamp.cin as 2 x 2 units of 40.44 um
     - 698
     - 393 / 436
     - a dummy ring of 40.44 um units takes 4 x 4 units, 26,200 um2 of MIM
       against 10,221, and a 16-tile column would then hold 419,000 um2,
       far past the kit's MIM.gR of 174,800
   * - conveyor.rt as 13, tref_top and tref_bottom as 75 and 50 segments
       of 0.5/100 rppd
     - 698
     - 391 / 413
     - Rt's body is part of ti's capacitance (settle read 0.464 against
       0.473 % at tt in that copy), and the sizing step sets Rt

The follower's source (32 units of pb), the sink, the tail and the k copy
are ratios of unit devices as well and stay units. The servo's loads are
four fingers of 100/1 each, the widest finger the device layer draws.

Operating point
---------------

Two nodes of the channel have no DC solution that Newton finds: M0's gate,
held only by femtoamperes through M0, and the servo's integrator, driven by
sub-picoampere currents. The testbenches therefore hold M0's gate at v1,
the servo's output at a level of their own and ti at tref, each through a
1e18 H inductor, which is a short for the operating point and open at every
frequency of the sweeps. A secant search moves the servo's level, taken as
an offset below vdd since the trim's gate follows vcas, until the current
holding ti is below 0.2 nA or its next step is below 0.2 mV, which is where
the servo settles less its own input offset. The current in the first inductor
is the net leakage onto the gate (gate_leak_fa), and the current in the
second is what the servo still delivers at that level (servo_residual_fa).
Nodeset files give Newton its start (benches/channel.nodeset, written by
benches/nodeset.py from the ac testbench's operating points at tt and 3.0,
3.3 and 3.6 V, and benches/loop.nodeset, written from it by
benches/loop_nodeset.py). Each guess is a straight line in vdd from the
3.3 V point to each of the other two, because with guesses fixed at their
3.3 V values Newton failed at 3.0 and 3.6 V and ngspice's transient
fallback took minutes per operating point. A stale nodeset costs too: with
the one left over from an earlier netlist, which named nodes that the
netlist no longer has, 2 of the 40 mismatch samples at tt failed to
converge, and with one written again none did. Write the nodeset again
after every change of the cells' nets with `make nodeset`, which runs the
ac testbench at tt and 3.0, 3.3 and 3.6 V and feeds its three operating
points to benches/nodeset.py. The options are gmin = 1e-15 S, four decades below M0's conductance (the kit's
PSP devices take none), reltol = 1e-6, abstol = 1e-16 A and itl1 = 1000.
Newton still fails now and then at one servo level and converges a few
tens of microvolts away, so the search stops as soon as it is close
enough, to keep the operating points few. A deck retries 0.3 mV further on
after a failed operating point, but signoff voids any run in which ngspice
printed an error. With M1 in 20 fingers the settle testbench's search,
which started at -1.21 V, failed once at -1.23879 V at tt, so settle and
recon now start at -1.23 and -1.24 V, next to tt's level of -1.2388 V. After its search the ac testbench takes eight more operating points
with ti held 10 mV, 0.25 V and 0.5 V either side of tref, stepping from
one to the next, for the servo's figures (section "Column servo"). At 0.6
and 0.8 V Newton failed in 8 or 9 of the 40 mismatch samples, in steps of
0.4 V and of 0.2 V alike, so the probes stop at 0.5 V.
They then take two operating points at tt and four at slow and fast
(run scan20). Each start must follow the design when its level moves.

DC levels and the ac testbench
------------------------------

From `signoff sim signoff/channel.toml ac --schematic --corner CORNER
--samples 0`, on the schematic; the figures are those of the .ci/run on a
clean clone of the commit that brought the conveyor's tail to 0.5 uA:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Window
   * - v1_v (V)
     - 2.694
     - 2.644
     - 2.745
     - 2.5 to 2.85
   * - m1_vsd_v (V)
     - 0.251
     - 0.247
     - 0.255
     - 0.2 to 0.5
   * - m2_headroom_v (V), M1's drain above col
     - 1.549
     - 1.553
     - 1.545
     - at least 0.3
   * - vcas_v (V)
     - 2.234
     - 2.174
     - 2.293
     - 1.9 to 2.5
   * - col_v (V)
     - 1.4997
     - 1.4997
     - 1.4997
     - 1.49 to 1.51
   * - ti_v (V)
     - 1.320
     - 1.320
     - 1.320
     - 1.0 to 1.6
   * - vout_dc (V)
     - 1.988
     - 2.049
     - 1.927
     - 1.75 to 2.3
   * - trim_offset_v (V), the trim's gate less vcas
     - -0.184
     - -0.206
     - -0.159
     - -0.6 to 0.6
   * - servo_residual_fa (fA)
     - 31.9
     - 31.4
     - 32.5
     - -1,400 to 1,400
   * - gate_leak_fa (fA), net current onto M0's gate
     - -1.04
     - -0.95
     - -0.66
     - printed
   * - m0_vsg_v (V), v1 less vreb
     - 0.109
     - 0.188
     - 0.029
     - printed
   * - idd_ua (uA)
     - 38.86
     - 38.60
     - 39.17
     - at most 40
   * - gain_db (dB) at 1 kHz
     - 59.62
     - 60.58
     - 58.51
     - 57 to 63
   * - gain_vv
     - 956.8
     - 1068.8
     - 842.5
     -
   * - f_hp_hz (Hz)
     - 0.247
     - 0.265
     - 0.235
     - at most 1 (stretch)
   * - f_lp_hz (MHz)
     - 0.86
     - 0.76
     - 0.99
     -

At 70 C (the row highpass_hot, `at = {temp = 70}`), f_hp_hz is 0.261, 0.275
and 0.251 Hz at tt, slow and fast with the new servo, against 0.5 Hz, and
the gain is 58.59,
59.56 and 57.48 dB. The fast corner at 70 C sits 0.48 dB above the gain
row's lower limit, so the sizing study should aim the gain nearer the middle
of its window.

The M0 replica in the bias cell must stay saturated when hot, or vreb and
with it M0's gate-source voltage drift. The ac testbench prints its
source-drain voltage as replica_vsd_v: 0.838, 1.031 and 0.646 V at tt, slow
and fast, and 0.564, 0.757 and 0.370 V at 70 C, well above the 0.1 V that a
device in weak inversion needs (`signoff sim signoff/channel.toml ac
--schematic --corner tt,slow,fast --samples 0`, run on 2026-12-23 at the
commit that added the figure).

The first schematic's servo could not deliver its residual at fast (-301 fA
at fast and -0.93 pA at fast and 70 C, against about 150 fA). The servo was
redrawn for it, and the rows servo_residual, idd_ua and f_hp_hz above are
those of the new servo (section "Column servo").

Supply at 3.0 and 3.6 V
~~~~~~~~~~~~~~~~~~~~~~~

The transimpedance reference tref is 0.4 vdd from an rppd divider, so that
out's centre moves with the top of its range (the review's R14). The ac
testbench at 3.0 and 3.6 V (`signoff sim signoff/channel.toml ac
--schematic --corner tt,slow,fast --samples 0 --at vdd=3.0,3.6`, run on
2026-12-23, outside CI, with the conveyor's first 2 uA tail, which draws
1.5 uA more than the present 0.5 uA) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ti_v (V) at 3.0 / 3.6 V
     - 1.200 / 1.440
     - 1.200 / 1.440
     - 1.200 / 1.440
   * - vout_dc (V) at 3.0 / 3.6 V
     - 1.868 / 2.108
     - 1.929 / 2.169
     - 1.807 / 2.047
   * - gain_db at 3.0 / 3.6 V
     - 59.59 / 59.64
     - 60.55 / 60.60
     - 58.49 / 58.53
   * - idd_ua at 3.0 / 3.6 V
     - 35.96 / 36.53
     - 35.71 / 36.24
     - 36.25 / 36.87
   * - trim_offset_v (V) at 3.0 / 3.6 V
     - -0.199 / -0.164
     - -0.216 / -0.189
     - -0.177 / -0.131
   * - servo_residual_fa (fA) at 3.0 / 3.6 V, new servo
     - 19.6 / 55.4
     - 19.7 / 54.7
     - 19.7 / 56.3

ti follows 0.4 vdd, and vout_dc moves by 0.24 V for 0.6 V of supply, the
reference's 0.4 V/V. With the range's top a fixed 0.2 V below vdd and its
bottom fixed, the range's centre moves by half the supply's change, 0.30 V,
so at tt out sits 0.007 V below the centre at 3.0 V, 0.037 V at 3.3 V and
0.067 V at 3.6 V, against a range of 1.85 V at 3.0 V. The gain moves by less than
0.05 dB. The DC windows of the plan's table are set for 3.3 V, so v1 and
vcas leave theirs at the other supplies by design. The first servo's
residual grew to -569 fA at fast and 3.6 V (-1.55 pA at 70 C); the new
servo's row in the table comes from the run of section "Column servo". At 70 C the gain at fast and 3.0 V is 57.46 dB, 0.46 dB
above the gain row's lower limit.

Mismatch at tt
~~~~~~~~~~~~~~

The ac testbench also runs 40 mismatch samples at tt (`signoff sim
signoff/channel.toml ac --schematic --corner tt -j 8`, the configuration's
default seed, on the work tree of the servo of section "Column servo"). All
40 found their operating point and every probe of the servo. The samples
are drawn afresh whenever the netlist changes, so they are not those of the
first schematic's run. The spread over the 40 samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
     - Window
   * - gain_db (dB)
     - 59.31
     - 60.03
     - 0.177
     - 57 to 63
   * - gain_vv, sigma over mean
     -
     -
     - 2.04 %
     - at most 2 % (gain_sigma, stretch)
   * - col_v (V)
     - 1.4924
     - 1.5055
     - 0.0033
     - 1.49 to 1.51
   * - vout_dc (V)
     - 2.0047
     - 2.0127
     - 0.0022
     - 1.75 to 2.3
   * - trim_offset_v (V)
     - -0.344
     - -0.047
     - 0.070
     - -0.6 to 0.6
   * - servo_residual_fa (fA)
     - -692
     - 694
     - 352
     - -1,400 to 1,400
   * - servo_capacity_pa (pA)
     - 3.39
     - 5.59
     - 0.45
     - at least 4.2
   * - centring_error_v (V)
     - -0.066
     - 0.054
     - 0.030
     - -0.1 to 0.1 (at fast, 70 C, 3.6 V)
   * - f_hp_hz (Hz)
     - 0.207
     - 0.300
     - 0.023
     - at most 1 (stretch)
   * - idd_ua (uA)
     - 37.68
     - 39.96
     - 0.55
     - at most 40

The gain's spread misses the stretch row gain_sigma (2.04 % against 2 %),
and which of M1's gm, the sink and Rt sets it is for the sizing step to
find. The column's level sits 2.6 sigma inside its ±10 mV window: the
conveyor's input pair sets this offset (verlay:case:col_offset). The trim
keeps its gate inside its range with 3.7 sigma to spare at the worse end
(-0.344 V against -0.6 V), which is the mismatch run of the servo that the
review asks for (R13).

The servo's residual is where mismatch shows most. The output mirrors carry
about 2.2 pA each at balance, and their threshold mismatch moves that by
several percent, so the residual spreads by 352 fA and ti's centring error
by 30 mV. Every sample stays inside the residual's window, and in every
sample the residual is at most 0.20 of that sample's own capacity, against
the plan's third. The centring error is judged only on the nominal run at
fast, 70 C and 3.6 V; over these samples it reaches 66 mV, and at 3.2
sigma about one column in 700 would be centred more than 0.1 V off. That
offset is common to the column's 16 rows and is listed as
verlay:case:servo_offset.

Column servo
------------

The servo holds ti at tref on average, so that every column's output sits
in the middle of its range whatever the column-common error of M1 against
M3. It compares ti with tref, integrates the difference onto Cs and steers
the trim pair, which adds to or takes from M3's current. For a row that
stays selected the loop is a second high-pass after M0's own. Any current
that reaches the integrator's node other than the servo's own output has to
be balanced by that output, so it moves ti by I / gm_s, where gm_s is the
transconductance from ti to the integrator's node.

The first servo could not do this. With ti at tref it still delivered
-301 fA at fast and -1.55 pA at fast, 70 C and 3.6 V, while its outputs,
scaled 1,300 times down from a pair on 0.2 nA, gave 150 fA at most. An
operating-point probe of its devices showed why: the integrator's own
junctions leaked 14 fA, but 1.5 pA was GIDL in the PMOS copy of the ti
side, whose drain sat 3.2 V below its gate at the input of the NMOS mirror
that then copied it onto the node. The kit's hv PMOS gives 0.6 fA of GIDL
per um of width at 1.0 V from drain to gate and 260 fA at 2.0 V; its hv
NMOS has none.

The new servo is built so that no PMOS of the output path sees a large
drain-to-gate voltage:

* Two NMOS followers (2/2 at 10 nA) take ti and tref about 0.65 V down to
  the pair's gates. A first pair of ten 0.3/20 fingers in series with its
  gates straight on ti added about 0.28 pF there and pushed ti_tau to
  0.253 us at slow, against 0.25 us.
* The pair is PMOS, 0.3/20 a side on a 40 nA tail, in strong inversion, so
  that its output saturates only at about 0.4 V of input instead of the
  70 mV of a pair in weak inversion. Its n-well is tied to its sources.
* Its loads are NMOS diodes of 4 x 100/1. The tref side's copy (0.3/20)
  sinks from the integrator directly. The ti side's copy feeds a PMOS
  mirror (0.3/20) whose output sources into the integrator. That PMOS
  mirror sits at vdd less its VSG, and the integrator 1.1 to 1.3 V below
  vdd, so both PMOS devices keep their drains within about 1 V of their
  gates. The large voltages fall on the NMOS copies.
* A plo unit (0.2 nA) bleeds into each load, so that neither output falls
  to femtoamperes when the pair is overdriven.
* Cs is eight sg13_hv_nmos fingers of 100/20 in inversion (16,000 um2),
  which the kit's MIM limit does not count. Read from the integrator's
  impedance at 10 Hz it is 66.6 to 72.2 pF over the corners. The old 45 pF
  MIM array took 30,000 um2.
* The trim pair is unchanged, so G, the gain from the integrator to ti, is
  6.0 to 8.3 and the trim still covers 7 % of M3's current either way.

Two choices of the plan were not taken. A pair drawn as ten 0.3/20 fingers
in series (0.3/200) had a linear range of 0.5 to 0.6 V, but Newton failed
on the series fingers' inner nodes whenever the ac testbench held ti more
than 50 mV below tref, so the pair is one finger on a larger tail. The
integrator's node is not guarded by a well tied to a buffered copy of it.
Its only junctions are the two output drains, 0.3 um wide, and they leak
7.6 fA at fast, 70 C and 3.6 V, which moves ti by 0.6 mV; a buffer would
bring an offset and a current of its own to save that. G was not lowered
towards the plan's 3.2 either. It enters the centring error only through
the leakage term, which is already 0.6 mV, and a trim pair with half the
gain needs twice the swing at its gate, while the pair's common source
already sits at 0.41 V at slow and 3.0 V, at the edge of its tail's
compliance.

Figures
~~~~~~~

`signoff sim signoff/channel.toml ac --schematic --corner tt,slow,fast
--samples 0 --at temp=27,70 --at vdd=3.0,3.3,3.6 --at servo_leak=1 -j 6`,
run on the work tree of this servo; the capacities are from the same
command without servo_leak, after the capacity's probe moved from 0.8 to
0.5 V. With servo_leak = 1 the ac testbench
also prints the junction and GIDL currents of the two drains on the node
from the schematic's device names (servo_leak_fa, positive into the node),
with the output devices at the operating point that the servo-level search
finds. The testbench's other servo figures are measured in every run:
servo_residual_fa is what the servo delivers with ti held at tref,
servo_gm_ps comes from ti held 10 mV either side of tref, servo_capacity_pa
is the lesser of what it delivers with ti held 0.5 V either side (96 % of
what the fully steered pair gives, in a probe of the transconductor alone;
at 0.6 and 0.8 V Newton failed in 9 of 40 mismatch samples),
centring_error_v is the residual over gm_s, servo_fu_hz is the frequency
at which the integrator's impedance to a current falls 3 dB, and servo_g
is ti over the integrator at 1 Hz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual (fA)
     - Leakage (fA)
     - gm_s (pS)
     - Capacity (pA)
     - Centring error (mV)
     - G
     - f_u (Hz)
     - f_hp (Hz)
   * - tt
     - 31.9
     - -0.3
     - 11.80
     - 4.57
     - 2.71
     - 7.77
     - 0.210
     - 0.247
   * - slow
     - 31.4
     - -0.4
     - 12.08
     - 4.75
     - 2.60
     - 8.19
     - 0.236
     - 0.265
   * - fast
     - 32.5
     - -0.3
     - 11.57
     - 4.40
     - 2.81
     - 7.32
     - 0.186
     - 0.235
   * - tt, 70 C
     - 53.6
     - 8.2
     - 12.65
     - 5.12
     - 4.23
     - 7.23
     - 0.210
     - 0.261
   * - slow, 70 C
     - 53.4
     - 7.9
     - 12.86
     - 5.28
     - 4.15
     - 7.63
     - 0.235
     - 0.275
   * - fast, 70 C
     - 54.6
     - 8.7
     - 12.48
     - 4.98
     - 4.38
     - 6.81
     - 0.188
     - 0.251
   * - fast, 70 C, 3.0 V
     - 36.2
     - 9.4
     - 12.18
     - 4.87
     - 2.97
     - 6.77
     - 0.183
     - 0.245
   * - fast, 70 C, 3.6 V
     - 87.4
     - 7.6
     - 12.84
     - 5.11
     - 6.81
     - 5.96
     - 0.168
     - 0.241
   * - slow, 27 C, 3.0 V
     - 19.7
     - -0.2
     - 11.80
     - 4.62
     - 1.67
     - 8.26
     - 0.234
     - 0.263

The residual is not leakage but the output mirrors' own error: at fast,
70 C and 3.6 V the PMOS mirror sources 2,941 fA and the NMOS copy sinks
2,855 fA, so the residual is 3 % of the current each side carries at
balance. It grows with the supply because the two copies' drains sit at
different voltages. The worst leakage, 7.6 to 9.4 fA when hot, is 1/450
of the least capacity, and the worst centring error is 6.8 mV against the
plan's 0.1 V. The kit's models give no gate current for Cs or the trim
pair (cs_gate_fa is 0 in every run). The signs of the leakage figure were checked on
one off NMOS and one PMOS at ff and 70 C (doc/runs/leak_sign.sp): each
drain's terminal current equals ids - ijd + igidl to within the gmin
current that ngspice puts across the device (2.4 and 1.2 fA).

The rows are written from these figures. servo_residual's window is a
third of the least capacity in any of the runs (4.30 pA at fast and 3.0 V),
so ±1,400 fA, the plan's rule that the servo delivers at least three times
what it has to balance. servo_capacity holds the capacity to at least
three times that window, 4.2 pA. centring_error holds ti's error to 0.1 V
at fast, 70 C and 3.6 V, the worst leakage. At 3.0 and 3.6 V the residual
stays inside the window everywhere (19.6 to 87.4 fA).

High-pass corner
~~~~~~~~~~~~~~~~

The ac testbench's AC sweep sees the servo, so f_hp_hz is the corner of
two high-passes in a row, M0's own at f_0 and the servo's at f_u. For two
first-order sections the 3 dB point is the root of
((f_0^2 + f_u^2) + sqrt((f_0^2 + f_u^2)^2 + 4 f_0^2 f_u^2)) / 2. The
testbench measures f_0 with the integrator shorted to its hold for AC
(f_hp_m0_hz) and prints the hand figure as f_hp_hand_hz. It also prints
f_u's hand figure G gm_s / (2 pi Cs) from the figures above
(servo_fu_hand_hz). From the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - f_0 (Hz)
     - f_u (Hz), measured / hand
     - f_hp (Hz), measured / hand
   * - tt
     - 0.0977
     - 0.2101 / 0.2104
     - 0.2473 / 0.2462
   * - slow
     - 0.0880
     - 0.2358 / 0.2363
     - 0.2655 / 0.2637
   * - fast
     - 0.1095
     - 0.1864 / 0.1866
     - 0.2345 / 0.2332
   * - fast, 70 C
     - 0.1333
     - 0.1876 / 0.1880
     - 0.2511 / 0.2508

The two agree within 0.7 %, which would catch a factor of 2 in f_u or a
servo that was not in the loop at all. The hot corner sits at 0.275 Hz at
most, against 0.5 Hz, and at 27 C the corner is 0.235 to 0.265 Hz, against
1 Hz. M0's own corner is lower than the 0.19 Hz that the first schematic's
f_hp_hz showed, which already held the first servo's loop at about
0.15 Hz.

Closed loop
~~~~~~~~~~~

benches/servo.sp checks the servo with nothing holding it. One row is
selected, nothing scans, and a switch holds the integrator at vcas less
0.2 V for the operating point, moves it to vcas plus start (-0.6 or
+0.6 V, the ends of the trim_use window) within 10 ms and opens at 20 ms.
The transient runs 30 s in steps of at most 10 ms with Gear's method,
reltol 1e-4 and abstol 1e-15. It prints ti's mean error from tref over the
last 5 s (servo_final_mv), its drift over those 5 s, and the time from the
release until ti stays within 10 mV of that final value (servo_settle_s).
M0's gate keeps the ac testbench's inductor, which holds the femtoampere
current of the operating point through the transient.

In CI the testbench runs at fast, 70 C and 3.6 V, where the leakage is
worst, and the row servo_final holds its final error to 0.1 V. Outside CI,
`signoff sim signoff/channel.toml servo --schematic --corner tt,slow,fast
--samples 0 --at start=-0.6,0.6 -j 6` ran the three corners, each at the
row's 70 C and 3.6 V (40 s on six cores, work tree of this servo). The
final error is set beside the ac testbench's centring error at the same
corner and conditions, from the runs of "Figures":

.. list-table::
   :header-rows: 1

   * - Corner, 70 C, 3.6 V
     - Final error from -0.6 / +0.6 V (mV)
     - Centring error, ac testbench (mV)
     - Settling from -0.6 / +0.6 V (s)
   * - tt
     - 6.68 / 6.68
     - 6.67
     - 7.0 / 11.3
   * - slow
     - 6.56 / 6.57
     - 6.53
     - 6.1 / 10.7
   * - fast
     - 6.80 / 7.16
     - 6.81
     - 8.4 / 12.3

The two figures agree within 0.04 mV except in fast's +0.6 V case, whose
final 5 s still wander by ±0.3 mV. From +0.6 V the integrator starts about
0.75 V above its settled level, ti sits at its upper limit, 1.9 V above
tref, and the servo slews the integrator down at its capacity, about
70 mV/s, until ti comes back after about 9 s. The wander that the solver's
tolerances leave on ti is why the final error is a mean: at tt and 27 C, a
run with reltol 1e-5 instead of 1e-4 moved it by 0.13 mV and took about
five times as long.

After power-up the integrator starts near 0 V, where the trim pair steers
none of its tail into the column, and out stays below the declared output
range until the servo has charged Cs to its balance, 1.1 to 1.3 V below
vdd, at about its capacity. By hand that takes at most 28 to 36 s at 27 C
and 3.3 V, Cs at the balance (66.6 to 72.2 pF) times 2.0 to 2.2 V over the
capacity (4.40 to 4.75 pA at tt, slow and fast, table in "Figures"). Cs is
smaller while the integrator is below its fingers' threshold, so the climb
ends sooner, but the channel is not read for about half a minute after
power-up.

Output range
------------

The declared output range is 0.95 to 3.1 V at 3.3 V: the bottom is the
sink's compliance at ti (about 0.28 V, where the loop testbench holds it)
plus the follower's VSG, and the top is where the follower's current source
leaves saturation. It must hold the signal of a 1 mVpp input, A x 1 mV
(0.957 V at tt), and ±3 sigma of the rows' spread. Until the spread
testbench exists, sigma comes from the kit's mismatch formula. A threshold
sigma of 4.5 mV um over the square root of a 50/2 finger's area gives
0.45 mV a finger, and 20 separate fingers give 0.10 mV at M1's gate. At
the output that is 0.10 mV x A / a_in = 0.10 mV x 956.8 / 0.696 = 0.14 V.
With out at 1.988 V at tt (ac testbench), the signal leaves 3.1 - 1.988 -
0.479 = 0.63 V above and 1.988 - 0.479 - 0.95 = 0.56 V below, which is 4.6
and 4.1 sigma. The length term of the kit's mismatch (3 nm) and the beta
term are left out of this figure, and the spread testbench will replace it.

Noise
-----

From `signoff sim signoff/channel.toml noise --schematic --corner CORNER
--samples 0`, the figures of the sign-off run signoff-2026-12-24 (see
"Evaluation time"). The shares are each device group's part of vin_uvrms,
read from ngspice's integrated noise by verlay/measure/noise.py.

.. list-table::
   :header-rows: 1

   * - Figure (uVrms)
     - tt
     - slow
     - fast
     - Limit
   * - vin_uvrms, 10 Hz to 10 kHz
     - 4.36
     - 4.22
     - 4.55
     - at most 10
   * - M0's share
     - 1.93
     - 1.72
     - 2.19
     -
   * - M1's share
     - 1.60
     - 1.59
     - 1.61
     -
   * - M3's share (its outputs and its gate line's diode)
     - 3.28
     - 3.24
     - 3.33
     -
   * - vin_sampled_uvrms, 10 Hz to 10 MHz over the midband gain
     - 19.9
     - 18.6
     - 21.5
     - at most 10 (stretch)

M3 is the largest share. Its gate line comes from a plain diode of two
fingers, whose noise the 1:10 ratio multiplies by ten into the column. A
first version fed M3's reference through a PMOS mirror from the pb line,
and that gave 17.8 uVrms at tt, almost all of it the 4/2 PMOS diodes'
flicker noise multiplied into the column. vin_sampled_uvrms misses its
stretch row. The folded noise is the white noise of M1, M3 and Mx over the
output's bandwidth, and the transimpedance node's pole sets that
bandwidth. Settling needs the node's time constant at most 0.25 us at slow,
and Cti came down from 2 x 2 units of 8 um to 6.5 um for it. The ac
testbench now gives ti_tau_us of 0.199, 0.224 and 0.175 us at tt, slow and
fast (0.273, 0.319 and 0.232 us with the 8 um units), and the output's
3 dB point moved from 0.83, 0.73 and 0.96 MHz to 1.10, 0.99 and 1.24 MHz.
vin_sampled_uvrms rose with it, from 19.4, 18.0 and 21.2 to 19.9, 18.6 and
21.5 uVrms. That is 3 %, far less than the square root of the ratio of the
3 dB points (15 %). vin_uvrms, which
stops at 10 kHz, did not move. With Cti and the first compensation (Rc
153 kOhm, Cc 1 pF) the figure was 15.9 to 18.6 uVrms, without Cti about
30 uVrms, and with the conveyor's first 2 uA tail 21.5, 19.7 and
23.6 uVrms.

At 70 C (`signoff sim signoff/channel.toml noise --schematic --corner
tt,slow,fast --samples 0 --at temp=70`, run on 2026-12-23, outside CI)
vin_uvrms is 5.00, 4.85 and 5.23 uVrms at tt, slow and fast, still half the
limit, with M0's share 2.25, 2.01 and 2.58 uVrms, M1's 1.77, 1.76 and 1.79
and M3's 3.80, 3.75 and 3.86. vin_sampled_uvrms grows to 25.6, 23.6 and
28.1 uVrms. That run was made with the conveyor's first 2 uA tail, which
does not enter vin_uvrms's band.

Distortion
----------

benches/thd.sp starts from the ac testbench's operating point, with the
same holds, servo-level search and nodeset, and drives in with a 1 kHz sine
of 1 mVpp (0.5 mV amplitude) for five periods with a 1 us maximum step. It
writes out with wrdata, and verlay/measure/thd.py resamples the last four
periods (1 to 5 ms) onto 4096 evenly spaced points and takes the DFT at
bin 4 (the fundamental) and bins 8 to 36 (harmonics 2 to 9). thd_pct is
100 times the root-sum-square of the harmonics over the fundamental, and
h1_mv is the fundamental's amplitude at out. From `signoff sim
signoff/channel.toml thd --schematic --corner tt,slow,fast --samples 0`
(one run takes 36 s, the three corners 76 s). thd_pct and h1_mv are from
the present design, with the conveyor's 0.5 uA tail; the fourier tables
and the breakdown below were made with its first 2 uA tail, whose thd_pct
read 0.102, 0.165 and 0.052 %:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - thd_pct (%)
     - 0.101
     - 0.164
     - 0.052
     - at most 1
   * - h1_mv (mV)
     - 477.9
     - 533.6
     - 421.0
     -
   * - 2nd harmonic, ngspice's fourier (%)
     - 0.094
     - 0.158
     - 0.043
     -
   * - 3rd harmonic, ngspice's fourier (%)
     - 0.038
     - 0.052
     - 0.026
     -

h1_mv over 0.5 mV is 956, 1067 and 842 V/V, within 0.2 % of the ac
testbench's gain_vv at 1 kHz. The figure is well inside its limit at every corner and
is largest at slow, where the gain and so the swing at ti are largest.

Three things in the transient need care. With the holds at 1e18 H, or with
abstol at 1e-16 A, ngspice failed the first time step, so the deck alters
the holds to 1e9 H (still 6e12 Ohm at 1 kHz) and abstol to 1e-12 A before
the transient. Second, in the transient M1's gate is held only by the
inductor's fixed current, and the rounding on that node (100 M1 fingers
and 64 MIM units) leaves a net current of tens of fA, which the gate's
14 pF integrates. With the input at 0 V the gate drifted by 1.7 uV/ms,
2.3 mV/ms at out, and the drift changed size and sign with the step, so it
is numerical. Its harmonics fall as 1/n, and at tt it read as 0.150 %
instead of 0.102 %. The script therefore takes out the straight line through
the means of the first and the last period before the DFT (a whole period's
mean holds no harmonic). Third, the step moves the figure a little: the same
testbench with a 0.1 us step (4 minutes a corner) gave 0.104, 0.161 and
0.058 % after the same drift removal.

The deck also runs ngspice's fourier on out, ti and M1's gate (g), each
less its drift in the same way. At tt the gate's THD is 0.010 %, ti's
0.101 % and out's 0.101 %, so the follower adds nothing measurable and the
distortion arises between the gate and ti. A one-off run of the testbench
at tt with a 0.1 us step and the drain currents saved (ngspice's ids of an
M1 finger, Mx, a copy finger, a sink finger and the follower, not committed)
splits it further:

.. list-table::
   :header-rows: 1

   * - Current
     - 2nd harmonic (%)
     - 3rd harmonic (%)
   * - M1 (100 fingers)
     - 0.160
     - 0.001
   * - Mx
     - 0.162
     - 0.002
   * - copy (k = 10)
     - 0.181
     - 0.003
   * - Rt (copy less sink)
     - 0.099
     - 0.036

M1's transconductance is the main source. Its gm/ID at the operating point
is 22 /V, and an exponential law would give (gm/ID) x vg / 4 = 0.19 % at
0.348 mV on the gate, an upper bound for a device in moderate inversion.
The mirror adds about a tenth. The sink's output conductance carries about 6 % of
Rt's signal current as ti swings 0.48 V, and its distortion takes about half
of the second harmonic away and adds most of the third.

Two comparisons check the figure. doc/runs/thd_check.sp drives a behavioural
source s + 0.1 s^2 + 0.05 s^3 with s a 1 V sine at 1 kHz, whose harmonics
from the product identities are 1.0375, 0.05 and 0.0125 V, so THD is
4.9676 %. With the testbench's 1 us step the script gives 4.9678 % and
h1_mv 1037.50 on that deck's file, and ngspice's fourier 4.9678 %. On the channel's own runs, ngspice's THD of
out's last period (200 points) against thd_pct is 0.1014 against 0.1017 %
at tt, 0.1662 against 0.1646 % at slow and 0.0509 against 0.0521 % at fast.

Conveyor loop
-------------

The conveyor's loop runs from the column through the input pair to Mx's
gate (gx), through Mx back onto the column. Its two main poles are gx and
the column, which carries the drains of 16 rows' M2, M3 and the trim, the
pair's input and 0.4 pF of wire. Rc and Cc from gx to the column split them.
The zero of the series pair sits at 1 / (2 pi Cc (Rc - 1/gm_x)), so Rc must
exceed 1/gm of Mx for it to lie in the left half-plane, and it moves with
Mx's current. Mx carries 0.5 uA at the operating point and 0.33 to 0.73 uA
over the declared output range, so 1/gm of Mx runs from about 100 to
180 kOhm (gm_x 5.6 to 10.2 uS, section "Hand calculations"). The reference
design's 2.86 kOhm and 1 pF therefore leave the zero in the right
half-plane at every point of the range.

The compensation is Rc = 229 kOhm (9 rppd segments of 0.5 x 50 um) and
Cc = 1.27 pF (1 x 5 MIM units of 13 um in a dummy ring). The slot sets the
targets: the loop must return the column well inside 3.125 us after a
hand-over, so it must cross at least 0.7 MHz at tt and 0.6 MHz at slow with
out at the bottom of the range, where Mx carries least, keep 60 degrees
at every corner and range point, and leave no closed-loop pole-zero pair
slower than 0.3 us. With the pair's tail at 0.5 uA, 1.27 pF puts the
crossing at 0.7 to 1.25 MHz over the range. Rc is kept at 229 kOhm so that the zero lies above the
crossing at the bottom of the range (2.2 MHz at tt) and near it at the top
(1.0 MHz at tt, 0.8 MHz at slow), where the margin is largest anyway. The
figures from `signoff sim signoff/channel.toml loop --schematic --corner
tt,slow,fast --samples 0`, as run by the sign-off of this design (run
signoff-2026-12-24, see "Evaluation time"):

.. list-table::
   :header-rows: 1

   * - Range point (Mx current at tt, slow, fast)
     - tt
     - slow
     - fast
   * - pm_deg with out at 0.95 V (0.340, 0.335, 0.345 uA)
     - 75.4
     - 81.6
     - 68.6
   * - pm_deg at ti = tref (0.510, 0.491, 0.533 uA)
     - 93.6
     - 97.7
     - 87.7
   * - pm_deg with out at 3.1 V (0.685, 0.651, 0.727 uA)
     - 102.2
     - 103.4
     - 97.3
   * - ugf_hz with out at 0.95 V (MHz)
     - 0.735
     - 0.699
     - 0.793
   * - ugf_hz at ti = tref (MHz)
     - 0.930
     - 0.918
     - 0.978
   * - ugf_hz with out at 3.1 V (MHz)
     - 1.179
     - 1.251
     - 1.179
   * - gm_db, the least (dB)
     - 26.8
     - 26.1
     - 27.4

The crossing targets are met with little room at tt (0.735 against
0.7 MHz) and more at slow (0.699 against 0.6 MHz), and the least margin is
68.6 degrees at fast with out at the bottom. The hand model in "Hand
calculations" gives the zero at each of these points (2.19, 1.25 and
1.01 MHz at tt, 0.81 MHz at slow's top) and its crossing within 6 % of the
testbench. Its slowest closed-loop pole lies at 0.31 to 0.37 us at the top
of the range at tt and slow and at slow's operating point, about a factor
of two below the zero rather than beside it, so it is not a pole-zero
pair with a small residue but part of the loop's main response. The settle
testbench judges what the loop leaves in the slot (section "Settling").

The history of the choice is kept because each step failed for a reason
that still constrains it. A first choice of 153 kOhm and 1 pF put the zero
in the left half-plane at the operating point only. The hand model of the
time gave 44 degrees at the operating point and 13 degrees with out at
0.95 V at tt, and the loop testbench 49 and 19 degrees at slow and 34 and
2 degrees at fast. Raising Rc to 229 kOhm put the zero in the left
half-plane over the whole range, and Cc of 5.1 pF (4 x 5 units of 13 um)
brought the crossing down to where the column's pole and Rc's pole against
gx left enough phase. With the pair's first tail of 2 uA that gave 64.5,
60.0 and 70.3 degrees at tt, slow and fast, with the loop crossing near
3 MHz. The settle testbench then showed that a 2 uA tail cannot stay.
While the pair slews, its tail current flows through Cc into the column,
and 2 uA outran Mx's least current, so Mx was cut off and col recovered
only at the net 0.34 uA (section "Scanning"). The tail came down to
0.5 uA, which lowered the pair's gm four times. With Cc still at 5.1 pF
the loop crossed at 0.25 MHz and the zero fell to 136 kHz, below it, and
the margin was 100.0, 107.1 and 92.8 degrees at the bottom of the range.
That loop was overdamped and slow, and left 19 to 46 % in the settle
testbench's skewed hand-overs. Cutting Cc four times to 1.27 pF restored
the crossing without raising the tail again.

The planted fault cc_removed (tests/faults/cc_removed.patch) removes Cc.
On a copy of the repository the loop testbench then gives -8.9 degrees at
tt (crossing at 3.0 MHz), and signoff/channel.toml lists it as a
[[fault]] that must fail phase_margin.

pm_deg is the worst of the three range points, as the row phase_margin
takes it. The gain margin is read at the phase's crossing of -180 degrees
above the unity-gain frequency. Below about 10 kHz the loop gain exceeds
60 dB, and the two AC runs of Tian's method lose the precision to place
its phase, so the testbench sweeps from 10 kHz. The loop testbench alone
adds a 1e12 Ohm shunt at every node (rshunt), without which its operating
point at the bottom of the range at tt did not converge.

Scanning
--------

Three testbenches scan rows on a column of 16, with 0.4 pF of wire on col and
the 15 extra rows on a supply of their own. Each row's select runs from 0
(idle) to 1 (selected) with 1 ns edges and drives the row's sel_n and sel
between vcas and vdd, as the row driver will. Settle and recon find the
servo's level with the channel's own row selected, as the ac testbench
does, and then hold it, as it holds over a frame. Spread takes its one
operating point at the nominal level and lets the hold of ti make up the
rest (section "Spread of the rows").

A scanned row does not sit where the operating point puts it. Selecting a
row moves M1's drain by 4.6 mV, because M2's drain sits at col (1.5 V) and
M2b's at dump (0 V) and the cascodes' output resistance is finite. Through
M1's gate-drain capacitance that moves the floating gate by about 50 uV,
which is 77 mV at out at tt (75 and 79 mV at slow and fast). A row whose
gate was held at the operating point while selected keeps the selected
gate's charge, while every other row keeps an idle gate's, so the two
testbenches never judge the row that held the operating point. In the
array the shift is the same for every row, and the servo, which sees their
average, removes it.

Settling
~~~~~~~~

The settle testbench scans rows A and B (Xrow1 and Xrow2). The channel's
own row hands over to row A at 1 us, row A keeps the column for 10 us and
row B for a frame (50 us), then the two alternate a slot (3.125 us) at a
time, six slots with the new row's edge on time, 2 ns late and 2 ns early,
in both orders. With stress_cases = 1, which signoff/channel_long.toml sets
(make long, not CI), four more slots follow with the edge 20 ns late and
20 ns early. The maximum step is 20 ns (parameter step), and a pulse source
of its own puts a breakpoint at every instant where the post script judges
a slot, so that the step never moves the instant read. The inputs are stepped at 0.2 us by the amount that puts each row's
output where the case wants it, less the selection's shift, which a short
run with row A selected measures first (scan_shift_v). The cases put row A
at 3.1 V and row B at 0.95 V (full), both 50 mV apart near the top (3.05
and 3.1 V) and near the bottom (1.0 and 0.95 V).

Each case runs three times: the scan, and two reference runs in which row
A or row B is selected from the channel's hand-over at 1 us to the end,
with the same input steps. The post script (verlay/measure/settle.py)
finds the hand-overs from the selects and judges every short slot 5 ns
before the next edge, against the new row's reference at the same instant
and relative to the difference of the two references there. A row's own
drift therefore cancels, and whatever the hand-overs leave in the shared
column, conveyor and output stage counts in full, including memory that
outlasts a slot. The script also prints the steepest drift of a reference
over the judged slots (drift_uv_per_us at out) and Mx's least current from
each judged hand-over's first edge to its judged instant (mx_min_ua). A
step between the references that misses gain times the input step by more
than 20 % fails the run.

Figures with M1 in 20 fingers of 50/2 and 20 ns steps (`signoff sim
signoff/channel.toml settle recon --schematic --corner tt,slow,fast
--samples 0 -j 6`, run scan20 on 2026-12-24 in the work tree), beside those
of the sign-off run signoff-2026-12-24 with M1 in 100 fingers of 10/2 and
100 ns steps:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, now / before
     - slow, now / before
     - fast, now / before
   * - error_pct_full (%)
     - 0.473 / 0.577
     - 0.694 / 0.834
     - 0.263 / 0.322
   * - error_pct_small_top (%)
     - 0.258 / 0.262
     - 0.748 / 0.954
     - 0.129 / 0.362
   * - error_pct_small_bottom (%)
     - 0.235 / 0.526
     - 0.422 / 0.316
     - 0.366 / 0.590
   * - error_pct, the worst (%)
     - 0.473 / 0.577
     - 0.748 / 0.954
     - 0.366 / 0.590
   * - idle_frame_error_pct (%)
     - 0.056 / 0.081
     - 0.093 / 0.169
     - 0.046 / 0.060
   * - mx_min_ua (uA)
     - 0.0977 / 0.0969
     - 0.0965 / 0.0952
     - 0.0992 / 0.0982
   * - drift_uv_per_us, the steepest (uV/us)
     - -4.4 / -10.0
     - -3.6 / 9.1
     - -5.1 / -14.0
   * - step_v_full (V)
     - -2.125 / -2.125
     - -2.117 / -2.116
     - -2.130 / -2.129

The servo's redraw (section "Column servo") moved one case. In the
sign-off run of its work tree (`signoff run signoff/channel.toml`, eight
cores) the worst figures are 0.469, 0.826 and 0.363 % at tt, slow and
fast, and the small step near the top rose from 0.258 and 0.748 % to
0.328 and 0.826 % at tt and slow, while the other cases moved by less than
0.01 %. In that case ti sits near 2.4 V, where the servo's pair is fully
steered and its follower on ti drives the pair's gate from a 10 nA node;
that this is the cause has not been shown by a run.

Before the redraw the worst case was the full range at tt, the small step
near the top at slow and the small step near the bottom at fast. The settle row (at most
1 %) is met at every corner, with 0.252 % to spare at slow. Most of the
change from the earlier figures is the step and not M1 (see "Time step"
below, where the 100-finger design gave 0.761 % at slow with 20 ns
steps). Mx's least current comes in the full-range case when out falls
(A to B), where Mx must drop from 0.69 to 0.34 uA and undershoots. It
misses the project's stretch row of 0.1 uA by 1 to 4 % (listed on
signoff/pending).

The figures of the first schematic (5.1 pF, 12 uA follower, references
taken from the long slots) were 8.5, 8.9 and 7.4 % on the full range and
31.5, 45.8 and 19.0 % at worst. The small-step cases came down with Cc
(section "Conveyor loop"). With the 12 uA follower and the new loop the
small steps gave 0.16 to 0.30 % at tt and slow, but the full range still
gave 2.34 % at tt and 2.58 % at slow (`signoff sim signoff/channel.toml
settle --schematic --corner tt,slow,fast --samples 0` on the work tree with
follower_source = 24; fast stopped in its servo search and gave no
figure).

Output stage
^^^^^^^^^^^^

When out rises, the follower's PMOS turns off and the current source alone
lifts 15 pF. With 12 uA that is 0.8 V/us, so 2.15 V takes 2.7 us and leaves
no time to settle. While out slews, the follower's gate sits over a well
tied to out, so its gate capacitance carries about 0.1 pF times the slew
rate into ti, and ti stands about 75 mV above its final level when out
arrives (a probe of the full case at tt that saved ti and the devices'
currents). out then overshoots by about 50 mV and comes back with ti's time
constant. We ran the full-range case through the settle testbench with
three output stages, in copies of the repository:

.. list-table::
   :header-rows: 1

   * - Output stage
     - error_pct_full, tt / slow / fast (%)
     - idd_ua, tt / slow / fast (uA)
   * - follower, 12 uA (24 units of pb)
     - 2.34 / 2.58 / none
     - 34.7 / 34.5 / 35.0
   * - follower, 16 uA (32 units)
     - 0.576 / 0.834 / 0.322
     - 38.7 / 38.5 / 39.1
   * - follower, 16 uA, follower 20/0.5 um instead of 40/0.5 um
     - not run / 0.914 / not run
     - not run
   * - follower, 18 uA (36 units)
     - 0.666 / 1.201 / 0.445
     - 40.8 / 40.5 / 41.1
   * - class-AB pull-up, 6 uA
     - none / 0.968 / none
     - 28.7 / 28.4 / 29.0

The 18 uA follower slews faster but overshoots more (out reaches 3.24 V
at slow for a 3.10 V target) and rings back below the target by the end of
the slot, and it takes the supply past 40 uA. The class-AB pull-up is the
plan's probe drawn in a copy: the follower's drain into an NMOS diode of
10/1 um, its swing coupled through 2 pF (2 x 4 MIM units of 13 um) onto
the gate of the pull-up, which is biased from pb through 197 rppd
segments of 0.5 x 100 um (about 10 MOhm). It lifts the full range within
1.5 us, but its coupled gate then recovers with about 20 us, and in the
six alternating full-range slots after the frame it left +0.97, +0.95 and
+0.94 % in each rise (B to A) and -0.14, -0.10 and -0.06 % in each fall at
slow, a history residue that stays from slot to slot. Its operating point
did not converge at tt until its new nodes had a nodeset, and at fast the
settle testbench's servo search had not finished after 12 minutes when we
stopped it, so its settling was judged at slow alone. The 16 uA follower is the better of the two and is now in
design/channel.toml. It draws 4 uA more, which the supply row still holds
(39.1 uA at fast against 40). The follower is now sized by its slew and by
its gate's charge into ti, and any stage that slews faster must keep that
charge in mind.

Drift and ripple
^^^^^^^^^^^^^^^^

With M1 in 100 fingers of 10/2 every reference drifted at about 9 to 14 uV/us
at out (3.6 to 5.1 uV/us with 20 fingers of 50/2, run scan20), away from the middle of
the range for a row held near the top and towards it for a row near the
bottom. Four reference runs of row A in the full case at tt (in a copy of
the run folder, one run each) show where it comes from: with its input
step the drift was -10.03 uV/us, without the step -0.25 uV/us, with row
A's gate inductor made 100 times larger -10.04 uV/us, and with the
testbench's rshunt raised from 1e12 to 1e14 Ohm -0.36 uV/us. It is
therefore the testbench's shunt and not a current of the row. rshunt puts
1e12 Ohm from every node to ground, and besides the gate itself the node
inside each of Cin's 64 MIM units sits at the gate's potential (the kit's
cap_cmim has 55 mOhm in series with its capacitor). The operating point
holds the gate with an inductor whose current matches these shunts, and
once the input step moves the gate by about 1 mV they draw more than the
inductor gives, so the gate relaxes. The
reference runs cancel the drift, so it does not enter the figures. It is
printed so that a change of the testbench that adds a real drift shows.

What is left of a reference after a straight line is fitted over the
judged slots is a ripple of 1.3 to 7.7 uVpp with periods of 1.3 to 7.5 us,
which changes from run to run with the maximum step (100, 50 and 20 ns at
tt). It is numerical, the integrator's error at each change of step
exciting the loop's own modes, and at 7.7 uV it is at most 0.017 % of a
46 mV step.

Time step
^^^^^^^^^

The settle testbench runs with 20 ns steps in CI. The post script judges
each slot 5 ns before the next hand-over's first edge, which lies 0, 2 or
20 ns before the slot's end, and the deck's source Vjudged puts a corner at
25, 7, 5 and 4 ns before every slot boundary. Every judged instant is
therefore a time point of the scan and of both reference runs, and
verlay/measure/settle.py fails a run in which a judged instant lies more
than 1 ps from a time point. Without the breakpoints the value was read
by interpolation between points up to one step apart.

With M1 in 20 fingers of 50/2 the same testbench at 10 ns steps
(`signoff sim signoff/channel.toml settle --schematic --corner tt --samples
0 --at step=10n` and the same at slow, runs step10tt and step10slow on
2026-12-24) against the 20 ns figures of run scan20:

.. list-table::
   :header-rows: 1

   * - Figure (%)
     - tt, 20 / 10 ns
     - slow, 20 / 10 ns
   * - error_pct_full
     - 0.473 / 0.475
     - 0.694 / 0.666
   * - error_pct_small_top
     - 0.258 / 0.265
     - 0.748 / 0.778
   * - error_pct_small_bottom
     - 0.235 / 0.228
     - 0.422 / 0.419
   * - idle_frame_error_pct
     - 0.056 / 0.058
     - 0.093 / 0.067
   * - mx_min_ua (uA)
     - 0.0977 / 0.0980
     - 0.0965 / 0.0968

The 20 ns figures lie within 0.030 % of the 10 ns ones, against the tenth
of the limit (0.1 %) that the settle row asks for. The worst figure at slow
reads 0.748 % at 20 ns and 0.778 % at 10 ns, so the row keeps about 0.22 %
at the finer step.

The earlier study on the 100-finger design, before the breakpoints, is kept
because it is why the step came down. With 100 ns steps in CI (`signoff
sim signoff/channel.toml settle --schematic --corner tt,slow --samples 0
--at step=50n` and the long configuration's 20 ns steps):

.. list-table::
   :header-rows: 1

   * - Figure (%)
     - tt, 100 / 50 / 20 ns
     - slow, 100 / 50 / 20 ns
     - fast, 100 / 20 ns
   * - error_pct_full
     - 0.577 / 0.528 / 0.501
     - 0.834 / 0.739 / 0.718
     - 0.322 / 0.279
   * - error_pct_small_top
     - 0.262 / 0.257 / 0.291
     - 0.954 / 0.844 / 0.761
     - 0.362 / 0.164
   * - error_pct_small_bottom
     - 0.526 / 0.639 / 0.576
     - 0.316 / 0.592 / 0.448
     - 0.590 / 0.312
   * - idle_frame_error_pct
     - 0.081 / 0.352 / 0.347
     - 0.169 / 0.391 / 0.099
     - 0.060 / 0.013

The 100 ns figures differed from the 20 ns ones by up to 0.28 %
(small_bottom at fast), in no steady direction between the cases, while
the row kept 0.046 % at slow. M1 in 20 fingers made the 20 ns steps
affordable in CI (section "Evaluation time").

The 20 ns stress cases of the long configuration give 438, 2798 and
2042 % at tt, slow and fast against the stretch row's 1 %. A 20 ns gap or
overlap rails ti, and out has not come back by the end of the slot.

.. include:: design_settle_check.rst

Spread of the rows
~~~~~~~~~~~~~~~~~~

The spread testbench grounds every input and scans all 16 rows once, a slot
each, and the post script (verlay/measure/spread.py) takes out at the end
of each slot of rows 1 to 15 and prints their variance about the frame's
mean. Row 0 held the operating point and is left out. The row vout_spread
pools the 40 samples' variances at tt, so its figure is the square of the
pooled sigma, held to (0.1917 V)^2, the range budget's (2.15 V - 1000 x
1 mV) / 6.

From `signoff sim signoff/channel.toml spread --schematic --corner tt -j 2`
(40 samples, the configuration's seed; the figures are those of the .ci/run
named in section "DC levels and the ac testbench"), the pooled variance is
0.02514 V^2, a sigma of 0.159 V, and the samples' own sigmas run from 0.086
to 0.227 V. With the gain at tt (957 V/V) the signal of a 1 mVpp input
leaves (2.15 - 0.957) / 2 = 0.597 V on each side of the centre, which is
3.8 sigma of the spread, against the 3 sigma that the range budget asks
for. The kit's mismatch formula gave 0.15 to 0.19 V for M1 alone (section
"Output range"), so M1 sets nearly all of it.

The figures above were made with four operating points a sample, in which
the servo's level was searched, and 100 ns steps (65 s a sample). The
testbench now takes the transient's own operating point with the servo's
output held at its nominal level, so the hold of ti carries whatever the
sample's servo would have added. That current is common to the 16 rows and
lasts the frame, as the servo's correction does. The transient's steps are
now at most 300 ns, and a sample takes about 29 s. Over the first four
samples at tt (`signoff sim signoff/channel.toml spread --schematic
--corner tt --samples 4`, run on 2026-12-23 outside CI) the pooled variance
is 0.027619 V^2 with the search and 300 ns steps, 0.027550 V^2 with one
operating point and 300 ns steps, and 0.027824 V^2 with one operating
point and 100 ns steps. One operating point moves the figure by 0.25 % and
the longer step by 1.0 %, far inside the row's margin.

The planted fault tests/faults/input_area_quarter.patch draws M1's fingers
(and the replica's, so that the column's current still matches M3) at 25/1
in place of 50/2 um, a quarter of the area. It is a [[fault]] of
signoff/channel.toml that must fail vout_spread, and in the work tree's
sign-off of 2026-12-24 (section "M1 in 20 fingers") the fault's copy gave
a pooled variance of 0.0871 V^2 over the 40 samples, a sigma of 0.295 V
against the design's 0.146 V and the row's 0.192 V, as M1's threshold sigma
doubles. The fault's rerun took 214 s of wall time on five cores together
with cc_removed.

The specification names the noise row for this fault, and the noise row
misses it, as the channel architecture expected. On a copy of the present
design with the patch, `signoff sim signoff/channel.toml ac noise
--schematic --corner tt,slow,fast --samples 0` (2026-12-24, outside CI,
with the committed nodeset) gives 3.98, 3.93 and 4.09 uVrms at tt, slow and
fast, below the design's own 4.36, 4.22 and 4.55 uVrms. At tt M1's share
grows from 1.60 to 2.09 uVrms, but M3's falls from 3.28 to 2.57 uVrms as
the gain rises by 2.2 dB to 61.81 dB (62.58 dB at slow, 60.92 dB at fast,
inside the gain row's window). The miss stays listed on signoff/pending.
The same figures came out on the 100-finger design with the fault at 5/1
um (3.98, 3.93 and 4.09 uVrms, commit f4120a8).

The ac testbench's 40 samples give gain_sigma, the gain's sigma over its
mean, of 2.90 % with M1 in 20 fingers (2.85 % in the run of section
"Mismatch at tt"), against the stretch row's 2 %.

Reset
-----

benches/reset.sp takes its operating point in reset, with vre pulled from
vreb to 0 V, so M0 is fully on and the gate sits at v1 without a hold. The
servo's output and ti are held as in the ac testbench while the level is
searched, and the holds are then eased to 1e9 H so that the servo is live
through the transient. vre stays low for 1 ms and rises back to vreb over
10 us, and the run goes on for 0.5 ms. verlay/measure/reset.py fits a
straight line to out from 50 us after the release to the end of the run.
The pedestal is that line at the end of the release less out in reset, and
the recovery time runs from the start of the release until out stays within
1 mV of the line (1 uV at the input).

The release edge is the testbench's choice, and the primitive's release row
shows why it matters. With a 10 ns edge from 0 V the gate takes about
115 uV (1.7 fC) and out moves by 0.159 V at tt, which misses the row
reset_pedestal (at most 0.1 V either way). Over 10 us the channel of M0
empties mostly back into vre, and the figures are those below. A 10 us edge
on the vre line is a modest RC in the row driver, since one line serves a
whole row of the array and a reset is rare.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - pedestal_v (mV)
     - 59.5
     - 60.5
     - 58.2
     - -100 to 100
   * - gate_step_uv (uV), the gate less v1
     - 43.5
     - 40.7
     - 46.3
     - printed
   * - recovery_ms (ms)
     - 0.0107
     - 0.0107
     - 0.0107
     - printed
   * - drift_mv_per_ms (mV/ms) at out after the release
     - 3.28
     - -0.02
     - -0.34
     - printed
   * - out_reset_v (V)
     - 1.988
     - 2.049
     - 1.927
     - printed

The figures come from `signoff sim signoff/channel.toml reset --schematic
--corner tt,slow,fast --samples 0 -j 3` (run on 2026-12-23, 31 s a corner).
The pedestal leaves 40 mV of margin at the worst corner (slow). Two
checks by hand hold it together. The pedestal over the gate's step is
1368 V/V at tt, and the midband gain (957 V/V) over the hand calculation's
a_in (0.6964, section "Hand calculations") is 1374 V/V, so the shift comes
through the gate and not from the servo or the bias. The gate's step on the
gate node's 14.24 pF is 0.62 fC at tt, 0.58 fC at slow and 0.66 fC at
fast, under the 1 fC that the plan allows for M0 and above the 0.38 fC of
the primitive's own run with the same edge (doc/runs/release_edge.sp,
which holds its node on a fixed 12 pF and leaves out M1's gate and the
channel's bias).

The printed recovery is the fast part: out follows the release ramp and
settles within 0.7 us of its end at every corner. The pedestal itself then
decays through M0 with the high-pass time constant, 1 / (2 pi f_hp) =
0.83 s at tt, so it takes about 3.4 s (0.83 s x ln 59.5) to come within
1 mV. That is worked by hand from f_hp_hz and not simulated, because runs
of a few seconds stopped with the time step too small at the end of the
release.

The drift after the release is not understood in full. At tt the gate
creeps up by 1.8 to 2.6 uV/ms (about 26 to 37 fA on the gate) after the
release, while the ac testbench puts the net leakage at -1 fA and M0 pulls
the gate back with under 1 fA at 43 uV. Runs of a copy of the deck at tt
(outside CI) gave 1.8 uV/ms with abstol 3e-15 A, 2.55 with 1e-14 (the
testbench's) and 2.6 with 5e-14, and 2.7 with reltol 1e-5 in place of 1e-4,
so part of it follows the transient's current tolerance and part does not.
The same testbench run for 5 ms after the release (`signoff sim
signoff/channel.toml reset --schematic --corner tt,slow,fast --samples 0
--at after=5m`, on 2026-12-23) gives the same pedestal to 0.2 mV and a
drift at out that stays at 3.30, -0.04 and -0.35 mV/ms at tt, slow and
fast, so it does not decay the way the charge left between M0's two
segments would. The pedestal is read from the fitted line, so the drift
does not enter it, but where the gate finally settles is not known from
these runs.

With M1 in 20 fingers of 50/2 (the work tree's sign-off of 2026-12-24,
section "M1 in 20 fingers") the pedestal is 58.7, 60.4 and 58.3 mV and the
recovery 0.0088, 0.0091 and 0.0088 ms at tt, slow and fast, and the drift
after the release is -0.065, -0.162 and 0.009 mV/ms. At tt that is fifty
times less than with 100 fingers, which points at the rounding over M1's
fingers that the thd testbench also sees, but the runs do not prove it.

Reconstruction
--------------

benches/recon.sp repeats the reference design's test on our column. Its 16
rows are placed as in the spread testbench, rows 0 to 2 take the same
1 kHz sine of 20 uVpp and the others are grounded, and each row holds the
column for one 3.125 us slot of every 50 us frame. The servo's level is
searched with row 0 selected and then held. verlay/measure/recon.py takes
each row's output 5 ns before the end of its slot in every frame, one
sample a frame as a user's converter would, and fits the samples of row 2
with an offset, a slope and the 1 kHz sine by least squares. The drive is
fitted at the same instants in the same way, so gain_db is the ratio of
the two sines' amplitudes. residual_pct is the rms of what the fit leaves
(over N - 4 degrees of freedom) against the output's amplitude, and
crosstalk_pct the 1 kHz amplitude fitted in row 3, the first grounded row,
against row 2's. The samples of rows 0 to 3 are written to
recon_samples.txt in the run's folder.

The short form, which CI runs, scans 8 frames (0.4 ms), the fewest that
the script accepts, with steps of at most 100 ns. With 300 ns steps the
transient stopped at tt with its time step too small at 253 us, at a
hand-over, with reltol 1e-3 or 1e-4 and with itl4 of 50 or 100; with
100 ns it ran through. The long form (frames = 20, one period of the
input, 1 ms as in the reference design's test) runs from
signoff/channel_long.toml with make long.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain_db (dB), short form, 8 frames
     - 59.67
     - 60.70
     - 58.55
   * - residual_pct (%), short form
     - 0.093
     - 0.194
     - 0.027
   * - gain_db (dB), long form, 20 frames
     - 59.64
     - 60.60
     - 58.55
   * - residual_pct (%), long form
     - 0.112
     - 0.243
     - 0.064
   * - crosstalk_pct (%), long form
     - 6.7
     - 9.5
     - 4.2
   * - phase_deg, long form
     - 0.24
     - 0.28
     - 0.16
   * - gain_db (dB), ac testbench at 1 kHz
     - 59.62
     - 60.58
     - 58.51

The short form's figures come from the two-core evaluation of section
"Evaluation time" (`signoff run signoff/channel.toml`), the long form's
from `signoff run signoff/channel_long.toml`, which make long runs (both on
2026-12-23, at the commit that added the testbench). The stretch row
recon_gain (57 to 63 dB) is met at every corner by both forms, 1.6 dB from
the lower limit at fast. The reconstructed gain agrees with the ac
testbench's within 0.05 dB at tt and fast and 0.12 dB at slow, and this is
the second simulation behind the reconstruction: a factor of 2 in the fit
would show as 6 dB. The script's unit tests (tests/test_measure_recon.py)
give it a sampled sine whose gain, phase, drift and residue are worked by
hand, and a garbled and a missing sample, which fail.

The table is of the first schematic (Cc 5.1 pF, the 12 uA follower). On
the present design the short form gives 59.65, 60.63 and 58.53 dB,
residual_pct 0.014, 0.035 and 0.013 %, and crosstalk_pct 0.37, 0.25 and
0.23 % at tt, slow and fast (`signoff sim signoff/channel.toml recon
--schematic --corner tt,slow,fast --samples 0`, run chk on 2026-12-24).
That crosstalk is far below the long form's 4.2 to 9.5 % on the first
schematic, though the two forms differ in length. With M1 in 20 fingers
of 50/2 the short form gives 59.62, 60.61 and 58.53 dB, residual_pct
0.019, 0.014 and 0.017 %, and crosstalk_pct 0.17, 0.24 and 0.25 % (run
scan20, section "Settling"). The long form has not been run on this
design.

The residue after the fit is a few tenths of a percent of the 10 mV
amplitude at out, so each sample of row 2 holds its row's signal. Row 3's
samples are another matter. Row 3 is grounded, yet its samples carry 4.2
to 9.5 % of row 2's sine, because each hand-over leaves that share of the
previous row's level in the next row's sample. That is the settling error
that the settle testbench shows for on-time hand-overs (3 to 6 % of a
50 mV step at the end of the slot), and it will fall with the settle row.
Row 0, whose gate was held at the operating point while selected, sits
77 mV below the others (section "Scanning"), so its slot opens and closes
with a step of that size, and its first frames and its fitted gain (891
V/V against 959 for row 2 in the long form at tt) show that step's
settling.

.. figure:: images/recon.png

   Rows 0 to 2 of the long form at tt, reconstructed from one sample a
   frame and referred to the input, against the drive. Drawn by
   doc/runs/plot_recon.py from doc/runs/recon_samples_tt.txt, the samples
   that make long printed (run of 2026-12-23).

Transient noise in the samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vin_sampled_uvrms rests on a method, not a run of the samples: the output
noise from 10 Hz to 10 MHz over the midband gain is what one sample a frame
carries, because sampling at 20 kS/s folds the whole band into the record.
For a white source of density e_n at the input alone, the method predicts
e_n times the root of the channel's noise bandwidth, the integral of
``|H(f)|^2`` over 10 Hz to 10 MHz over ``|H(1 kHz)|^2``. The noise testbench now
prints that bandwidth (noise_bw_hz) and the input density at 100 kHz
(vin_density_nv), both from its wide noise analysis:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vin_density_nv (nV/rtHz) at 100 kHz
     - 19.87
     - 19.38
     - 20.50
   * - noise_bw_hz (MHz)
     - 1.337
     - 1.155
     - 1.561
   * - vin_sampled_uvrms (uVrms)
     - 19.43
     - 17.98
     - 21.20

(`signoff sim signoff/channel.toml noise --schematic --corner tt,slow,fast
--samples 0 -j 3`, run on 2026-12-23.) The script's tests check the
bandwidth against pi/2 times the pole of a one-pole RC, both on a written
spectrum and on an ngspice noise run of an RC deck
(tests/cases/noise/rc.sp).

The long form of recon checks the prediction with a second simulation. A
white source of 19.87 nV/rtHz, the density at 100 kHz at tt, is added at
row 2's input, and the samples' residual after the fit, less the clean
run's residual in quadrature and over the clean run's gain, is compared
with 19.87 nV/rtHz x sqrt(1.337 MHz) = 22.98 uVrms. ngspice's trnoise
draws other values on every run whatever seed is set (`.option seed`,
`setseed` and `set rndseed`, the last in the control block and in
.spiceinit, were each tried on a small deck, and two runs gave different
values), so the source is a Gaussian trrandom, which
repeats under signoff's seed. It holds each value for 40 or 50 ns, which
weights the band by sinc^2(f x 50 ns) and lowers the prediction by at most
0.33 % (from the noise testbench's spectrum at tt), far below the check's
resolution. The source's steps make the transient slow (over 2.3 minutes a
frame against 0.55 clean) and, with every node saved, three runs of 50
frames filled the machine's memory and were stopped, so the deck saves out
and sig alone and the check runs six times 25 frames side by side. The runs
delay the noise by 0, 3 or 6 us and hold its values for 40 or 50 ns, so each
samples other stretches of the same sequence. The channel forgets its input
within about 2 us, and the six residuals pool over 126 degrees of freedom.
That resolves the ratio of measured to predicted to about 6 % (one sigma). A prediction that
missed the fold, taking only the 10 Hz to 10 kHz band (19.87 nV/rtHz x
sqrt(10 kHz) = 1.99 uVrms), would give a ratio near 11.6, and one with a
doubled bandwidth a ratio of 0.71. verlay/measure/recon_noise.py accepts
0.85 to 1.18, about 2.5 sigma either side of 1, so both fall outside, the
second by more than three sigma.

The six runs (`signoff sim signoff/channel_long.toml recon --schematic
--corner tt --samples 0 -j 6 --at frames=25 --at noise_density=19.87e-9
--at noise_delay=0,3u,6u --at noise_step=40n,50n`, the same runs as the
row recon_gain_noise of make long, run on 2026-12-23 in 70 minutes on six
cores) and the clean long form at tt give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - samples' noise, referred to the input (measured_uvrms)
     - 25.56 uVrms
   * - prediction, 19.87 nV/rtHz x sqrt(1.337 MHz) (predicted_uvrms)
     - 22.98 uVrms
   * - ratio
     - 1.113
   * - ratio of each run alone
     - 0.84 to 1.24
   * - ratio with the 10 Hz to 10 kHz band alone (no fold)
     - 12.9, fails
   * - ratio with a doubled bandwidth
     - 0.787, fails

(`python3 -m verlay.measure.recon_noise` on the six folders and the clean
tt_frames_20 folder, with --density 19.87e-9 and --bandwidth 1336976, then
10e3 and 2673952 for the two wrong predictions.) The samples carry the noise
that the method predicts to within 11 %, 1.8 sigma of the check's
resolution, so vin_sampled_uvrms's folding is confirmed in order of
magnitude and to about a tenth: the sampled channel is, if anything, a
little noisier than its noise bandwidth from the ac analysis says. Whether
the excess is chance or the hand-over (the slot's own settling response
differs from the continuous one) would take more frames to tell. The
samples' noise is 25.6 uVrms for this one source, against the stretch row
noise_sampled's 10 uVrms for the whole channel, which misses.

Hand calculations
-----------------

.. include:: design_hand.rst

The hand model of the loop above is made for the present compensation
(229 kOhm and 1.27 pF). Its figures for the first compensation (153 kOhm
and 1 pF), quoted in "Conveyor loop", came from an earlier form of the
same deck.

Evaluation time
---------------

The clean-clone .ci/run of commit 0a93550, the servo's redraw
(`HOME=$(mktemp -d) taskset -c 0,1 .ci/run` in a fresh clone, 2026-12-25,
nothing else running on the machine), took 33.8 minutes (2,030 s) on two
cores and ended in SIGNOFF OPEN for both configurations: installation,
builds, unit tests and the primitives' sign-off 2.3 minutes, the channel's
testbenches 24.1 (1,446 s, 2,883 core-seconds) and the planted faults 7.4
(445 s). Against the run below, the ac testbench's 40 samples took 367
core-seconds instead of 160 (9.2 s a sample, for the servo's eight probe
operating points and two more AC sweeps), the servo testbench added 72, and
loop took 300 instead of 93, 236 s of it at fast, where Newton now needs
gmin stepping at every servo level that the bottom of the range searches
(tt and slow took 30 and 33 s). Settle took 1,245 core-seconds.

The clean-clone .ci/run of commit 20ccec0, M1 in 20 fingers of 50/2
(`HOME=$(mktemp -d) taskset -c 0,1 .ci/run` in a fresh clone, 2026-12-24,
nothing else running on the machine), took 29.1 minutes (1,744 s) on two
cores and ended in SIGNOFF OPEN for both configurations. Against the lines
of the channel architecture's 50 minutes:

.. list-table::
   :header-rows: 1

   * - Line
     - Plan (minutes)
     - Measured (minutes)
   * - installation, builds, unit tests and the primitives' sign-off
     - 6
     - 2.1
   * - layout sign-off of the channel's cells
     - 5
     - none yet, no cell has a layout
   * - the channel's testbenches
     - 27
     - 20.7 (1,239 s)
   * - the planted faults (cc_removed and input_area_quarter)
     - 10
     - 6.3 (380 s)
   * - the rerun of the first sizing trials
     - 2
     - none yet, the study does not exist
   * - all
     - 50
     - 29.1

The core time of each testbench comes from its run folders' file times
(`python3 doc/runs/bench_times.py build/signoff/channel/spec`), to the
second. The column "before" is the same sign-off of the design with M1 in
100 fingers of 10/2 and settle at 100 ns steps (commit c8d4c4e, `HOME=$(mktemp
-d) taskset -c 0,1 signoff run signoff/channel.toml` in a work tree of that
commit on 2026-12-24, nothing else running), which took 48.2 minutes
(2,892 s) for the channel's sign-off alone, cc_removed's 339 s included.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Core time now (s)
     - Before (s)
     - Now / before, a run
   * - ac at tt, slow and fast, and at 70 C
     - 6
     - 23
     - 38
     -
   * - ac, 40 mismatch samples at tt
     - 40
     - 160
     - 223
     - 4.0 / 5.6 s a sample
   * - noise
     - 3
     - 14
     - 23
     -
   * - thd
     - 3
     - 95
     - 123
     -
   * - loop
     - 3
     - 93
     - 563
     - 31 / 188 s a corner
   * - settle, three runs a case (now 20 ns steps, before 100 ns)
     - 3
     - 1406
     - 1700
     - 469 / 567 s a corner
   * - spread, 40 mismatch samples at tt
     - 40
     - 387
     - 1340
     - 9.7 / 33.5 s a sample
   * - reset
     - 3
     - 32
     - 58
     -
   * - recon, 8 frames
     - 3
     - 259
     - 931
     - 86 / 310 s a corner
   * - all
     - 104
     - 2469
     - 4999
     -

Loop, spread and recon came down three to six times with M1's devices.
Settle now runs 20 ns steps and still costs less than it did at 100 ns,
and it is now the largest share, 57 % of the testbenches' core time. The
planted fault input_area_quarter reruns spread's 40 samples, and both
faults together took 380 s of wall time. The line for the layout sign-off
and the slower extracted netlists and the sizing rerun are still to come,
so the budget row stays on signoff/pending (verlay:study:ci_budget) with
these figures until they are measured.

Earlier timings, kept because the plan quotes them: the clean-clone .ci/run
of the 100-finger design took 57.1 and 58.7 minutes while other
simulations ran on the machine's other cores, and its testbenches took
5,782 and 6,022 core-seconds in those runs against the 4,999 of the quiet
run above. Timings made beside other work run about 1.2 to 1.5 times
longer, so the two-core figures are taken with nothing else running.

The long configuration, `taskset -c 5,6,7 signoff run
signoff/channel_long.toml` on the same day, took about 11 minutes a corner
for the settle testbench with its 20 ns cases and 20 ns steps, and about
11 minutes a corner for recon over 20 frames. Its six noise runs of 25
frames took about 64 core-minutes each (section "Transient noise in the
samples"), so make long needed about 7.5 core-hours in all. On the
present design the settle testbench's long form runs three transients a
case and took about 43 minutes a corner (`signoff sim
signoff/channel_long.toml settle --schematic --corner tt,slow,fast`, three
corners on three cores beside other runs), which brings make long to about
9 core-hours.
