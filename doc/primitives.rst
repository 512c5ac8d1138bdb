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
case, while two rows of eight 40 um by 2 um fingers a side still fit.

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
     - stretch
     - The conveyor's input pair holds col at v2 plus its offset, and col
       has 0.2 V of headroom below M1's drain less M2's saturation. We give
       the offset a tenth of that at 3 sigma (20 mV).

The two smallest points miss the random row, as their area predicts. They
are not candidates for the conveyor's input pair and stay on
signoff/pending as missed stretch rows.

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

.. image:: images/cascode_mirror_n_w2_l15_2to2.png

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
   * - cascode_mirror_n_w1_l20_1to10
     - n-channel, w 1 um, l 20 um, 1:10, cascode 2 x 2 um, diode, 1 dummy
   * - cascode_mirror_p_w2_l12_1to10
     - p-channel, w 2 um, l 12 um, 1:10, cascode 4 x 2 um, diode, 1 dummy
   * - cascode_mirror_n_w2_l15_2to2
     - n-channel, w 2 um, l 15 um, 2:2, cascode 4 x 2 um, open, 1 dummy
   * - cascode_mirror_p_w2_l12_10to1
     - p-channel, w 2 um, l 12 um, 10:1, cascode 4 x 2 um, diode, 1 dummy
