Primitives
==========

Every primitive is drawn with klayout.db on top of the kit's SG13_dev PCells
and writes its own SPICE subcircuit from the same parameters, so that LVS
compares two descriptions written apart. The sweep points that CI signs off
are listed in design/sweeps.toml, one cell each.

Device layer
------------

The PCells pmosHV and nmosHV draw the fingers of a thick-oxide device with
their diffusion contacts and well, but leave each gate as a bare GatPoly
stripe. ``verlay.devices.row`` places one PCell with all the fingers of a row
on one active area and adds what is missing:

* a contacted head on every gate, 0.23 um above the active edge,
* a Metal1 stub from each head up to a horizontal Metal2 track of its net,
  and from each diffusion stripe down to a track of its net,
* one track per net, gates above the row and diffusions below it.

Any finger can sit on any gate net and any diffusion on any net, which is
what the primitives need to interleave devices. The bulk is tied by a guard
ring drawn around the whole cell. The row's parameters are checked before
anything is drawn:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - device
     - sg13_hv_nmos or sg13_hv_pmos
   * - w, one finger's width
     - 0.30 to 100 um on the 5 nm grid
   * - l
     - 0.45 to 20 um on the 5 nm grid
   * - fingers in a row
     - 1 to 64

A width or length off the 5 nm grid, below the kit's minimum or above our
maximum raises ``ParameterError`` with the parameter's name and range.
Because the only taps are in the ring, a cell is also refused when the middle
of its ring lies more than 20 um from the taps (the latch-up rules LU.a and
LU.b). A p-channel pair of two 100 um by 20 um fingers a side is such a
case, while two rows of eight 40 um by 2 um fingers a side still fit. The
middle is within reach whenever one side of the ring's inside is 40 um or
less, so only rows that are both long and tall are refused. Each primitive
works out its ring's inside from its parameters in its check, before
anything is drawn, and the refusal names the side that decides and the
parameters of that primitive that set it. The limits that this puts inside
the ranges above are given with each primitive. They were found with
doc/runs/latch_up_reach.py, which calls each primitive's check and bisects
one size at a time on the 5 nm grid.

diff_pair
---------

The pair is common-centroid. Its fingers follow ABBA along a row, so each
drain diffusion is shared by two fingers of one side and every other
diffusion is the common source. With two fingers a side the pair is one row
(A B B A). With four or more, it is two rows, the upper one with A and B
exchanged (for example ABBA over BAAB), which crosses the pair. The dummies
at both ends of every row have their gates and outer diffusions on the bulk,
and the innermost dummy shares the end drain of the pair. An n-channel pair
sits in a substrate ring and a p-channel pair in an n-well ring, and the
ring is the bulk port. In two-row pairs the tracks of the two rows are
joined by Metal3 straps on the left.

.. figure:: images/diff_pair_p_w4_l2_f4_d2.png

   diff_pair_p_w4_l2_f4_d2, two crossed rows in an n-well ring (rendered
   from its layout by ``make images``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - device
     - sg13_hv_nmos or sg13_hv_pmos
   * - w, l
     - as for the device layer, per finger
   * - fingers, per side
     - even, 2 to 32
   * - dummies, per row end
     - 1 to 8

The height of the ring's inside is set by w and by the number of rows, and
its width by l, the fingers and the dummies. At l = 20 um every row is
longer than 40 um, so the height decides and the table gives the largest w.
At w = 100 um the pair is taller than 40 um, so the width decides and the
table gives the largest l. Every row has one dummy at each end.

.. list-table::
   :header-rows: 1

   * - Fingers a side
     - Largest w at l = 20 um
     - Largest l at w = 100 um, n-channel
     - Largest l at w = 100 um, p-channel
   * - 2 (one row)
     - 34.46 um
     - 6.01 um
     - 5.895 um
   * - 4 (two rows)
     - 14.71 um
     - 5.525 um
     - 5.47 um
   * - 8
     - 14.71 um
     - 3.165 um
     - 3.13 um
   * - 16
     - 14.71 um
     - 1.585 um
     - 1.57 um
   * - 32
     - 14.71 um
     - 0.66 um
     - 0.65 um

The largest w is the same for both devices and for any number of dummies,
and up to it every l to 20 um fits. Four fingers a side have rows as long
as two fingers a side, but the Metal3 straps of the two rows widen the ring
by 2.9 um (n-channel) or 2.6 um (p-channel, whose n-well already reaches
further left). Each further dummy adds two fingers to every row, l + 0.38 um
each. The conveyor's pair (n-channel, w 4 um, l 2 um, 2 fingers a side)
has a ring of 15.92 x 9.54 um inside.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - d1, d2
     - Metal2
     - drains of sides A and B
   * - g1, g2
     - Metal2
     - gates of sides A and B
   * - s
     - Metal2
     - common source
   * - b
     - Metal1
     - bulk, the guard ring

Characterisation
~~~~~~~~~~~~~~~~

The testbench benches/diff_pair_offset.sp holds every sweep point at a 10 uA
tail, with n-channel drains at 2.0 V and gates at 1.2 V, and p-channel drains
at 1.0 V and gates at 1.8 V. It sweeps the second gate against the first and
takes the offset as the differential input at which both drain currents are
equal. The figures below come from ``signoff run signoff/primitives.toml``
on the extracted netlists with wiring resistance (parasitics "rc"). The
systematic offset is the worst of the three corners without mismatch, and
the random offset is the sigma of 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Systematic (uV)
     - Random, sigma (mV)
     - Hand estimate (mV)
   * - diff_pair_n_w1_l1_f2_d1
     - 0.43
     - 8.24
     - 7.0
   * - diff_pair_n_w5_l4_f6_d1
     - 0.0025
     - 0.79
     - 0.90
   * - diff_pair_p_w4_l2_f4_d2
     - 0.0002
     - 1.19
     - 1.12
   * - diff_pair_p_w0p5_l0p45_f2_d1
     - 0.91
     - 8.15
     - 9.5

The hand estimate is the threshold part alone. The kit's mismatch model
gives each device a threshold sigma of 7 mV (n-channel) or 4.5 mV
(p-channel) divided by the square root of its area in um2, so a side of
total area A gives a pair offset sigma of sqrt(2) times that over sqrt(A).
For diff_pair_n_w1_l1_f2_d1 a side is 2 um2, which gives 7.0 mV. The sigma
of 40 samples is itself uncertain by about 22 % (95 % interval), and every
point lies inside that band. The single-row pairs show a systematic offset
near 1 uV because the outer A drains and the shared B drain take different
paths to their tracks. The crossed pairs cancel this to a few nV.

Limits
~~~~~~

These rows are the project's own and live in signoff/primitives.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Kind
     - Reason
   * - systematic offset, every point
     - at most 10 uV at each corner
     - binding
     - The layout must add no more than about 1 % of the random offset of
       the best-matched point (0.79 mV). It catches a side drawn unlike the
       other, such as gates one grid step longer, which LVS accepts inside
       its 1 % size tolerance.
   * - random offset, every point
     - sigma at most 6.7 mV
     - stretch for the two smallest points, binding for the two that have met it
     - The conveyor's input pair holds col at v2 plus its offset, and col
       has 0.2 V of headroom below M1's drain less M2's saturation. We give
       the offset a tenth of that at 3 sigma (20 mV).

The two smallest points miss the random row, as their area predicts. They
are not candidates for the conveyor's input pair and stay on
signoff/pending as missed stretch rows. The two larger points met it (0.79
and 1.19 mV in the clean-clone run of 2026-12-24), so their rows are
binding, as a project row becomes once the design has met it.

The planted fault tests/faults/pair_side_long.patch draws side A's gates
5 nm longer in every pair. It must fail the systematic row of
diff_pair_n_w1_l1_f2_d1, where it gives 456 to 491 uV over the corners
(the fault's run under ``signoff run``). A gate 0.5 % longer lowers that
side's current factor by 0.5 %. At this bias one side has a gm/ID of 9.3 /V
(doc/runs/gm_over_id.sp, two 1x1 um n-channel devices at 5 uA and tt in
ngspice with the kit's models), so the expected offset is 0.005 / 9.3, or
540 uV, within 15 % of the measured one.

guard_ring
----------

A guard ring is a closed band of contacted diffusion, 0.36 um wide, with
Metal1 over its whole length. It encloses a given inner box, which can be
another cell's bounding box.

.. list-table::
   :header-rows: 1

   * - Kind
     - Drawn
     - Ports
   * - substrate
     - p+ ring in the substrate
     - tie
   * - nwell
     - n+ ring in an n-well that fills the ring and its inside
     - tie
   * - both
     - an n-well ring (tie) inside a substrate ring (tie2), 0.62 um of
       substrate between the well and the outer ring
     - tie, tie2

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - kind
     - substrate, nwell or both
   * - inner_width, inner_height
     - 1 to 2000 um on the 5 nm grid
   * - probe (optional)
     - a device, w, l and fingers placed in the ring

A ring alone holds no device, and signoff's LVS compares only cells with
devices. Each sweep point of the ring therefore holds a probe, a small
device whose bulk the ring ties (an n-channel device in a substrate ring,
a p-channel device in an n-well ring). Its d, g and s are ports of the
sweep cell, so LVS checks that the ring is the probe's bulk and that the
ring is one net. The probe must fit in the inner box with 0.4 um to spare.

With a probe, the ring is also held to the latch-up reach, so the smaller of
inner_width and inner_height must be 40 um or less. A 40 x 40 um ring
passes and a 40.005 x 40.005 um ring is refused, with advice to make that
side smaller or to leave out the probe. A ring without a probe holds no
device and can be as large as its range allows.

.. figure:: images/guard_ring_both_30x30.png

   guard_ring_both_30x30, an n-well ring inside a substrate ring around its
   probe (rendered from its layout by ``make images``).

cascode_mirror
--------------

The cascode mirror copies the current into in to out with a fixed ratio of
unit counts, for example 1:10 for M3's mirror or 10:1 to divide a current
down. Both devices and both cascodes are of one type:

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Source
     - Drain
   * - reference
     - g
     - s
     - mr
   * - reference cascode
     - bias
     - mr
     - in
   * - output
     - g
     - s
     - mo
   * - output cascode
     - bias
     - mo
     - out

With diode set, g is tied to in inside the cell, which is the usual
wide-swing connection. Without it, g is a port of its own, as the bias cell
needs for some mirrors.

The cell has two rows. In the lower one, the mirror row, a unit is two
fingers around a shared drain and every other diffusion is the source. The
cascode row above it repeats the unit order with the cascode size. There a
unit's two fingers share its drain (in or out) and its outer diffusions are
its mid net (mr or mo), so neighbouring units of one device share them.
Where a reference unit meets an output unit, one finger with its gate on
the bulk separates mr from mo, and the schematic carries it as a device.
For 2:2 (units O R R O) the diffusions read:

.. code-block:: text

   mirror row    s mo s mr s mr s mo s
   cascode row   mo out mo | mr in mr in mr | mo out mo

where each ``|`` is a separating finger. The unit order is a palindrome, so
the centroids of reference and output coincide. Half of each count is
spread evenly over the left half of the row and mirrored into the right
half, and an odd count puts one unit in the middle, which gives OOOOOROOOOO
for 1:10 and RRRRRORRRRR for 10:1. Two odd counts have no common centroid,
so the cell refuses them (a 1:1 mirror is drawn as 2:2). The dummies at
both ends of both rows have their gates and outer diffusions on the bulk,
and the innermost shares the end diffusion of the row (s, or the end
unit's mr or mo). The mr and mo tracks of both rows, and in when diode is
set, are joined by Metal3 straps on the left. An n-channel mirror sits in a
substrate ring and a p-channel mirror in an n-well ring, and the ring is the
bulk port.

.. figure:: images/cascode_mirror_n_w2_l15_2to2.png

   cascode_mirror_n_w2_l15_2to2, the mirror row below and the shorter
   cascode row above it, in a substrate ring (rendered from its layout by ``make images``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - device
     - sg13_hv_nmos or sg13_hv_pmos
   * - w, l
     - one finger of the reference and output devices, as for the device
       layer
   * - reference, output
     - units of two fingers, 1 to 16 each, not both odd
   * - cascode_w, cascode_l
     - one cascode finger, as for the device layer
   * - diode
     - true or false
   * - dummies, per row end
     - 1 to 4

The cascode row with its separating fingers must fit the 64 fingers of a
row, so for example 8 reference and 15 output units allow one dummy only.

The height of the ring's inside is w + cascode_w plus 9.98 um of tracks and
margins, so w + cascode_w up to 30.02 um fits at any length and unit count.
M3's mirror (1:10, w 1 um, l 20 um) takes cascode_w up to 29.02 um, and its
ring is 492.47 x 12.98 um inside. Above that sum the rows must stay
within 40 um of width, which is set by l, cascode_l, the units and the
dummies. A 1:2 mirror with a 57.24 by 0.5 um cascode and w = 1 um takes l
up to 4.2 um, and 1:10 with w = cascode_w = 100 um fits at the minimum
lengths of 0.45 um. These figures come from doc/runs/latch_up_reach.py.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - in
     - Metal2
     - input, the reference cascode's drain (and the mirror gate with diode set)
   * - out
     - Metal2
     - output, the output cascode's drain
   * - bias
     - Metal2
     - cascode gate
   * - g
     - Metal2
     - mirror gate, only with diode false
   * - s
     - Metal2
     - source
   * - b
     - Metal1
     - bulk, the guard ring

Sizing
~~~~~~

Each sweep point is sized as a candidate for a mirror of the channel:

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Current in, out
     - Use in the channel
   * - cascode_mirror_n_w1_l20_1to10
     - 1 uA, 10 uA
     - M3's mirror
   * - cascode_mirror_p_w2_l12_1to10
     - 0.5 uA, 5 uA
     - the conveyor's k = 10 mirror
   * - cascode_mirror_n_w2_l15_2to2
     - 5 uA, 5 uA (open)
     - the matched DC sink
   * - cascode_mirror_p_w2_l12_10to1
     - 5 uA, 0.5 uA
     - the inverse ratio

Mismatch sets the lengths. In strong inversion the threshold part of a
device's current mismatch is A_VT sqrt(2 uCox / I) / L, whatever its
width, so at a 1 uA reference only length helps. The n-channel 1:10 point
therefore takes the longest finger we allow (20 um) at 1 um wide. That also
holds gm/ID at 4.0 to 4.3 /V over the corners, so the output's gm at 10 uA
is 40 to 43 uS, below the 44 uS (gm1/5) that M3's noise allows. The
cascodes are short and wide, so they run in moderate inversion and take
little headroom.

Characterisation
~~~~~~~~~~~~~~~~

The testbench benches/cascode_mirror.sp feeds each input with an ideal
current at the point's reference current, into in for n-channel and out of
it for p-channel. An E source holds the cascode gate at dcas = 0.45 V above
in (n-channel) or below it (p-channel), so the bias follows the corner, and
the open 2:2 point has g tied to in by the testbench. The outputs are held
at the channel's own levels, 1.5 V for n-channel (M3 sits on col at v2) and
1.3 V for p-channel (the transimpedance node), and a dc sweep moves them
all by -0.1, 0 and 0.1 V. The deck writes the currents into in and out with
wrdata, and verlay.measure.cascode_mirror computes the ratio error
I_out / (ratio x I_in) - 1 at the nominal level and the output resistance
from the two ends of the sweep. It takes the ratio from the point's name
(1to10 is 10, 10to1 is 0.1). Note that the matched sink works on the
transimpedance node at about 1.3 V in the conveyor, which was not run. Its
output cascode would still have about 0.65 V across it there, against a
saturation voltage of 0.15 V (the operating point of the deck
doc/runs/cascode_mirror_op.sp at tt, described below).

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists with wiring resistance (parasitics "rc"). The ratio
error and output resistance are given at each corner without mismatch, and
the random error is the sigma of 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Ratio error (%), tt, slow, fast
     - rout (MOhm), tt, slow, fast
     - Random, sigma (%)
   * - cascode_mirror_n_w1_l20_1to10
     - 0.038, 0.037, 0.039
     - 2219, 2218, 2219
     - 0.54
   * - cascode_mirror_p_w2_l12_1to10
     - 0.018, 0.017, 0.018
     - 1.40e5, 1.38e5, 1.42e5
     - 0.48
   * - cascode_mirror_n_w2_l15_2to2
     - 0.020, 0.019, 0.021
     - 4098, 4092, 4100
     - 0.39
   * - cascode_mirror_p_w2_l12_10to1
     - -0.017, -0.017, -0.017
     - 1.41e6, 1.39e6, 1.42e6
     - 0.40

On the schematics the ratio error is 0.0032 % or less at every corner
(``signoff sim signoff/primitives.toml cascode_mirror --schematic``), so
what the table shows comes from the layout. We take it to be the wiring
resistance of the source track, which is fed from its left end. The error
changes sign between the two p-channel points, where reference and output
trade places in the middle of the row, and a single rerun of the tt folder
of that signoff run with every extracted wiring resistor doubled raised the
n-channel 1:10 error from 0.038 to 0.074 %.

The p-channel output resistances are far above any use in the channel. A
0.2 V sweep then changes the output current by only 1.4 pA (1:10) or 0.14 pA
(10:1). The deck's tolerances (reltol 1e-6, abstol 1e-15) resolve that,
although two signoff runs of the same layout gave p-channel figures about
0.1 % apart, and the hand estimate below agrees with both points within
1 %.

Bias window
~~~~~~~~~~~

The cascode gate offset dcas must keep the reference device saturated
(dcas above vgs of the cascode plus vdsat of the mirror, less vgs of the
mirror) and the reference cascode saturated (dcas below its vgs less its
vdsat). The deck doc/runs/cascode_mirror_op.sp prints both edges from the
kit's models at each corner, on the schematics at the testbench's bias:

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Lowest dcas (V), tt, ss, ff
     - Highest dcas (V), tt, ss, ff
   * - cascode_mirror_n_w1_l20_1to10
     - 0.161, 0.162, 0.159
     - 0.710, 0.761, 0.657
   * - cascode_mirror_n_w2_l15_2to2
     - 0.181, 0.183, 0.179
     - 0.710, 0.761, 0.657
   * - cascode_mirror_p_w2_l12_1to10 and 10to1
     - 0.187, 0.191, 0.183
     - 0.802, 0.860, 0.744

So 0.45 V leaves at least 0.2 V on both sides at every corner.

Hand comparison
~~~~~~~~~~~~~~~

The output resistance is compared with (gm + gmb) of the output cascode
times ro of the output cascode and ro of the output device, each the
parallel of all its fingers. The same deck takes gm, gmb and gds from the
operating point. For cascode_mirror_n_w1_l20_1to10 at tt, 20 cascode
fingers give gm + gmb = 182 uS and ro = 1.17 MOhm, and 20 mirror fingers
give ro = 10.4 MOhm, so the estimate is 2222 MOhm against 2219 MOhm
measured. Without gmb it would be 19 % lower.

.. list-table::
   :header-rows: 1

   * - Sweep point
     - rout at tt, hand (MOhm)
     - rout at tt, testbench (MOhm)
   * - cascode_mirror_n_w1_l20_1to10
     - 2222
     - 2219
   * - cascode_mirror_p_w2_l12_1to10
     - 1.412e5
     - 1.403e5
   * - cascode_mirror_n_w2_l15_2to2
     - 4092
     - 4098
   * - cascode_mirror_p_w2_l12_10to1
     - 1.412e6
     - 1.405e6

The random ratio error is compared with the kit's mismatch model. Every
instance gets a threshold sigma of 7 mV (n-channel) or 4.5 mV (p-channel)
and a mobility sigma of 0.5 % or 0.4 %, each over the square root of its
area in um2, and 3 nm of width and of length that do not shrink with area.
With gm/ID from the operating point (4.14, 4.36 and 5.76 /V for the
n-channel 1:10, the 2:2 and both p-channel points at tt), one finger has a
current sigma of the root sum of squares of gm/ID times the threshold term,
the mobility term, and 3 nm over its effective width and length. The ratio
error of N_ref and N_out fingers then has that sigma times
sqrt(1 / N_ref + 1 / N_out). For the n-channel 1:10 point a finger has
0.73 %, and 2 against 20 fingers give 0.54 %.

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Sigma at tt, hand (%)
     - Sigma of 40 samples (%)
   * - cascode_mirror_n_w1_l20_1to10
     - 0.54
     - 0.54
   * - cascode_mirror_p_w2_l12_1to10
     - 0.41
     - 0.48
   * - cascode_mirror_n_w2_l15_2to2
     - 0.41
     - 0.39
   * - cascode_mirror_p_w2_l12_10to1
     - 0.41
     - 0.40

The sigma of 40 samples is itself uncertain by about 22 % (95 % interval),
and every point lies inside that band.

Limits
~~~~~~

These rows are the project's own and live in signoff/primitives.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Kind
     - Reason
   * - ratio error, every point
     - magnitude at most 0.5 % at each corner
     - binding
     - The column servo trims ±5 % of M3's current and must absorb the
       column-common error, of which about 0.5 % is budgeted for
       systematic errors. A mirror's ratio error enters it directly.
   * - output resistance, every point
     - at least 66 MOhm at each corner
     - binding
     - 100 times Rt (660 kOhm), so that a mirror output on the
       transimpedance node costs less than 1 % of the gain.
   * - random ratio error, every point
     - sigma at most 0.8 % over 40 samples at tt
     - binding
     - The servo's ±5 % must cover the systematic 0.5 %, the M1 replica's
       2 % at 3 sigma and M3's mirror at 3 sigma, which leaves 2.5 % for
       the mirror, or about 0.8 % at 1 sigma.

mim_array
---------

The array is a grid of equal square cap_cmim units, each drawn by the kit's
cmim PCell, with every active unit in parallel. The units sit on a pitch of
the unit plus 2 um. One Metal5 sheet under the whole grid is the bottom plate
of every unit. The top plates of the active units are joined by TopMetal1
straps, 2 um wide, that run from the centre of each unit to the centres of
its right and upper neighbours. Each active unit also gets a 2 um TopMetal1
square at its centre, because the PCell's own pad is narrower than TM1.a on
units below about 1.5 um.

With dummies, a ring of one dummy unit surrounds the active units, corners
included. The dummies' top plates are joined by one TopMetal1 ring, which
covers every dummy MIM and reaches 0.1 um past it towards the active units.
Outside the grid the ring drops onto the Metal5 sheet through a row of
TopVia1 placed 0.6 um off the outer MIM edges, so every dummy is shorted and
sits on the bottom net. The straps stay at least 1.65 um from the ring
(TM1.b).

The top plate lies over its own bottom plate everywhere, and the Metal5 sheet
reaches 1.5 um past the outer MIMs, so the bottom plate shields the top
plate from the substrate. In the pre-amplifier the top plate goes to the
electrode and the bottom plate to M1's gate, for the simulator's sake (see
"Cells and ports" in the channel design notes). M1's gate therefore carries
the bottom plate's capacitance to substrate, 138.4 fF for Cin (table below).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - unit, the side of one square MIM
     - 1.145 to 75 um on the 5 nm grid
   * - rows, columns of active units
     - 1 to 16
   * - dummies
     - true or false, a ring of dummy units all around

The kit's minimum MIM width is 1.14 um, but a square of that side has
1.2996 um2, just below the 1.3 um2 of MIM.f, so the smallest unit is
1.145 um. The largest is 75 um, the 5625 um2 of MIM.g. Below 1.64 um the
spacing between units grows past 2 um, so that the holes between the straps
stay 1.64 um wide (TM1.b).

The kit also limits the total MIM area to 174,800 um2 (MIM.gR). It is a
recommended rule, written per chip, and the check applies it to each array
with its dummies counted. A random draw of 11 x 9 units of 50.25 um with
dummies (143 units, 361,084 um2) failed DRC on it, and the check now refuses
such an array with an error that names the rule. At the largest unit of
75 um, 3 x 3 with dummies (25 units, 140,625 um2) still passes and 4 x 4
with dummies (202,500 um2) is refused. The channel's arrays hold 10,221 um2
(Cin) and 3,549 um2 (Cc) with their dummies, and 169 um2 (Cti, which has
none). The servo's integrator, which took 75,000 um2 as a MIM array, is now
a MOS capacitor.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - top
     - TopMetal1
     - top plates of the active units, labelled on the pad of the first
       active unit
   * - bottom
     - Metal5
     - bottom plate of every unit, dummies included, labelled on the left
       margin of the sheet

The schematic holds one cap_cmim with w = l = unit for every unit, written
as top bottom for an active unit and bottom bottom for a dummy. signoff's LVS
drops the shorted dummies on both sides and accepts the schematic as it is.
Six more arrays passed drc, lvs and pex once under signoff as temporary
sweep points: 2 x 3 units of 1.145 um without dummies and 3 x 2 with them,
1 x 2 units of 75 um without dummies, 16 x 16 units of 2 um with dummies,
and a single unit and 1 x 3 units of 1.5 um without dummies. They are not in
design/sweeps.toml, so CI does not sign them off.

.. figure:: images/mim_array_u5_r2_c2_d.png

   mim_array_u5_r2_c2_d, 2 x 2 active units inside a ring of twelve dummy
   units (rendered from its layout by ``make images``).

Characterisation
~~~~~~~~~~~~~~~~

The testbench benches/mim_array.sp places every sweep point twice and runs
one AC point at 1 kHz. In the first copy the bottom plate is driven with 1 V
and the top plate is held at AC ground through a 0 V source. The substrate
(node 0) and the top plate are then at the same AC voltage, so that source
carries the plate-to-plate current alone, and C = Im(I / V) / (2 pi f). In
the second copy both plates follow one source, each through a 0 V source of
its own, so each source carries only its plate's current to the substrate.
The deck writes the drives and currents with wrdata, and
``python3 -m verlay.measure.mim_array`` turns them into figures. It fails on
a plate-to-plate capacitance that is not positive and on a substrate figure
below -1 aF. Within 1 aF of zero a substrate figure reads 0, because the
schematic has no substrate capacitance and ngspice leaves a residue near
1e-28 F there.

At 1 kHz the series resistance does not matter, since the current read
gives C times 1 / (1 + (omega R C)\ :sup:`2`). The real part of Cin's
current in the tt run of the sign-off puts 0.068 Ohm in series with it
(the model's 55 mOhm per unit plus extracted wiring), an omega R C of 4e-9.

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists (parasitics "rc"). The plate-to-plate figures are in pF,
the substrate figures in fF. The substrate figures come from Magic's wiring
capacitors, which do not follow the capacitor corner, so they are the same
at all three corners.

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Plate to plate, tt
     - slow
     - fast
     - Top to substrate
     - Bottom to substrate
   * - mim_array_u5_r2_c2_d
     - 0.1608
     - 0.1758
     - 0.1458
     - 0
     - 13.8
   * - mim_array_u10p11_r8_c8_d (Cin)
     - 10.078
     - 11.060
     - 9.097
     - 8.2
     - 138.4
   * - mim_array_u8p52_r3_c3_d (Cc)
     - 1.0102
     - 1.1082
     - 0.9122
     - 1.7
     - 34.8

Over 40 mismatch samples at tt, Cin has a sigma over mean of 0.0121 %.

Hand comparison
~~~~~~~~~~~~~~~

The kit's model gives a unit C = 1.5 fF/um2 x u\ :sup:`2` + 0.04 fF/um x 4u,
and the array is that times the number of active units. The schematic
figures come from ``signoff sim signoff/primitives.toml mim_array
--schematic`` at tt, and the wiring is the sum of the capacitors between top
and bottom in the extracted netlist that signoff writes
(build/signoff/primitives/netlists/POINT.spice).

.. list-table::
   :header-rows: 1

   * - Sweep point
     - Hand (pF)
     - Schematic (pF)
     - Extracted wiring (fF)
     - Hand plus wiring (pF)
     - Extracted (pF)
   * - mim_array_u5_r2_c2_d
     - 0.15320
     - 0.15320
     - 7.64
     - 0.16084
     - 0.16084
   * - mim_array_u10p11_r8_c8_d
     - 9.9159
     - 9.9159
     - 162.4
     - 10.0783
     - 10.0783
   * - mim_array_u8p52_r3_c3_d
     - 0.99224
     - 0.99224
     - 17.99
     - 1.01023
     - 1.01023

Magic couples every TopMetal1 edge to the Metal5 sheet below with 66 aF/um
of fringe (the kit's extraction rules), the edges of the PCell's pads over
the MIM included. For Cin those edges add up to about 2,570 um, or about
170 fF by that rule, close to the 162 fF extracted. We sized both
capacitors so that the kit's model alone and the extracted array each land
within about 1 % of the nominal value. Cin is 0.84 % under 10 pF by the
model and 0.78 % over it extracted, and Cc is 0.78 % under 1 pF and 1.02 %
over.

The corners scale only the area coefficient, by 1.1 at cap_wcs and 0.9 at
cap_bcs, while the perimeter coefficient stays at 0.04 fF/um. For Cin at
slow that gives 1.1 x 9812.4 + 103.5 + 162.4 = 11059.5 fF, against
11.0595 pF simulated.

The kit adds a mismatch of 1 %/sqrt(unit area in um2) to each unit, which
averages over the units. For Cin this is 1 % / sqrt(102.21) / sqrt(64), or
0.0124 % of the model capacitance and 0.0122 % of the extracted one, since
the wiring does not vary. signoff's 40 samples gave 0.0121 % on the
extracted netlist and 0.0142 % on the schematic (``signoff sim`` with
``--schematic``). A sigma from 40 samples is itself uncertain by about 22 %
(95 % interval), and both lie inside it.

The substrate figures have no model to compare with, so we compared them
with the extracted netlists. Summing the capacitors between each port and
the substrate node there gives 8.158 fF (top) and 138.39 fF (bottom) for
Cin and 1.655 fF and 34.80 fF for Cc, the same as the testbench prints.

Limits
~~~~~~

These rows are the project's own and live in signoff/primitives.toml. The
channel's gain is a_in x gm1 x k x Rt x a_sf with a_in = Cin / (Cin + Cgg +
Cpar). With Cgg = 3.8 pF and Cpar = 0.34 pF of overlap plus 0.3 pF of
wiring, a_in is 0.69, and a relative change of Cin moves a_in by
(1 - a_in) = 0.31 times as much.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Kind
     - Reason
   * - Cin plate to plate (mim_cin_plate)
     - 8.8 to 11.2 pF at each corner
     - binding
     - The kit moves the MIM by ±10 % over the corners, which moves a_in by
       about ±3 % (0.27 dB) inside the gain window of 57 to 63 dB. The
       window is that ±10 % plus 2 % for wiring between the plates. An array
       one row short (-12.5 %) fails it at the fast corner.
   * - Cc plate to plate (mim_cc_plate)
     - 0.88 to 1.12 pF at each corner
     - binding
     - The conveyor's loop is sized with Cc. A Cc 12 % low raises the
       unity-gain frequency (the pair's gm over Cc) and the Rc-Cc zero by
       14 % while the second pole stays, which with one non-dominant pole
       costs about 3 degrees of a 60 degree margin.
   * - Cin top plate to substrate (mim_cin_top_substrate)
     - at most 100 fF at each corner
     - binding
     - The row bounds the top plate, which the pre-amplifier puts on the
       electrode, so this capacitance loads the electrode and not M1's gate.
       100 fF is 1 % of Cin.
   * - Cin spread (mim_cin_spread)
     - sigma over mean at most 0.6 % over 40 samples
     - binding (stretch until met: 0.012 % in the clean-clone run of 2026-12-24)
     - 0.6 % of Cin is 0.19 % of gain, a tenth of the channel's 2 % row on
       the gain's sigma over mean.

pseudo_resistor
---------------

The pseudo-resistor is M0 of the pre-amplifier, the element that biases
M1's floating gate at v1. It is a chain of sg13_hv_pmos segments in series,
all in one row and one n-well. The diffusions along the row are a, the inner
nodes n1, n2 and so on, and b, and every gate sits on g. An n-well ring
around the row ties the well and is the port w. The well is not tied to a
or b inside the cell, because the channel holds it at v1, the level of a
and b, so that no junction leakage flows onto the gate (finding P1 of the
design review). There are no dummies.

.. figure:: images/pseudo_resistor_w0p3_l0p45_s2.png

   pseudo_resistor_w0p3_l0p45_s2, two minimum segments in an n-well
   ring (rendered from its layout by ``make images``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - w, l, one segment
     - as for the device layer
   * - segments
     - 2 to 8

The width of the ring's inside is set by l and the segments, and its height
by w and the segments, since every inner node adds a track under the row.
The table gives the largest w at l = 20 um, where the height decides, and
the largest l at w = 100 um, where the width decides (from
doc/runs/latch_up_reach.py). Up to the largest w every l to 20 um fits.

.. list-table::
   :header-rows: 1

   * - Segments
     - Largest w at l = 20 um
     - Largest l at w = 100 um
   * - 2
     - 36.26 um
     - 18.45 um
   * - 3
     - 35.66 um
     - 12.17 um
   * - 4
     - 35.06 um
     - 9.035 um
   * - 5
     - 34.46 um
     - 7.15 um
   * - 6
     - 33.86 um
     - 5.895 um
   * - 7
     - 33.26 um
     - 5.0 um
   * - 8
     - 32.66 um
     - 4.325 um

The channel's candidate (w 0.3 um, l 0.45 um, 2 segments) has a ring of
4.0 x 4.04 um inside.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - a, b
     - Metal2
     - the two ends of the chain
   * - g
     - Metal2
     - every gate
   * - w
     - Metal1
     - the n-well, the guard ring

The device layer gives every diffusion net a track, so the inner nodes have
Metal2 tracks of their own under the row, without pins. Note that the row
has a net named b, so the ring is drawn with the well as its bulk net and
carries no via to any track.

Characterisation
~~~~~~~~~~~~~~~~

In readout the channel sets vre at vreb, the gate voltage of a
diode-connected replica of M0 whose source is at v1. The testbench
benches/pseudo_resistor.sp does the same for every sweep point. One kit
sg13_hv_pmos of the point's segment size has its source and well at v1 and
0.5 pA pulled out of its drain and gate, and its gate voltage drives the
gate of the chain under test. The well, a and b sit at v1 = 2.7 V. We take
the resistance between a at v1 - 1 mV and a at v1 + 1 mV, with b held at v1
by a 0 V source whose current is measured, once with the gate at the
replica's level (readout), once at vdd (off) and once at 0 V (reset). A fourth
instance has a on an ideal 12 pF capacitor to v1 and b at v1, and its gate
is released from 0 V to the replica's level with a 10 ns edge. The release
charge is 12 pF times the step of a, read 1 us after the edge.

The post script ``python3 -m verlay.measure.pseudo_resistor`` reads the
tables that the deck writes and prints, for each point:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - r_read_gohm
     - readout resistance, GOhm
   * - vsg_read_mv
     - v1 minus the replica's gate voltage, mV
   * - f_hp_hz
     - 1 / (2 pi R 12 pF) with the readout resistance, Hz
   * - r_off_ratio
     - resistance with the gate at vdd over the readout resistance
   * - r_reset_mohm
     - resistance with the gate at 0 V, MOhm
   * - release_charge_fc
     - release charge on 12 pF, fC

The deck sets gmin to 1e-15 S. The kit's PSP devices take none of it, and
copies of the tt run of the sign-off with gmin at 1e-12, 1e-15 and 1e-18
gave the same figures.

We place v1 at 0 V in the deck and every other level relative to it. Near
2.7 V a node voltage is resolved to only about 4e-16 V, and in the 27 Ohm of
wiring at b this rounds the off current of about 4e-19 A to zero, which is
what our first run on the extracted cells gave. The substrate reaches the
cells only through capacitance, so the shift does not change the circuit,
and at schematic level both placements gave the same figures to four
digits.

The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists with wiring resistance (parasitics "rc"). Every corner
is at 27 C, so the hot case that the channel cares about is not run here.

.. list-table:: pseudo_resistor_w0p3_l0p45_s2, the channel's candidate
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - r_read_gohm
     - 99.7
     - 104.0
     - 80.3
   * - vsg_read_mv
     - 114.6
     - 193.4
     - 41.6
   * - f_hp_hz
     - 0.133
     - 0.127
     - 0.165
   * - r_off_ratio
     - 23,700
     - 22,500
     - 29,200
   * - r_reset_mohm
     - 0.0323
     - 0.0407
     - 0.0268
   * - release_charge_fc
     - 1.25
     - 1.17
     - 1.33

.. list-table:: pseudo_resistor_w0p3_l1_s2
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - r_read_gohm
     - 101.8
     - 102.3
     - 100.6
   * - vsg_read_mv
     - 169.8
     - 226.0
     - 114.4
   * - f_hp_hz
     - 0.130
     - 0.130
     - 0.132
   * - r_off_ratio
     - 23,200
     - 22,900
     - 23,600
   * - r_reset_mohm
     - 0.0735
     - 0.0838
     - 0.0664
   * - release_charge_fc
     - 2.90
     - 2.73
     - 3.09

.. list-table:: pseudo_resistor_w0p3_l0p45_s4
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - r_read_gohm
     - 199.4
     - 208.1
     - 160.7
   * - vsg_read_mv
     - 114.6
     - 193.4
     - 41.6
   * - f_hp_hz
     - 0.0665
     - 0.0637
     - 0.0825
   * - r_off_ratio
     - 42,600
     - 39,500
     - 54,000
   * - r_reset_mohm
     - 0.0645
     - 0.0814
     - 0.0535
   * - release_charge_fc
     - 2.40
     - 2.24
     - 2.58

Hand comparison
~~~~~~~~~~~~~~~

In weak inversion at zero drain-source voltage a segment has a conductance
of its forward current over UT. With the gate at the replica's level each
segment carries the replica's forward current, so a chain of N segments
reads N UT / I_rep. UT is 25.86 mV at 27 C, which gives 103.5 GOhm for two
segments at 0.5 pA. The replica's own drain sits only VSG above its
source, so its forward current is I_rep / (1 - exp(-VSG / UT)), and the
estimate becomes N UT (1 - exp(-VSG / UT)) / I_rep. This matters at fast,
where VSG is only 1.6 UT.

.. list-table::
   :header-rows: 1

   * - Point and corner
     - N UT / I_rep (GOhm)
     - with the replica's drain (GOhm)
     - measured (GOhm)
   * - w0p3_l0p45_s2, tt
     - 103.5
     - 102.2
     - 99.7
   * - w0p3_l1_s2, tt
     - 103.5
     - 103.3
     - 101.8
   * - w0p3_l0p45_s4, tt
     - 206.9
     - 204.5
     - 199.4
   * - w0p3_l0p45_s2, fast
     - 103.5
     - 82.7
     - 80.3

Every measured value lies within 3 % below the second estimate.

A segment in reset holds a channel charge of W L Cox (VSG - Vth). The kit's
model card gives the thick-oxide p-channel device an oxide of 6.945 nm at
a relative permittivity of 3.9, so Cox is 4.97 fF/um2 and a 0.3 x 0.45 um
segment has W L Cox = 0.671 fF. The model's operating point in reset
(VSG = 2.7 V, no drain-source voltage, tt) gives Vth = 0.624 V, so the
charge is 1.39 fC. The gate overlap of 34.7 nm a side adds W Lov Cox =
0.052 fF, which takes 0.134 fC onto a as the gate rises by 2.585 V. The
10 ns edge is much shorter than the node's time constant in reset (32 kOhm
times 12 pF is 0.39 us), so the channel charge leaves by both ends. For a
single device half of it reaches a, which gives 0.70 + 0.13 = 0.83 fC. In
a chain the charge of the inner segments reaches the inner nodes, which
pass it on to both ends while the chain still conducts. So a receives half
of the charge of the whole chain, N/2 times that of one segment, and in the
run below two segments put 1.99 times the charge of one on the node. Half
the charge of one segment underestimates the two-segment chain by a factor
of 1.8.

The deck doc/runs/release_charge.sp releases one segment alone and two in
series on 12 pF at schematic level (tt, with the kit's models), with the
same stimulus as the testbench, and prints the threshold for both lengths
(0.672 V at l = 1 um).

.. list-table::
   :header-rows: 1

   * - Case
     - Hand estimate (fC)
     - Simulated (fC)
   * - one segment, 0.3 x 0.45 um
     - 0.83
     - 0.74, doc/runs/release_charge.sp
   * - w0p3_l0p45_s2
     - 1.53
     - 1.48, doc/runs/release_charge.sp and the testbench at schematic level
   * - w0p3_l1_s2
     - 3.16
     - 3.01, the testbench at schematic level
   * - w0p3_l0p45_s4
     - 2.92
     - 2.94, the testbench at schematic level

The schematic-level runs of the testbench were made with ``signoff sim
signoff/primitives.toml pseudo_resistor --schematic``. The extracted cells
read lower (1.25 fC against 1.48 for the candidate at tt). Their devices
carry pre_layout=0, with which the kit's model takes a gate overlap of
10.7 nm instead of 34.7 nm, and the two-segment chain of
doc/runs/release_charge.sp gives 1.00 fC with pre_layout=0 added to its
device lines. The extraction adds about 90 aF of wiring between a and g.
Removing those capacitors from a copy of the tt run gives 1.01 fC for the
candidate, so even a cell with no wiring capacitance between a and g would
miss the release row.

Limits
~~~~~~

These rows are the project's own and live in signoff/primitives.toml.
Each is written for every point and judged at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Kind
     - Reason
   * - f_hp_hz
     - at most 1 Hz
     - binding
     - The specification's high-pass row allows at most 1 Hz. M0 on the
       gate node of about 12 pF alone sets that corner, so the element
       must meet it on its own.
   * - r_off_ratio
     - at least 100
     - binding
     - The readout resistance must be the channel conduction of the chain
       and not a floor of leakage or of the simulator's gmin. A floor 100
       times higher moves the corner by at most 1 %.
   * - r_reset_mohm
     - at most 16.7 MOhm
     - binding
     - The reset testbench pulls vre low for 1 ms, and 12 pF must settle
       within that time in five time constants, so R is at most 1 ms /
       (5 x 12 pF).
   * - release_charge_fc
     - at most 1 fC
     - binding
     - 1 fC on the 13 pF of the gate node is 77 uV, which the gain from
       the gate to the output (A / a_in, about 1,450) makes 0.11 V, the
       size of the project's limit on the reset pedestal (0.1 V).

Every point meets the first three rows with a wide margin. Every point
misses the release row at every corner, the candidate by 17 to 33 %, and
the three misses stand on signoff/pending. A shorter device is not
available, since the candidate is already at the kit's minimum of 0.3 by
0.45 um, and two segments put twice the charge of one on the node.

The charge depends on how the channel releases vre, which the plan leaves
open, and the reset testbench of the channel will settle it. The deck
doc/runs/release_edge.sp releases the candidate's two segments on 12 pF at
schematic level (tt) in two other ways:

.. list-table::
   :header-rows: 1

   * - Release
     - Charge (fC)
     - Resistance in reset (MOhm)
   * - from 0 V, 10 ns edge (the testbench's case)
     - 1.49
     - 0.032
   * - from 0 V, 1 us edge
     - 1.05
     - 0.032
   * - from 0 V, 10 us edge
     - 0.38
     - 0.032
   * - from v1 - 1.5 V, 10 ns edge
     - 0.65
     - 0.061
   * - from v1 - 1.2 V, 10 ns edge
     - 0.44
     - 0.088

A slow edge lets most of the charge leave by the v1 side, and a reset level
nearer v1 leaves less charge in the channel while the chain still resets
12 pF in about 1 us. Either would bring the candidate under 1 fC, but the
row is judged as the testbench stands, and it stays open until the channel
chooses its reset.

Sweep points
------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
   * - diff_pair_n_w1_l1_f2_d1
     - n-channel, w 1 um, l 1 um, 2 fingers a side, 1 dummy
   * - diff_pair_n_w5_l4_f6_d1
     - n-channel, w 5 um, l 4 um, 6 fingers a side, 1 dummy
   * - diff_pair_p_w4_l2_f4_d2
     - p-channel, w 4 um, l 2 um, 4 fingers a side, 2 dummies
   * - diff_pair_p_w0p5_l0p45_f2_d1
     - p-channel, w 0.5 um, l 0.45 um, 2 fingers a side, 1 dummy
   * - guard_ring_substrate_10x10
     - substrate ring, 10 x 10 um, n-channel probe
   * - guard_ring_nwell_20x8
     - n-well ring, 20 x 8 um, p-channel probe
   * - guard_ring_both_30x30
     - both rings, 30 x 30 um, p-channel probe
   * - mim_array_u5_r2_c2_d
     - 2 x 2 units of 5 um, dummy ring
   * - mim_array_u10p11_r8_c8_d
     - Cin, 8 x 8 units of 10.11 um, dummy ring, 122 um square
   * - mim_array_u8p52_r3_c3_d
     - Cc, 3 x 3 units of 8.52 um, dummy ring, 54 um square
   * - pseudo_resistor_w0p3_l0p45_s2
     - w 0.3 um, l 0.45 um, 2 segments, the channel's candidate for M0
   * - pseudo_resistor_w0p3_l1_s2
     - w 0.3 um, l 1 um, 2 segments
   * - pseudo_resistor_w0p3_l0p45_s4
     - w 0.3 um, l 0.45 um, 4 segments
   * - cascode_mirror_n_w1_l20_1to10
     - n-channel, w 1 um, l 20 um, 1:10, cascode 2 x 2 um, diode, 1 dummy
   * - cascode_mirror_p_w2_l12_1to10
     - p-channel, w 2 um, l 12 um, 1:10, cascode 4 x 2 um, diode, 1 dummy
   * - cascode_mirror_n_w2_l15_2to2
     - n-channel, w 2 um, l 15 um, 2:2, cascode 4 x 2 um, open, 1 dummy
   * - cascode_mirror_p_w2_l12_10to1
     - p-channel, w 2 um, l 12 um, 10:1, cascode 4 x 2 um, diode, 1 dummy
