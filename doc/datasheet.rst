lna_top datasheet
=================

lna_top is the 6.5 GHz receive low-noise amplifier of a UWB ranging radio, a
hard macro on IHP SG13G2 built from sg13_lv devices alone. It runs from 1.08 to
1.32 V between -40 and 85 C and drives the mixer directly. A production test
path turns the gain that the mixer sees into a DC level on the shared analog
test pad, so a low-gain part can be caught at the LNA on the tester.

The core is an inductively source-degenerated cascode with lumped Lg, Ls and
Ld (Q = 10) outside the drawn block. The test path is a source follower at
rfout, a diode-connected detector with a matched replica, and a T-switch to the
pad. A small sequencer (lna_ctrl) sets the power-down and test-mode controls
from the 38.4 MHz reference clock.

::

   pad + ESD       Lg (Q 10)         lna_core              Ld (Q 10) to vdd
 rfin ─┬────────────/\/\/──── in ─┤Cin├─ M1 ─ M2 ── drain ──┬──┤Cout├──┬── rfout ── 150 fF ∥ 50 Ω
       ┴                         R2 │     │ src                        │ tap
                      gate_bias ────┘     └─ Ls (Q 10) ─ vss           │
   lna_bias (constant-gm ref, 1:10 mirror M3) ─ vcas                   │
                                                   lna_buf ────────────┘── lna_det ── lna_tmux ── atp
   clk rst_n pd test_mode ── lna_ctrl ── pd_core, pd_test, sel_pad, test_ready

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - in
     - RF input from a 50 ohm source, through the pad and the kit's ESD diodes, DC-blocked inside the core
   * - rfout
     - out
     - RF output to the mixer, DC-blocked; the test buffer taps it
   * - atp
     - inout
     - analog test pad, shared with other macros, isolated unless test_ready is high
   * - clk
     - in
     - 38.4 MHz reference clock of lna_ctrl
   * - rst_n
     - in
     - asynchronous reset, active low; everything is powered down and the pad isolated
   * - pd
     - in
     - power-down, active high; acts at once, without clk
   * - test_mode
     - in
     - test-mode request, active high, synchronised to clk
   * - test_ready
     - out
     - high once the detector has settled and the pad has settled onto it
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain for the analog blocks and the logic, held at AC ground at the
       macro by the host's decoupling (`Application conditions`_)

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - pd
     - test_mode
     - Core
     - Buffer and detector
     - Pad switch
   * - Power-down
     - 1
     - x
     - off
     - off
     - isolated
   * - Receive
     - 0
     - 0
     - on
     - off
     - isolated
   * - Test
     - 0
     - 1
     - on
     - on
     - closed after the settle count

Control sequence
----------------

pd acts at once and needs no clock. It raises pd_core, drops sel_pad and
test_ready, and raises pd_test just after them, so the pad is isolated before
the test path powers down and a host may stop clk together with pd. The
release of pd passes the two-flop synchroniser, after which pd_core falls and
a wake count lets the bias start before a test request is served. test_mode
passes a synchroniser of its own. In test mode pd_test falls, sel_pad rises
after the settle count, and test_ready rises after the pad count. On test
exit sel_pad and test_ready fall first and pd_test rises one cycle later, so
the shared pad never sees a detector that is powering down. rst_n acts at once
like pd.

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles of clk
     - Time at 38.4 MHz
   * - pd release to the fall of pd_core (synchroniser)
     - 2 to 3
     - 52 to 78 ns
   * - Wake count, pd_core low to receive mode
     - 16
     - 417 ns
   * - Settle count, pd_test low to sel_pad high
     - 8
     - 208 ns
   * - Pad count, sel_pad high to test_ready high
     - 16
     - 417 ns
   * - test_mode high to test_ready high, in receive mode
     - 26 to 27
     - 0.68 to 0.70 us
   * - Test exit, sel_pad and test_ready low to pd_test high
     - 1
     - 26 ns

The wake count covers the core current's settling after pd release, 328 ns at
the slowest corner (run A). The analog curves below were run with the
previous logic, in which pd also passed the synchroniser when it rose. The
logic bench stops the clock at pd in every state and finds no mismatch
against its reference model (`signoff sim signoff/lna.toml ctrl` on
1de5887), and top_rx, top_test and power read the same at typ with the new
logic (14.488 dB, 19.431 mV and 6.1236 mW, on a2cd7b7).

Electrical characteristics
--------------------------

Receive mode, 50 ohm source and the load below, unless stated. The extracted
column runs all five drawn blocks from their layout extraction, with the
core's drawn gate and wiring resistance put back. Least and greatest are over
the four locked corners (typ: tt, 25 C, 1.2 V; slow_hot: ss, 85 C, 1.08 V;
slow_cold: ss, -40 C, 1.08 V; fast_cold: ff, -40 C, 1.32 V), and over the 8
fixed-seed mismatch samples where a row says so. The model column is the
Verilog-A model fitted to the extracted blocks at each corner. Each figure
names its run from the table of runs further down.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Extracted, typ
     - Extracted, least to greatest
     - Model, typ
     - Model, least to greatest
     - Run
   * - S21 at 6.5 GHz
     - >= 12 dB
     - 14.61 dB
     - 13.59 (slow_hot) to 15.12 (fast_cold)
     - 14.54 dB
     - 13.50 (slow_hot) to 15.04 (fast_cold)
     - A; B
   * - S21 at 6.5 GHz, 8 mismatch samples
     -
     - 14.45 to 14.88 dB
     - 13.44 (slow_hot) to 15.38 (fast_cold)
     -
     -
     - D
   * - NF at 6.5 GHz, 290 K source
     - <= 4.0 dB (3.0 dB at typ, stretch)
     - 2.07 dB
     - 1.60 (fast_cold) to 2.60 (slow_hot)
     - 1.91 dB
     - 1.49 (fast_cold) to 2.40 (slow_hot)
     - A; B
   * - S11, 6.25 to 6.75 GHz
     - <= -8 dB
     - -11.38 dB
     - -12.72 (slow_hot) to -9.92 (fast_cold)
     -
     -
     - A
   * - S22, 6.25 to 6.75 GHz
     -
     - -10.01 dB
     - -10.01 (typ) to -6.82 (fast_cold)
     -
     -
     - D
   * - Rollett K, 0.1 to 20 GHz
     - > 1
     - 2.51
     - 2.38 (fast_cold) to 2.76 (slow_cold)
     -
     -
     - A
   * - abs(delta), 0.1 to 20 GHz
     - < 1
     - 0.9931
     - 0.9927 (fast_cold) to 0.9940 (slow_cold)
     -
     -
     - A
   * - Input P1dB at 6.5 GHz
     -
     - -19.47 dBm
     -
     - -17.46 dBm
     -
     - C
   * - IIP3 at 6.5 GHz, two tones 100 MHz apart (stretch)
     - >= -10 dBm
     -
     -
     - -7.27 dBm
     - -9.19 (fast_cold) to -5.12 (slow_cold)
     - B
   * - Model S21 against the extracted transistors
     - <= 0.5 dB
     -
     -
     - 0.07 dB
     - 0.07 (typ) to 0.15 (slow_cold)
     - B
   * - Gain of lna_top with the logic acting
     - >= 12 dB
     - 14.49 dB
     - 13.42 (slow_hot) to 15.06 (fast_cold)
     -
     -
     - A
   * - Supply power, receive mode
     - <= 12 mW
     - 6.12 mW
     - typ only
     -
     -
     - A
   * - Core current, settled
     -
     - 4.41 mA
     - 3.36 (slow_cold) to 4.95 (fast_cold)
     -
     -
     - D
   * - Core current within 5 % after pd release
     - <= 1000 ns
     - 222 ns
     - 167 (fast_cold) to 328 (slow_cold)
     -
     -
     - A
   * - Core current within 5 % after a 10 us supply ramp
     - <= 1000 ns
     - 0 ns
     - 0 at every corner
     -
     -
     - A
   * - Pad rise, -40 to -30 dBm at 6.5 GHz, 8 mismatch samples
     - >= 4 mV
     - 17.8 to 21.5 mV
     - 9.75 (slow_hot, sample 6) to 34.2 (fast_cold, sample 7)
     -
     -
     - A
   * - Pad rise of lna_top, read at test_ready
     - >= 4 mV
     - 19.4 mV
     - 10.8 (slow_hot) to 31.5 (fast_cold)
     -
     -
     - A
   * - Pad offset, no tone, no mismatch
     - -5 to 5 mV
     - -0.0004 mV
     - -0.0007 (slow_hot) to 0.0000 (slow_cold)
     -
     -
     - A
   * - Pad offset, no tone, 8 mismatch samples
     -
     - -29.1 to 18.8 mV
     - -35.1 (fast_cold) to 23.5 (fast_cold)
     -
     -
     - A
   * - Pad error at test_ready
     - <= 0.4 mV
     - 0.011 mV
     - 0.0008 (slow_hot) to 0.013 (fast_cold)
     -
     -
     - A

The model's P1dB is its core current limit and not a fit, and it misses the
transistors by 2 dB at 6.5 GHz. Its IIP3 is met at 6.5 GHz, where it is
fitted, and is off the transistors by up to 3 dB elsewhere in the band
(Behavioural model, Long records). The model's NF is 0.11 to 0.20 dB below the
transistors' at every corner.

Application conditions
----------------------

Every figure above assumes the following at the pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Condition
   * - rfin
     - 50 ohm source; an 80 um pad drawn on TopMetal2 and TopMetal1 only, with the kit's ESD diodes
       (diodevdd_2kv to vdd, diodevss_2kv to vss). The pad, its wire and the diodes at 0 V come to
       106 fF at typ (the model's card of run D). The match and the noise figure are taken at the pin.
   * - rfout
     - the mixer's 150 fF in parallel with the 50 ohm port
   * - atp
     - 0.2 pF of pad, the tester's 2 pF probe and 10 Mohm input
   * - clk, rst_n, pd, test_mode
     - driven through kit buffer cells (sg13g2_buf_1) with real edges
   * - vdd, vss
     - held at AC ground at the macro from 0.1 to 20 GHz by the host's decoupling. The macro holds no
       decoupling capacitor of its own, and Ld, the ESD diode at rfin and the bias return their RF
       current through vdd, so a supply impedance joins the load. Every figure was run with vdd from
       an ideal source. A supply inductance without enough decoupling lowers S21 and can bring Rollett
       K below 1.

Test path
---------

In test mode the buffer at rfout drives the detector, whose output reaches the
pad through the T-switch once the pad count has run. With a -40 dBm tone the
pad sits near the detector's rest level (275 mV at tt), and it rises with the
square of the amplitude at rfout, so the rise between a -40 and a -30 dBm tone
at rfin measures the gain that the mixer sees. The table gives the rise at the
tester's conditions (25 C, 1.2 V). slow_cold and slow_hot are the same process
and passives at these conditions, so only slow_hot was run.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Process
     - S21 at 6.5 GHz
     - Pad rise, no mismatch
     - Pad rise, 8 mismatch samples
     - Run
   * - Nominal
     - extracted
     - tt
     - 14.61 dB
     - 19.27 mV
     - 17.82 to 21.51 mV
     - D
   * - Nominal
     - extracted
     - ss, wcs passives
     - 14.31 dB
     - 18.54 mV
     - 16.75 to 21.07 mV
     - D
   * - Nominal
     - extracted
     - ff, bcs passives
     - 14.71 dB
     - 19.84 mV
     - 18.81 to 21.58 mV
     - D
   * - Nominal
     - model
     - tt
     - 14.54 dB
     - 19.41 mV
     -
     - D
   * - 12 dB part
     - model
     - tt
     - 12.00 dB
     - 10.91 mV
     -
     - D

The 12 dB part comes from the model alone. It is the card fitted at typ
(25 C, 1.2 V) with g_m scaled by 0.728, from 39.01 to 28.41 mS, until the
model's S21 at 6.5 GHz reads 12.00 dB, and it is run in test mode with the same
two tones. A loss of 2.54 dB in S21 takes the rise from 19.41 to 10.91 mV,
close to the square law (0.56 of the nominal rise against 0.557). The model's
nominal rise is 0.14 mV above the transistors' at tt, which is its error on
this figure.

Mismatch in the detector pair spreads the rise of a nominal part from 16.75 to
21.58 mV over the 24 samples at the tester's conditions, -10 to +14 % of
the part's own nominal rise. The 12 dB part was not run with mismatch. Note
that the specification's 4 mV is a floor that every corner and sample meets,
and that it does not by itself reject a 12 dB part at the tester's conditions.
Over the locked corners the rise follows each corner's detector as much as its
gain (Typical curves), so a tester limit applies at 25 C and 1.2 V only.

Typical curves
--------------

.. list-table::
   :header-rows: 0

   * - .. image:: datasheet_s21.png
     - .. image:: datasheet_s11.png
   * - .. image:: datasheet_nf.png
     - .. image:: datasheet_pad.png
   * - .. image:: datasheet_rise.png
     - .. image:: datasheet_release.png

S21, S11 and NF are from the sweep bench, in receive mode with every drawn
block extracted, at the four locked corners. The shaded band is 6.25 to
6.75 GHz. The pad level against input power
is from the model, with its card fitted at each corner. The pad rise against
S21 pairs the rf and testpath runs of each corner and mismatch sample, the
dashed line being the 4 mV limit. The core current after pd release is from
the release bench, timed from the fall of pd_core at its kit buffer's input.

Layout
------

.. list-table::
   :header-rows: 1

   * - lna_core
     - lna_bias
     - lna_buf
     - lna_det
     - lna_tmux
   * - .. image:: lna_core.png
     - .. image:: lna_bias.png
     - .. image:: lna_buf.png
     - .. image:: lna_det.png
     - .. image:: lna_tmux.png

Each block is drawn by its own script and passes DRC and LVS with the kit's
decks. lna_buf misses its own gain row of 0.61 at slow_hot (0.586), which
stands in the pending list, and the test rise carries the margin instead.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Netlists
   * - A
     - ``signoff run signoff/lna.toml --only spec``
     - 90fc506
     - every drawn block extracted
   * - B
     - ``signoff sim signoff/lna.toml model --corner typ,slow_hot,slow_cold,fast_cold``
     - 703da2d
     - the model, fitted to the extracted blocks
   * - C
     - ``make records``
     - c2b616b
     - the model, and lna_rf with every drawn block extracted at typ
   * - D
     - ``make datasheet-records JOBS=3``
     - 0bb7c0b
     - every drawn block extracted, and the model at 25 C, 1.2 V

Run D makes the records behind the curves and the test path table with
``signoff sim benches/datasheet.toml`` (benches sweep and release at the four
corners, and sweep at 25 C, 1.2 V), ``signoff sim signoff/lna.toml model
--corner typ --at temp=25 --at vdd=1.2``, ``signoff sim signoff/lna.toml rf``
and ``testpath`` with ``--samples 8`` at the four corners, and testpath at
typ, slow_hot and fast_cold with ``--at temp=25 --at vdd=1.2``. ``make
plots`` draws the curves from those records alone.
