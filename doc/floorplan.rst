Floorplan
=========

The macro is 720 um wide and 373 um tall. The RF input pad sits on the left
edge, and the signal runs left to right through Lg, the core and Ld, so that
every inductor-to-core wire is 30 um long. Ls sits under the core. The bias,
the test path and the control logic share a strip above the core and Lg, and
the RF output and the test pad line leave through the top edge. The three
spirals keep 30 um of clear space to any other metal, which sets most of the
gaps below.

All five analog blocks are drawn to their placed sizes (see the layout note).
The block sizes below are the estimates from the schematics that set those
footprints. lna_bias grew 13 um to the left, to 123 by 70 um, when its
reference was made four times larger, and its right edge stayed where the nets
to the core and the test blocks leave it. Every figure here comes from the current
schematics in spice/ and from the kit's extraction data, and `lna/floorplan.py` holds the same
numbers for the benches, the two-port and the finger-split core
(`python3 -m lna.floorplan` prints them).

Kit figures
-----------

Sheet resistance comes from the resist lines of the nominal variant of the
ngspice extraction style in the kit's Magic extraction technology file, and
equals RPSQ of the kit's typical ITF stack. The capacitances to the substrate
are the defaultareacap and defaultperimeter lines of the same nominal variant.
The fringe term is counted along both long edges of a wire.

.. list-table::
   :header-rows: 1

   * - Layer
     - Sheet (mohm/sq)
     - Area (aF/um2)
     - Fringe (aF/um)
     - Thickness (um)
   * - Metal1
     - 110
     - 35.015
     - 39.585
     - 0.42
   * - Metal2 to Metal4
     - 88
     - 18.180, 11.994, 8.948
     - 34.798, 31.352, 29.083
     - 0.49
   * - Metal5
     - 88
     - 7.136
     - 27.527
     - 0.49
   * - TopMetal1
     - 18
     - 5.649
     - 37.383
     - 2.0
   * - TopMetal2
     - 11
     - 3.233
     - 31.175
     - 3.0

A via cut is taken at the ITF's RPV: 15 ohm for a poly contact, 9 ohm for
Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2.

Block sizes
-----------

A block is sized from the devices in its current schematic. A MOS device
counts its diffusions and gates along the channel (z1 = 0.34 um outside, z2 =
0.38 um between fingers) by one finger's width plus 0.9 um of end cap and
contact head. A cap_cmim counts its plate as drawn plus 0.6 um of Metal5 on
every side, and a resistor its body plus its contact heads. MOS area is placed
at 20 % utilisation (ties, guard rings, dummies and wiring) and passive area
at 70 %. lna_ctrl is its 80 cells plus the four pin drivers at 60 %, from the
cell sizes in the kit's standard-cell LEF.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS (um2)
     - Passive (um2)
     - Needed (um2)
     - Placed (um)
   * - lna_core
     - 206
     - 5298
     - 8600
     - 95 x 95
   * - lna_bias
     - 1823
     - 299
     - 9544
     - 123 x 70
   * - lna_buf
     - 111
     - 142
     - 758
     - 30 x 30
   * - lna_det
     - 474
     - 578
     - 3194
     - 55 x 50
   * - lna_tmux
     - 32
     - 0
     - 159
     - 15 x 15
   * - lna_ctrl
     - 1556 of cells
     -
     - 2593
     - 55 x 50

The core is mostly capacitor: xcvcas alone is 60 um square.

Spirals
-------

Lg, Ls and Ld are square spirals on TopMetal2 with 8 um lines and the 5 um
space that TopMetal2 needs beside wide lines. Their outer sides come from the
modified Wheeler expression of Mohan, del Mar Hershenson, Boyd and Lee
("Simple Accurate Expressions for Planar Spiral Inductances", square spiral,
K1 = 2.34, K2 = 2.75), solved for the inductances of lna_rf. Lg and Ld are
centred between the two device forms of the extracted core (doc/crossings.rst),
and the placed squares keep room around them.

.. list-table::
   :header-rows: 1

   * - Spiral
     - Inductance (nH)
     - Turns
     - Outer side (um)
     - Placed (um)
   * - Lg
     - 2.390
     - 2.5
     - 211.1
     - 215
   * - Ls
     - 0.266
     - 1.5
     - 79.5
     - 80
   * - Ld
     - 2.720
     - 2.5
     - 230.6
     - 240

Each spiral's inner end leaves on a TopMetal1 underpass, which is part of the
spiral and of its Q = 10 loss, so the wires below start at the spiral's edge.

Placement
---------

Coordinates are the lower left corner in um, from the macro's lower left.

.. list-table::
   :header-rows: 1

   * - Item
     - x
     - y
     - Width
     - Height
   * - RF input pad (TopMetal2 and TopMetal1)
     - 0
     - 68
     - 80
     - 80
   * - Lg
     - 110
     - 0
     - 215
     - 215
   * - lna_core
     - 355
     - 140
     - 95
     - 95
   * - Ls
     - 363
     - 30
     - 80
     - 80
   * - Ld
     - 480
     - 68
     - 240
     - 240
   * - lna_bias
     - 283
     - 245
     - 123
     - 70
   * - lna_buf
     - 408
     - 245
     - 30
     - 30
   * - lna_det
     - 383
     - 320
     - 55
     - 50
   * - lna_tmux
     - 363
     - 335
     - 15
     - 15
   * - lna_ctrl
     - 303
     - 320
     - 55
     - 50
   * - RF output connection (rfout)
     - 443
     - 368
     - 5
     - 5
   * - Test pad connection (atp)
     - 368
     - 368
     - 5
     - 5

The four 30 um RF wires each run straight across a gap that the spiral's
clearance sets to exactly 30 um:

- rfin runs from the pad's right edge (x = 80) to Lg's left edge (x = 110),
  between y = 68 and 148 where the two face each other.
- in runs from Lg's right edge (x = 325) to the core's left edge (x = 355),
  between y = 140 and 215.
- src drops from the core's bottom (y = 140) to the top of Ls (y = 110), which
  lies within the core's width.
- drain runs from the core's right edge (x = 450) to Ld's left edge (x = 480),
  between y = 140 and 235.

Lg's top is placed 20 um below the core's top, so its clearance ends 10 um
above the core and the bias block can reach left over Lg while staying 10 um
from the core. The rfout wire runs straight up at x = 443 from the core's top
(y = 235) to the top edge, and its 138 um sets the macro's height. It passes
32 um from Ld. Every other net's stated length is at least the distance between
its ends, so the benches carry at least the load of its shortest route.

Nets between blocks
-------------------

The RF paths are wide top-metal wires. The input, source and drain wires carry
their series resistance into lna_rf as a pi section (half the capacitance at
each end), and every other net is a capacitive load on its node. A core pin on
the source or drain is lifted from Metal5 by 4 by 4 cuts of TopVia1 and
TopVia2; the input lands on the top plate of Cin through 4 by 4 TopVia2 cuts.

.. list-table::
   :header-rows: 1

   * - Net
     - Between
     - Layer
     - Length (um)
     - Width (um)
     - Cuts
     - C (fF)
     - R (ohm)
   * - rfin
     - RF pad to Lg
     - TopMetal2
     - 30
     - 20
     - none
     - 3.81
     - 0.016
   * - in
     - Lg to lna_core
     - TopMetal2
     - 30
     - 10
     - TopVia2 x 16
     - 2.84
     - 0.102
   * - src
     - lna_core to Ls
     - TopMetal2
     - 30
     - 10
     - TopVia2 x 16, TopVia1 x 16
     - 2.84
     - 0.239
   * - drain
     - lna_core to Ld
     - TopMetal2
     - 30
     - 10
     - TopVia2 x 16, TopVia1 x 16
     - 2.84
     - 0.239
   * - rfout
     - lna_core to the RF output
     - TopMetal2
     - 138
     - 5
     - none
     - 10.84
     - 0.304
   * - tap
     - rfout to lna_buf
     - Metal5
     - 10
     - 1
     - none
     - 0.62
     - 0.880
   * - gate_bias
     - lna_bias to lna_core
     - Metal4
     - 20
     - 0.5
     - none
     - 1.25
     - 3.52
   * - vcas
     - lna_bias to lna_core
     - Metal4
     - 20
     - 2
     - none
     - 1.52
     - 0.88
   * - vbn
     - lna_bias to lna_buf and lna_det
     - Metal3
     - 40
     - 0.5
     - none
     - 2.75
     - 7.04
   * - buf_out
     - lna_buf to lna_det
     - Metal3
     - 45
     - 0.5
     - none
     - 3.09
     - 7.92
   * - det_out
     - lna_det to lna_tmux
     - Metal3
     - 15
     - 0.5
     - none
     - 1.03
     - 2.64
   * - atp
     - lna_tmux to the test pad connection
     - TopMetal1
     - 43
     - 5
     - none
     - 4.43
     - 0.155
   * - pd_core
     - lna_ctrl to lna_bias
     - Metal2
     - 75
     - 0.3
     - none
     - 5.63
     - 22.0
   * - pd_test
     - lna_ctrl to lna_buf and lna_det
     - Metal2
     - 150
     - 0.3
     - none
     - 11.26
     - 44.0
   * - sel_pad
     - lna_ctrl to lna_tmux
     - Metal2
     - 40
     - 0.3
     - none
     - 3.00
     - 11.7

The rfin wire's 0.016 ohm is left out of lna_rf because the pin sits on that
node. The control lines are loaded in lna_rf, so the estimates of lna_top on the
same nets count twice until they are removed.

Against the noise figure, an ohm ahead of M1 costs about 0.1 dB. The input
wire adds 0.10 ohm and the source wire 0.24 ohm in the degeneration loop, so
the wiring between blocks costs a few hundredths of a dB. The gate wiring
inside the core matters more (below).

In lna_rf the wire ends on the inductor side are the nodes lg_end, ls_end and
ld_end, and the core ends are in, src and drain. The drawn core's own gate,
input, source and drain resistance sits between those nodes and the core's
ports (in_core, src_core and drain_core), from spice/lna_core_wiring.sp.

Gate wiring of a finger group
-----------------------------

Extraction gives one device per finger, so the finger-split copy of lna_core
joins each group's fingers to its gate net through the drawn gate wiring. Each
finger's poly is contacted at one end by two cuts, a 0.3 um Metal1 strap
across the group gathers them, a stack of four cuts a level lifts the strap to
a 2 um Metal5 bus along the row of groups, and the bus is fed at its centre.
A centre-fed line with its loads spread along it acts as one twelfth of its
end-to-end resistance, and each group's branch carries that share times the
number of groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Groups on the net
     - R to the gate net (ohm)
     - C to the substrate (fF)
   * - M1 unit, 4 fingers of 1.74 um
     - 20
     - 15.85
     - 0.44
   * - M2 unit, 5 fingers of 2.2 um
     - 10
     - 12.00
     - 0.52

The twenty M1 branches in parallel put 0.79 ohm in series with the gate, and
the via stack is most of it. In the rf bench on the finger-split copy of the
schematic (`signoff sim signoff/lna.toml rf --corner typ -D
core=spice/lna_core_fingers.sp`, and the same at slow_hot), the M1 gate wiring
carries 1.06 % of the output noise at typ and 1.02 % at slow_hot, near 0.05 dB
of noise figure, and M2's carries 0.07 %. The wires between blocks carry 0.44 %
in the same runs and 0.40 % with the schematic's core.
