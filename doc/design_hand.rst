The gain, the noise shares of M1 and M0 and the conveyor loop are
calculated here from the operating point, with the usual small-signal
formulas, and set beside the simulated figures. The operating point comes
from doc/runs/channel_hand.sp, which biases the schematic channel as the ac
testbench does (the same inductors, nodeset and secant search for the
servo's level, which ends at trim = 2.050 V at tt) and prints what the
kit's models report for each device, summed over every finger or unit.
doc/runs/channel_hand.py turns those numbers into the hand figures. Both
are run from the project root after `python -m verlay.blocks`:

::

   mkdir -p build/hand && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hand/
   (cd build/hand && PDK=ihp-sg13g2 ngspice -b ../../doc/runs/channel_hand.sp) | grep '^[a-z0-9_]* = ' > build/hand/channel_hand_tt.txt
   python3 doc/runs/channel_hand.py build/hand/channel_hand_tt.txt tt

The deck's three .lib lines pick the corner. For slow, sed swaps their
sections on the way into ngspice, and fast takes mos_ff, res_bcs and
cap_bcs in the same way:

::

   (cd build/hand && sed 's/mos_tt/mos_ss/; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/' ../../doc/runs/channel_hand.sp \
     | PDK=ihp-sg13g2 ngspice -b) | grep '^[a-z0-9_]* = ' > build/hand/channel_hand_slow.txt
   python3 doc/runs/channel_hand.py build/hand/channel_hand_slow.txt slow

We call these runs channel_hand_tt, channel_hand_slow and
channel_hand_fast below. They were made with the present compensation (Cc
of five 13 um units in one row, Rc of nine rppd segments, Cti of 2 x 2
units of 6.5 um) and the pair's 0.5 uA tail. The deck's own ac run gives
956.8, 1068.8 and 842.5 V/V at 1 kHz at tt, slow and fast, the ac
testbench's figures, so the deck and the testbenches work at the same
point. The simulated figures come from
`signoff sim signoff/channel.toml ac --schematic --corner tt --samples 0`
(run ac) and the same command with noise (run noise).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand (channel_hand_tt)
     - Simulated
     - Hand / simulated
   * - gain at 1 kHz, a_in x gm1 x k x Rt x a_sf
     - 1012 V/V (60.10 dB)
     - 956.8 V/V, 59.62 dB (ac)
     - 1.058
   * - the same, with the sink's output conductance beside Rt
     - 959.0 V/V
     - 956.8 V/V (ac)
     - 1.002
   * - M1's share, 10 Hz to 10 kHz, referred to in
     - 1.633 uVrms
     - 1.596 uVrms (noise)
     - 1.023
   * - M0's share, with the gate node's own corner
     - 1.926 uVrms
     - 1.926 uVrms (noise)
     - 1.000
   * - M0's share, with the channel's f_hp instead
     - 2.70 uVrms
     - 1.926 uVrms (noise)
     - 1.40

The gain and the noise were worked at tt only, and the loop at all three
corners. The low-pass corner (f_lp) has no hand figure here.

Gain
~~~~

The gate node carries Cin and everything else that hangs on g. Cin is the
sum of its 64 cap_cmim units (154.9 fF each). M1's intrinsic gate
capacitance (cgg) and its overlaps (cgsol and cgdol) are summed over the 100
fingers. M1's drain sits on M2's source, whose conductance is gm2 + gmb2 =
176 uS, so the drain moves by -gm1 / 176 uS = -1.245 times the gate and the
gate-drain overlap counts 2.245 times. That Miller part and M0's diffusion
make up Cpar.

.. list-table::
   :header-rows: 1

   * - Part of the gate node
     - Value (channel_hand_tt)
   * - Cin
     - 9.916 pF
   * - M1, intrinsic cgg
     - 3.768 pF
   * - M1, overlaps cgsol + cgdol
     - 0.342 pF
   * - Cpar: Miller part of cgdol, and M0
     - 0.213 pF and 0.4 fF
   * - total
     - 14.24 pF
   * - a_in = Cin / total
     - 0.6964

The deck's ac run reads v(g) / v(in) = 0.6964 at 1 kHz, the same. Without
the Miller part a_in would be 0.707.

The rest of the chain, from channel_hand_tt:

.. list-table::
   :header-rows: 1

   * - Factor
     - Value
     - From
   * - gm1
     - 219.7 uS
     - 100 fingers of 2.197 uS at 0.0997 uA each (VSG 73 mV below the threshold)
   * - k
     - 10.00
     - the copy's current over Mx's, 5.095 uA over 0.5095 uA (the gm ratio is 10.001)
   * - Rt
     - 663.8 kOhm
     - 1.320 V at ti over 1.989 uA in Rt (the kit's incremental resistance sums to 660.2 kOhm)
   * - a_sf
     - 0.9962
     - the follower's gm (176.0 uS) against its own gds (0.62 uS) and its current source's (0.06 uS)

The product is 1012 V/V (60.10 dB), 5.8 % or 0.49 dB above run ac. The
formula leaves out the sink at ti. Its six fingers have 83 nS of output
conductance beside Rt's 1506 nS, so they take 5.2 % of the signal current.
With the sink in parallel with Rt the hand figure is 959.0 V/V, 0.2 % above
the simulation. The copy's cascoded output, the servo's input at ti and the
conveyor's finite loop gain at col are left out.

M1's noise
~~~~~~~~~~

M1 runs between weak and moderate inversion at 0.1 uA a finger, with
n = Id / (gm UT) = 1.755. Its thermal noise at the gate, for all 100 fingers, is 8.14 nV/rtHz
by the weak-inversion form 4kT n / (2 gm1), and 7.88 nV/rtHz by the kit's
own channel noise (PSP's sid over gm1 squared).

PSP 103 gives each finger a flicker current density sfl / f^EF, with

::

   sfl = (UT^2 beta / (Cox/q)) * Ids / Gvsat / N1
         * [ (NFA - NFB N1 + NFC N1^2) ln((Nm1 + dN/2) / (Nm1 - dN/2)) + (NFB + NFC (Nm1 - 2 N1)) dN ]

where N1, Nm1 and dN are charge densities from the model's surface-potential
solution (N1 = (Cox/q) alpha UT, Nm1 the mid-channel density and dN the
density's drop along the channel). We do not work that out by hand. The kit
sets NFALW = 1.3e25, NFBLW = 5.289e9, NFCLW = 2e-7 and EFO = 1.152 for
sg13g2_hv_pmos, which the model scales to NFA = 7.10e23, NFB = 2.89e8 and
NFC = 1.09e-8 for one 10/2 finger. We take sfl at the operating point from
the model (1.079e-22 A^2/Hz at 1 Hz for each finger) together with EF =
1.152, refer it to the gate through gm1, and integrate by hand:

::

   gate flicker density at 1 Hz  = (sfl summed over 100 fingers) / gm1^2 = (0.473 uV)^2 / Hz
   integral of f^-1.152 from 10 Hz to 10 kHz = (10k^-0.152 - 10^-0.152) / -0.152 = 3.012

So the band holds 0.821 uVrms of flicker and 0.787 uVrms of thermal noise
(the kit's density) at the gate, 1.137 uVrms together. The two densities
meet at 1.2 kHz. To check that sid and sfl are read correctly, the deck
runs .noise on a lone M1 finger held at M1's gate, drain and source levels.
It gives 11.372 uVrms at that finger's gate over the band, and the script's
sum from the same finger's sid and sfl gives 11.37.

Dividing by a_in gives 1.633 uVrms at the input, 2.3 % above run noise
(1.659 uVrms, 3.9 % above, with the weak-inversion thermal form). Most of
the 2.3 % comes from the Miller overlap again. M1's own noise current moves
its drain, which pulls the gate back through cgdol and cancels 1.5 % of that
current (a factor 1 - 1.245 x 0.171 pF / 14.24 pF). With that factor the
hand figure is 1.608 uVrms, 0.8 % above.

M0's noise
~~~~~~~~~~

M0 carries femtoamperes, so both of its segments sit at VDS near zero. Each
has gds = 17.39 pS, 115 GOhm for the pair in series, and the kit's thermal
density for each equals 4kT gds. M0 sees the whole gate node (14.24 pF,
with Cin's input side on ground in the noise testbench), so its noise at
the gate totals sqrt(kT/C) = 17.06 uVrms, spread over a Lorentzian with the
corner 1 / (2 pi R C) = 0.0972 Hz. The deck's ac run finds v(g) / v(in)
3 dB down at 0.0972 Hz as well. The part in the band is

::

   sqrt(kT/C) * sqrt((2/pi) * (atan(10 kHz / f_gate) - atan(10 Hz / f_gate))) = 1.341 uVrms at the gate

and the short form sqrt(kT/C) * sqrt((2/pi) * f_gate / 10 Hz) differs from
it by 0.1 %. Divided by a_in this is 1.926 uVrms, as in run noise.

With the channel's f_hp (0.191 Hz in run ac) in place of the gate's own
corner, the same formula gives 2.70 uVrms, 40 % above the simulation. The
channel's 3 dB point is not the gate's corner. The column servo adds a
second high-pass, and together the two put the channel's 3 dB point at
0.191 Hz (0.190 Hz at out in channel_hand_tt's ac run) while the gate's own
corner is 0.097 Hz. M0's noise is shaped by the gate's corner alone. The
budget rule of the channel architecture (Budgets), which takes M0's share
from the high-pass corner, therefore overstates it by about 1.4 at this
point. The redrawn servo (channel design notes, "Column servo")
crosses near 0.21 Hz at tt, so the channel's 3 dB point is now 0.247 Hz,
while the gate's own corner, which the ac testbench now measures with the
servo's loop cut (f_hp_m0_hz), is 0.098 Hz; the rule overstates M0's share
by more still.

Conveyor loop
~~~~~~~~~~~~~

These are the figures that the loop testbench's pm_deg and ugf_hz are set
against. The deck runs no loop simulation of its own. The loop is broken
at the pair's input and modelled with three nodes: Mx's gate (gx), the node
between Rc and Cc, and the column. The pair drives gx with the gm of one
side, Mx drives the column with its own gm, and Rc with Cc joins gx to the
column. The column carries 16 rows and 0.4 pF of wire, as in the loop
testbench. An idle row's M2 (gate at vdd) is taken from a lone M2 in the
deck, held at M1's drain level and at col, and its drain adds 8.1 fF, like
the selected row's.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value (channel_hand_tt)
     - Made of
   * - gm of the pair
     - 6.46 uS
     - one side, two fingers at 0.127 uA each
   * - gm of Mx
     - 7.74 uS
     - at 0.509 uA, so 1/gm = 129.2 kOhm
   * - C at gx
     - 0.134 pF
     - gate capacitance of Mx and its ten copies (0.125 pF), drains of LB and of the pair
   * - R at gx
     - 39.8 MOhm
     - gds of LB and of the pair
   * - C at col
     - 0.588 pF
     - 16 rows' M2 drains 0.130 pF, M3's cascodes 0.026 pF, the pair's input 0.030 pF, the trim pair and MXC 0.002 pF, wire 0.4 pF
   * - R at col
     - 249 MOhm
     - each stack's output conductance (top gds over its cascode gain): trim pair 2.69 nS, M2 0.68 nS, M3 0.46 nS, MXC 0.19 nS
   * - Rc
     - 228.5 kOhm
     - nine rppd segments, the kit's incremental value
   * - Cc
     - 1.278 pF
     - five cap_cmim units of 13 um, in one row inside the dummy ring

Rc and Cc follow the kit's corners, to 251.4 kOhm and 1.405 pF at slow
(res_wcs, cap_wcs) and 205.7 kOhm and 1.151 pF at fast.

The usual two-stage estimates at tt put the poles at 1.6 Hz (gx, split down
by Cc) and 1.57 MHz (the column, gm_x Cc / (C_gx C_col + Cc (C_gx +
C_col))), the zero at 1.25 MHz in the left half-plane (1 / (2 pi Cc (Rc -
1/gm_x)), with Rc 99 kOhm above 1/gm of Mx), and a third pole at 6.4 MHz
from Rc against gx and the column in series. gm of the pair over Cc is
0.80 MHz. The mirror's pole at the diode node (19.6 MHz, with its zero at
39 MHz) and the pole at Mx's drain under its cascode (356 MHz) lie far
above.

The script solves the three-node model at each frequency. At the operating
point it crosses unity at 0.906 MHz with 94.0 degrees of phase margin, and
at 0.908 MHz with 92.6 degrees when the mirror and cascode poles are added.
The crossing lies below the column's pole, with the zero just above it,
so the zero's lead lifts the margin above 90 degrees and the crossing a
little above gm of the pair over Cc.

Mx's current follows the output level, since ti takes k times any change in
it. Three lone copies of Mx in the deck are fed the currents that put out
at the operating point and at the ends of the declared range, each with
Mx's VSD, and give their gm (the one at Mx's own current gives 7.739 uS, as
Mx does). The table takes Mx's own gm at the operating point and the lone
copies' at the ends, with every pole of the model, and each row comes from
its corner's run. The last column is the slowest root of the closed loop,
from the three-node model alone.

.. list-table::
   :header-rows: 1

   * - Corner, out
     - Mx's current
     - gm of Mx
     - zero
     - crossing
     - phase margin
     - slowest closed-loop pole
   * - tt, 0.95 V
     - 0.344 uA
     - 5.82 uS
     - 2.19 MHz
     - 0.751 MHz
     - 73.5 degrees
     - 1.15 MHz (0.16 us)
   * - tt, 1.99 V (the operating point)
     - 0.509 uA
     - 7.74 uS
     - 1.25 MHz
     - 0.908 MHz
     - 92.6 degrees
     - 0.63 MHz (0.25 us)
   * - tt, 3.1 V
     - 0.687 uA
     - 9.51 uS
     - 1.01 MHz
     - 1.109 MHz
     - 103.7 degrees
     - 0.52 MHz (0.31 us)
   * - slow, 0.95 V
     - 0.330 uA
     - 5.55 uS
     - 1.59 MHz
     - 0.699 MHz
     - 79.3 degrees
     - 1.07 MHz (0.15 us)
   * - slow, 2.05 V (the operating point)
     - 0.490 uA
     - 7.39 uS
     - 0.98 MHz
     - 0.888 MHz
     - 98.4 degrees
     - 0.50 MHz (0.32 us)
   * - slow, 3.1 V
     - 0.644 uA
     - 8.93 uS
     - 0.81 MHz
     - 1.131 MHz
     - 107.7 degrees
     - 0.43 MHz (0.37 us)
   * - fast, 0.95 V
     - 0.360 uA
     - 6.13 uS
     - 3.25 MHz
     - 0.819 MHz
     - 67.5 degrees
     - 1.21 MHz (0.17 us)
   * - fast, 1.93 V (the operating point)
     - 0.533 uA
     - 8.13 uS
     - 1.67 MHz
     - 0.954 MHz
     - 86.1 degrees
     - 0.83 MHz (0.19 us)
   * - fast, 3.1 V
     - 0.740 uA
     - 10.20 uS
     - 1.29 MHz
     - 1.127 MHz
     - 98.7 degrees
     - 0.64 MHz (0.25 us)

By the hand model the loop meets the crossing targets at the bottom of the
range (0.751 MHz at tt, 0.699 MHz at slow) and has its least margin at fast
with out at 0.95 V (67.5 degrees). Rc exceeds 1/gm of Mx at every point, so
the zero stays in the left half-plane. How far it moves depends on gm/Id
of Mx, which falls from 16.9 /V at the bottom to 13.9 /V at the top at tt. The
channel architecture (Conveyor loop) first quoted 1.05 and 0.84 MHz at the
operating point and the top at tt, and 0.66 MHz at the top at slow, which
need gm/Id near 18 /V, and now quotes this model's figures. The slowest closed-loop pole
is real and lies between 0.43 and 1.21 MHz. It is slower than 0.3 us at
the top of the range at tt and slow and at slow's operating point (0.31 to
0.37 us), and there it lies about a factor of two below the zero rather
than next to it. The settle testbench judges what it leaves.

The loop testbench (`signoff sim signoff/channel.toml loop --schematic
--corner tt,slow,fast --samples 0`) was run twice with this Cc and Rc:
once with Cti still at its earlier 2 x 2 units of 8 um (0.389 pF by the
kit's area and perimeter terms) and the 12 uA follower (run loop), and
once in the sign-off run of the present design, with Cti at 0.258 pF and
the 16 uA follower (run signoff-2026-12-24). With out at the bottom of the
range at tt, the case that sets the crossing target:

.. list-table::
   :header-rows: 1

   * - tt, out at 0.95 V
     - Hand (channel_hand_tt)
     - Loop testbench (loop)
     - Loop testbench (signoff-2026-12-24)
     - Difference to the latter
   * - Mx's current
     - 0.344 uA
     - 0.339 uA
     - 0.340 uA
     - +1.2 %
   * - crossing (ugf_hz)
     - 0.751 MHz
     - 0.739 MHz
     - 0.735 MHz
     - +2.2 %
   * - phase margin (pm_deg)
     - 73.5 degrees
     - 73.9 degrees
     - 75.4 degrees
     - -1.9 degrees

At the other eight points the hand crossing lies within 6 % of run loop's
and within 10 % of the sign-off run's (the largest gap is at slow with out
at 3.1 V, 1.131 against 1.20 and 1.25 MHz), and the margin within 3.2 and
4.3 degrees. The testbench sets the range by ti's level rather than by
out's, so its Mx currents at the ends differ from the hand model's by up
to 4.4 % (fast, 0.95 V). The model has no ti node. The node ti reaches
the loop only by side paths: through the copies' cascodes back to gx,
through their overlap onto the cascode line vpc that MXC shares, and
through the servo, whose own capacitor holds it far below these
frequencies. Cti should therefore not enter the loop much, and the two
testbench runs, at 0.389 and 0.258 pF, bear that out to within
the few percent above. Cti's own time constant with Rt is 171 ns at tt
and 207 ns at slow, before the devices and wiring on ti are added.

The hand model leaves out Rc's own capacitance to the substrate, which the
kit's rppd model adds, the pair's tail node, and the motion of the nodes
behind the overlaps of Mx and its copies, whose overlaps are counted as if
to ground.
