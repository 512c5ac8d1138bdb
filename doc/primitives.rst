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
plate from the substrate. In the pre-amplifier the top plate therefore goes
to M1's gate and the bottom plate to the electrode.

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

.. image:: images/mim_array_u5_r2_c2_d.png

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
     - This adds to Cpar at M1's gate, whose wiring allowance is 0.3 pF in
       all. The array gets a third of it, and the tile's gate wiring and M0
       keep the rest. An array drawn the other way up would put the bottom
       plate's 138 fF on the gate and fail.
   * - Cin spread (mim_cin_spread)
     - sigma over mean at most 0.6 % over 40 samples
     - stretch
     - 0.6 % of Cin is 0.19 % of gain, a tenth of the channel's 2 % row on
       the gain's sigma over mean.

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
