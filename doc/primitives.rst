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

.. figure:: images/guard_ring_both_30x30.png

   guard_ring_both_30x30, an n-well ring inside a substrate ring around its
   probe (rendered from its layout by ``make images``).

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
