Layout
======

The five analog blocks are drawn by short scripts in ``layout/``, one a block.
They place the kit's PCells, made one at a time through KLayout's Python module
(``layout/kit.py``), and draw the wires with gdstk. ``layout/mos.py`` turns a
multi-finger nmos or pmos into a finger row with its gate bar, its sources
joined on Metal1 below and its drains joined on Metal2 above, or leaves every
strip open for mirror rows. ``make layout`` writes the GDS into build/layout,
and ``make plots`` redraws the pictures below from it. No GDS is committed.

Every block keeps its footprint in the floorplan note, except lna_bias, which
grew 13 um to the left when its reference was made four times larger. The nets
between blocks keep their lengths.

lna_core
--------

.. image:: lna_core.png

The block is 95 by 95 um. M1 is two rows of ten identical units of four
1.78 um fingers, every unit drawn by the same call in the same orientation, so
the bias block's M3 copies it exactly. M2 is one row of ten units of five
1.87 um fingers above them. A ring of substrate ties closes around the arrays
and is joined to vss through Cvcas's bottom plate. The gate is fed at the
centre of the M1 rows from Cin's bottom plate through a Metal4 and Metal5
trunk and spine, kept 0.55 um clear of the mid line, because a gate bus beside
it put 25 fF on mid and cost 0.5 dB of S21. The sources rise to a TopMetal1
plate over the source rails and leave at the bottom for Ls. The drains leave on
the right for Ld.

R2 is 31.69 um of rppd, 0.5 um wide. It still lies straight, along y in the
channel between Cin and the tie ring, from the gate trunk at the bottom to
y = 35 um, where gate_bias rises on Metal4 to the top edge. The out port's lift
starts 1.45 um above Cout, so that its TopMetal1 keeps the 1.64 um of TM1.b
from the plate that the cmim PCell draws 0.235 um inside the MIM.

Cvcas is 80 by 45 um, the area of the 60 um square that the schematic first
had, so that Cin, Cvcas and Cout fit the square footprint. The RF ports are
10 um of TopMetal2 (out is 5 um) as the floorplan's net table gives them.

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Metal
     - Cuts inside the core
   * - in
     - left
     - TopMetal2
     - 25 TopVia2 onto Cin's top plate
   * - src
     - bottom, centred on the arrays
     - TopMetal2
     - 15 TopVia2, 64 TopVia1 on the source rails
   * - drain
     - right
     - TopMetal2
     - 20 TopVia2, 41 TopVia1 on the drain rail
   * - out
     - top, x = 85.5 to 90.5 um
     - TopMetal2
     - none
   * - gate_bias, vcas
     - top, x = 39.6 and 45 um
     - Metal4
     - none
   * - vss
     - top left
     - Metal5
     - none

lna_bias
--------

.. image:: lna_bias.png

The block is 123 by 70 um, with a 2 um vss strap along the bottom and a 2 um vdd
strap along the top. It grew 13 um to the left from the floorplan's 110 um for
the fourfold reference, so its right edge, its bottom edge and every port's
distance from the right edge are those of the floorplan. The two mirror rows
set the width. Every NMOS device sits on the vss strap in one row:

- the constant-gm pair as single 0.6 um fingers in one orientation, four groups
  of B B A B B between two dummies whose terminals are all on vss, so that the
  four A and the sixteen B fingers share one centroid;
- the cascodes xmxa and xmxb side by side, eight 4 um fingers at l = 0.5 um
  each, and xmc, one finger of the same size, beside them;
- the start-up and power-down devices, the level shift's xmnv and xmsh;
- the two M3 units, each from the call that draws the core's M1 unit
  (1.78 um fingers) and in its orientation, with the M2 replica (1.87 um
  fingers) beside them.

xmpv and xmpr, the PMOS pair of the level shift, sit at the right end of the
NMOS row in a well of their own, tied to vcas with one ntap1 and fed from a
vcas bar 0.3 um above the vss strap. That keeps them out of the mirror rows,
whose sources are all on vdd.

The four rref lie straight along x above the pair, one above the other in one
orientation at a 2 um pitch, with their rs heads and their vss heads joined on
Metal1. The two rhigh of the level shift, rsh and rv, lie along x in the same
line further right, and rrc (69 um of rppd) lies along x above them, with its
vss head on the row of substrate ties. csh sits at the right.

The PMOS mirror is two rows of 65 fingers of 7 um by 1.25 um in one orientation
in a shared NWell, with 1 um ntap1 ties every 4.5 um under each row's source
bar. Each drain strip is lifted to its own net. In each row the strips of xmpa,
xmpb and xmp4 sit every third strip around the middle, among those of xmp3 and
xmp5 (positions 4 to 28 of the first row and 5 to 29 of the second). xmpa and
xmpb alternate and change places between the rows, and both have their
centroid 0.8 um from the middle of the array. xmp4 holds the middle position of
each row, and xmpc (vcn) is the 31st strip of the second row. The signals run
on Metal3 tracks in three channels, joined by Metal4 trunks. gate_bias and vcas
leave on Metal4 at the bottom edge toward the core, vbn on Metal3 at the right
and pd on Metal2 at the top left.

The PMOS rows have no dummies, and xmp5's two fingers are not a group of their
own, because LVS merges them with xmp3's strips on d2r.

lna_det
-------

.. image:: lna_det.png

The block is 55 by 50 um, the floorplan's footprint, with a 1.5 um vss strap
across the middle and a 2 um vdd strap along the top. The two dividers lie
along x at the bottom edge, the out divider below the rest divider, each
upper rppd with its free head at the left edge and its lower rppd beside it.
crep and cin sit above them, alike and in one orientation. The power-down
devices and the tail of the current reference sit at the bottom left on a
vss bar of their own, which is joined to the strap at its left end.

The NMOS devices on the vss strap form one row:

- the two copies as 24 units of two 10 um fingers in shared diffusion, each
  unit with a gate bar of its own, in the order T O R R O ... O R R O T, where
  O is xnout, R is xnrest and T a unit with every terminal on vss. Both
  copies share one centroid, and every unit sees the same neighbours on
  both sides. The drains are collected by two Metal3 tracks that run over
  the fingers, and the gates rise to the ddet and drep tracks above the row.
- the detector and the replica as single 10 um fingers in one orientation,
  D X R R X D, where X is xdet, R is xrep and D a tied dummy.

The two rhigh gate returns lie along x at the right end of the row.

The PMOS devices share one NWell, with 1 um ntap1 ties every 4.5 um under
the first row. Both rows start with twelve 4 um fingers at l = 2 um on one
gate, whose drain strips carry the two branch sources as O R R O O R in the
first row and R O O R R O in the second, so that xpout and xprest share one
centroid. The first row ends with xsdet and xsrep side by side. The second
row ends with the reference diode, the inverter, the pull-up and the two
divider heads, placed past the first row's diode sources so that their
risers pass. The heads are four 2.5 um fingers each, because 5 um fingers
in that row reach the vdd strap.

gdet reaches cin's bottom plate through a Metal5 tongue and a Metal4 trunk
of its own over the detector group, with a free track on either side. The
extracted gdet carries 9.8 fF, against 11.2 fF in the previous drawing
(``signoff extract signoff/lna_det.toml lna_det`` on d844f7d).

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Metal
   * - in
     - bottom, x = 42 um, onto cin's top plate
     - Metal3
   * - vbn
     - bottom, x = 21.8 um
     - Metal3
   * - out
     - left, y = 21.1 um
     - Metal3
   * - pd
     - top, x = 19.4 um
     - Metal2
   * - vss
     - strap, y = 15.8 to 17.3 um
     - Metal1
   * - vdd
     - strap, y = 48 to 50 um
     - Metal1

lna_tmux
--------

.. image:: lna_tmux.png

The block is 15 by 15 um, under the pad connection. The pad-side devices xn2
(3 um) and xp2 (2 by 0.3 um) are single fingers straight under the pad port,
and their strips join on one Metal3 spine that rises to it. xn1 (four 5 um
fingers) and xp1 sit at the right by the in port, and their drains join on a
Metal3 spine. The shunt lies between the select inverter and the pad-side
devices, on the middle node. The inverter is at the left edge, with sel between
its two devices. One NWell above y = 9.2 um holds every PMOS, with four 1 um
ntap1 ties under the vdd strap, and five ptap1 sit under the vss strap.

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Metal
   * - pad
     - top, x = 5 to 10 um, under the atp connection
     - TopMetal1, on a via stack from Metal3
   * - in
     - right, y = 8.45 to 8.95 um
     - Metal3
   * - sel
     - left, y = 7.05 to 7.35 um
     - Metal2
   * - vss, vdd
     - bottom and top straps
     - Metal1

xn1 was first drawn as eight 2.5 um fingers, and its on-resistance rose 3 %
at slow_cold from the narrow-channel effect of the cards, so it is four 5 um
fingers in the drawing and in the schematic.

lna_buf
-------

.. image:: lna_buf.png

The block is 30 by 30 um, the floorplan's footprint, with a 2 um vss strap
along the bottom and a 2 um vdd strap along the top. The tail's 22 vbn units
are two rows of 12 and 10 fingers of 2 um in one orientation, each between tied
dummies, with a row of substrate ties above them. Every drain strip is shared
as in the ng = 22 card. The drains are joined on a Metal3 bar across the middle
of the fingers and the sources on a Metal1 bar below, so no out wire runs
beside the vbn gate strap. The out node rises on one Metal3 column to the top
edge. The power-down switch and the inverter sit at the left.

The follower's four 4 um fingers sit above the tail at the centre, and their
gate reaches the coupling capacitor's bottom plate through one via stack and a
1 um Metal5 tongue. The capacitor sits at the lower right, partly over the
tail's right dummy, so that the in port's row is free for the gate stopper.
xrstop lies along y as the PCell draws it, between two 4 by 4 stacks to
TopMetal1: one under the in port and one that joins the top plate (inr) on a
2.1 um TopMetal1 strap. The two stacks add about 6 ohm to the stopper's
230 ohm. That is not in the extracted netlist, which keeps capacitance alone.
xrb lies along x above the follower, from vdd to the gate.

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Metal
   * - in
     - right, y = 18.4 to 22.4 um
     - TopMetal1
   * - out
     - top, x = 16 um
     - Metal3
   * - vbn
     - left, y = 9.85 um
     - Metal3
   * - pd
     - top, x = 3.3 um
     - Metal2
   * - vss
     - strap, y = 0 to 2 um
     - Metal1
   * - vdd
     - strap, y = 28 to 30 um
     - Metal1

Sign-off of each block
----------------------

Each block has its own configuration of kind analog with the typical corner and
two extremes, and one or two rows on a short bench of the block alone, loaded
by its next stage. ``signoff run signoff/BLOCK.toml -j 1`` ends SIGNOFF PASS for
lna_core, lna_bias, lna_det and lna_tmux, with no DRC error and no rule waived.
lna_buf passes DRC, LVS and extraction and ends SIGNOFF OPEN, because its gain
row misses at tt and slow_hot and is listed in ``signoff/pending``. lna_tmux
takes slow_cold and a corner of its own, fast_hot (ff, 1.32 V, 85 C, bcs), where
its on-resistance and its leakage are worst. The figures below are from the
extracted netlists in the clean-clone CI run on 339b6f6, except lna_det's,
which are from its own run on f441f2d (below), and lna_core's and lna_bias's,
which are from ``signoff run signoff/lna_core.toml -j 1`` and
``signoff run signoff/lna_bias.toml -j 1`` on the circuits of ee8abbc.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt
     - First extreme
     - Second extreme
     - Wiring capacitance
   * - lna_core
     - gain at 6.5 GHz between the lumped Lg, Ls and Ld, 50 ohm and the 150 fF
       mixer load, core held at 4.5 mA (core_gain)
     - >= 13.5 dB
     - 15.30 dB
     - 14.49 dB (slow_hot)
     - 15.44 dB (fast_cold)
     - 247 fF
   * - lna_bias
     - core current that the loaded bias sets through the M1 array (bias_dc)
     - 4.05 to 5.60 mA
     - 4.730 mA
     - 4.235 mA (slow_hot)
     - 5.368 mA (fast_cold)
     - 672 fF
   * - lna_buf
     - gain at 6.5 GHz from rfout into the detector's input (buf_gain)
     - 0.61 to 0.68
     - 0.607
     - 0.586 (slow_hot)
     - 0.618 (fast_cold)
     - 53 fF
   * - lna_det
     - rise of out from a -40 to a -30 dBm tone at rfout, through the
       schematic's lna_buf and into lna_tmux and the pad (det_step)
     - 15.7 to 38.0 mV
     - 22.33 mV
     - 17.12 mV (slow_hot)
     - 29.51 mV (fast_cold)
     - 292 fF
   * - lna_det
     - level of out against the rest branch with no tone (det_step)
     - -5.0 to 5.0 mV
     - -0.042 mV
     - -0.044 mV (slow_hot)
     - -0.039 mV (fast_cold)
     - 292 fF
   * - lna_det
     - time from the tone step to 98 % of the rise at out (det_step)
     - <= 150 ns
     - 18.2 ns
     - 18.9 ns (slow_hot)
     - 17.2 ns (fast_cold)
     - 292 fF
   * - lna_tmux
     - on-resistance from in to pad with sel high, at 0.3 V (tmux_dc)
     - <= 1.1 kohm
     - 0.469 kohm
     - 0.983 kohm (slow_cold)
     - 0.357 kohm (fast_hot)
     - 20 fF
   * - lna_tmux
     - pad current with sel low, pad at 0 V and at vdd (tmux_dc)
     - <= 10 nA
     - 0.11 nA
     - 0.0006 nA (slow_cold)
     - 8.11 nA (fast_hot)
     - 20 fF

The core's gain row is the budget of the whole LNA at slow_hot with the core
extracted. The bias's current row is the schematic's range over the three
corners widened by 3 %, so that a mirror error in the layout shows here before
it moves the rf rows. The buffer's row is its schematic range with the gate
stopper widened by 3 %, with the 0.61 that the follower was sized for as its
floor. The drawn buffer loses 7 to 8 % of its gain to wiring on out and on the
gate (11 and 6 fF), and the detector's output mirror of twelve carries the test
rise's margin instead (doc/failures.rst).

The tone in det_step is the rfout amplitude of testpath at typ on the
schematic (16.8 and 53.1 mV peak), at every corner. The schematic's rise is
25.34, 19.63 and 33.07 mV at tt, slow_hot and fast_cold, so the drawn gdet
wiring (9.8 fF) costs 11 to 13 %. The rise row's bar is 20 % below the
schematic's least and 15 % above its greatest. The offset of the drawn block
equals the schematic's within 0.001 mV. It is not zero because the tester's
10 Mohm draws about 27 nA through out's divider, and its bar is the project's
+-5 mV. The lna_det figures are from ``signoff run signoff/lna_det.toml -j 1``
on f441f2d, which ends SIGNOFF PASS with the strap-slip fault caught by LVS.
The switch's rows leave about 12 % and a quarter above the schematic's
0.98 kohm and 8.1 nA.

Drawn gate and wiring resistance
--------------------------------

Extraction keeps capacitance alone, and each extracted finger carries the RF
card's own gate resistance in parallel with the others. The gate, input,
source and drain resistance of the drawn core is therefore worked out from its
geometry by ``python3 layout/lna_core.py --wiring`` (``make wiring``) into
``spice/lna_core_wiring.sp``, and lna_rf puts it in series with the core's
ports in every run of ``signoff/lna.toml``. The poly of a finger is contacted at
one end and counts a third of its resistance. Sheets are 7 ohm/sq for the
salicided GatPoly and the metal figures of the floorplan note, and a cut
counts at the kit's RPV. The table is the output of ``make wiring`` on
e42a6dd, at the 1.78 and 1.87 um fingers.

.. list-table::
   :header-rows: 1

   * - Path
     - Total (ohm)
     - Parts (ohm)
   * - M1 gate
     - 1.890
     - poly 0.569, contacts 0.188, strap 0.010, vias 0.412, bus 0.712
   * - M2 gate
     - 2.940
     - poly 0.942, contacts 0.300, strap 0.022, vias 0.645, bus 1.031
   * - input
     - 0.052
     - port 0.008, TopVia2 0.044
   * - source
     - 0.284
     - strips 0.013, vias 0.182, plate 0.013, port vias 0.073, rails 0.002
   * - drain
     - 0.648
     - strips 0.093, bars 0.023, vias 0.416, plate 0.062, port vias 0.055

Two parts are counted twice, on the safe side. The poly of M1's fingers is in
the RF card's per-finger gate resistance as well, and the port cuts are in the
floorplan's wire resistance too. M2's gate resistance is put back inside the
extracted core, where scripts/split_gate.py moves the M2 gates off Cvcas's
plate onto a net of their own and joins the two through it.

In the rf bench at typ with both blocks extracted, M1's gate carries 3.7 % of
the output noise (1.2 % from the cards' per-finger resistance and 2.5 % from
the drawn gate), against 4.2 % from the card on the schematic. The bench prints
them as rg_share, drawn_gate_share and gate_share.

Centring on the extracted core
------------------------------

lna_core was extracted as soon as it matched, and rf was run on it at typ and
slow_hot before any other corner (``signoff sim signoff/lna.toml rf --corner
typ``), first without the drawn resistance. The match moved, so Lg and Ld,
which lie outside the drawn core, were re-centred. Every attempt is below,
figures at typ and slow_hot.

.. list-table::
   :header-rows: 1

   * - Core
     - Lg, Ld (nH)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - schematic
     - 2.417, 2.844
     - 15.15, 14.14
     - -15.18, -18.20
     - 2.06, 2.57
   * - first drawing
     - 2.417, 2.844
     - 14.72, 13.49
     - -10.99, -12.07
     - 1.91, 2.43
   * - first drawing
     - 2.345, 2.730
     - 14.93, 13.80
     - -11.21, -12.42
     - 1.90, 2.41
   * - first drawing
     - 2.272, 2.645
     - 14.98, 13.96
     - -11.55, -12.52
     - 1.88, 2.40
   * - first drawing
     - 2.248, 2.616
     - 14.97, 14.00
     - -11.43, -12.30
     - 1.88, 2.39
   * - gate pads and a stacked trunk
     - 2.417, 2.844
     - 14.18, 12.95
     - -9.84, -10.65
     - 1.97, 2.51
   * - gate pads and a stacked trunk
     - 2.272, 2.645
     - 14.51, 13.48
     - -10.29, -11.32
     - 1.93, 2.47
   * - final
     - 2.417, 2.844
     - 14.82, 13.59
     - -11.57, -12.78
     - 1.88, 2.38
   * - final, kept
     - 2.272, 2.645
     - 15.13, 14.10
     - -11.68, -12.69
     - 1.85, 2.35
   * - final
     - 2.296, 2.645
     - 15.10, 14.07
     - -11.67, -12.70
     - 1.86, 2.36
   * - final
     - 2.296, 2.616
     - 15.08, 14.09
     - -11.52, -12.48
     - 1.86, 2.34
   * - final, with the drawn resistance and the drawn bias
     - 2.272, 2.645
     - 14.69, 13.67
     - -12.90, -13.97
     - 2.03, 2.55

The core was resized once more when the larger reference, the buffer's gate
stopper and the detector's mirror of twelve moved the search (W1 = 147.2 um
and W2 = 92.0 um, both in 1.84 um fingers, R2 = 9.90 kohm, Cout = 130 fF, and
Lg, Ls and Ld of 2.374, 0.2515 and 2.944 nH). It was drawn at those sizes and
re-centred with the drawn resistance, the other blocks from their schematics.
Lg and Ld 7 and 8 % below the search's values gave the best worst-case S11,
with S21 above 13.5 dB at slow_hot. Figures at typ, slow_hot and fast_cold,
from ``signoff sim signoff/lna.toml rf`` with the core of 0d4ecb0 extracted, the
other blocks from their schematics and lna_rf's Lg and Ld set by hand:

.. list-table::
   :header-rows: 1

   * - Lg, Ld (nH)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - 2.374, 2.944
     - 14.40, 13.15, 15.27
     - -12.31, -13.68, -10.61
     - 2.08, 2.61, 1.60
   * - 2.300, 2.840
     - 14.62, 13.45, 15.35
     - -12.74, -14.28, -10.94
     - 2.06, 2.59, 1.59
   * - 2.232, 2.738
     - 14.70, 13.65, 15.27
     - -12.66, -13.80, -11.21
     - 2.05, 2.58, 1.58
   * - 2.260, 2.738
     - 14.68, 13.63, 15.24
     - -12.63, -13.83, -10.91
     - 2.06, 2.59, 1.58
   * - 2.200, 2.700, kept
     - 14.70, 13.70, 15.20
     - -12.37, -13.38, -11.37
     - 2.05, 2.58, 1.57
   * - 2.232, 2.680
     - 14.65, 13.68, 15.10
     - -12.31, -13.31, -10.95
     - 2.05, 2.59, 1.58
   * - 2.170, 2.660
     - 14.67, 13.73, 15.09
     - -12.04, -12.92, -11.30
     - 2.04, 2.58, 1.57

The extracted noise figure without the drawn resistance read 0.2 dB better than
the schematic's, as the per-finger gate resistance predicted. With it, the noise
figure is back within 0.03 dB of the schematic's, and the added input
resistance deepens S11 by 1.2 dB at the cost of 0.4 dB of S21. The budget
targets with the core extracted (S21 >= 13.5 dB and NF <= 3.6 dB at slow_hot,
S11 <= -9.5 dB) hold at both corners.

The search was run again on the tables of the present bias and detector
(``make sizing`` on c8c275c) and moved to W1 = 142.5 um, W2 = 93.49 um,
Ls = 0.2663 nH, R2 = 16.23 kohm and Cout = 131.0 fF. The core is drawn at
W1 = 142.4 um in 1.78 um fingers, W2 = 93.5 um in 1.87 um fingers, R2 of
31.69 um and a Cout side of 9.29 um, and M3 and the M2 replica of lna_bias
follow. Rebuilding the tables with the new M3 gives the same search result,
byte for byte. Lg and Ld were centred between the two device forms at 2.390 and
2.720 nH (doc/crossings.rst).

Project rules
-------------

``python3 -m lna.rules`` (``make rules``, run in CI) measures two rules that the
kit's deck as signoff runs it does not hold to. LU.b asks that every part of an
N+ area outside an NWell lie within 20 um of a substrate tie, measured as a
round distance from the farthest point. The kit's own latch-up check only asks
that each N+ area touch a grown tie. The wide-metal rules ask for 0.22 um
between Metal1 shapes where one is wider than 0.3 um over a run above 1 um,
0.24 um on Metal2 to Metal5 for widths above 0.39 um, 0.6 um where width and run
pass 10 um, and 5 um on TopMetal2 for widths above 5 um over 50 um. The
lna_det row is from ``python3 -m lna.rules build/layout/lna_det.gds`` on
d844f7d, and the lna_core and lna_bias rows from ``make rules`` on e42a6dd.

.. list-table::
   :header-rows: 1

   * - Block
     - LU.b, farthest N+ point from a tie
     - Least wide-metal margin
   * - lna_core
     - 12.00 um
     - +0.06 um (Metal4)
   * - lna_bias
     - 5.90 um
     - +0.08 um (Metal1)
   * - lna_det
     - 11.53 um
     - +0.05 um (Metal1)
   * - lna_buf
     - 8.02 um
     - +0.05 um (Metal1)
   * - lna_tmux
     - 7.40 um
     - +0.10 um (Metal1)
