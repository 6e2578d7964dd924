Design review
=============

The plan of the LNA was reviewed against its specification before design work
started. Each finding below was worked as a concrete case, and the plan was
changed where the case held. No limit was eased. The last column says whether the
test or run that covers a finding exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - O1
     - One M1 instance with rfmode = 1 carries the RF card's 40 ohm gate
       resistance, adding about 0.8 to F; with rfmode = 0 the tables and
       benches disagree.
     - high
     - M1 and M2 use rfmode = 1 in the tables, the search and the benches. M1
       is at least 16 repeated instances. The NF budget has a gate-resistance
       line.
     - rf bench at typ and slow_hot with the noise shares; a test that the
       tables and the rf bench use the same rfmode.
     - yes
   * - O2
     - A mux shunt grounds the detector output through the settle count, and
       sel_pad and test_ready rise together, so the pad is read about 400 ns
       too early.
     - high
     - T-switch with the shunt on its middle node, and a pad count between
       sel_pad and test_ready.
     - top_test prints ready_error_mv under the project row top_ready_error
       (at most 0.4 mV at every corner).
     - yes
   * - O3
     - The search tunes the drain without the buffer input or the wiring, so
       the output peak moves to 6.2 GHz and S21 drops 1.2 dB.
     - medium
     - The two-port of the search includes the buffer's input admittance in
       both states and the drain wiring.
     - rf bench prints S21 in receive and test mode; tests/test_agreement.py
       holds the search's S21 and S22 to the rf bench within 0.5 dB at typ.
     - yes
   * - O4
     - With one detector output the pad carries a diode voltage that drifts
       over 100 mV with temperature.
     - medium
     - Detector and replica currents are mirrored and subtracted into a load
       returned to a bias level.
     - testpath prints offset_mv beside rise_mv for every sample and corner.
     - yes
   * - L1
     - test_mode held high through reset or power-down lets the settle count
       end before the bias has started.
     - high
     - A wake count after pd_core falls, before the settle count.
     - Sequence test with test_mode high through reset and power-down
       (tests/test_ctrl.py); the self-checking ctrl bench is not built yet.
     - partly
   * - L2
     - Ld at its 0.5 nH clamp leaves no positive Cout, so the match solve gives
       NaN and a NaN firefly never moves.
     - high
     - Infeasible candidates get a finite penalty from their residual
       mismatch, and a non-finite cost stops the search.
     - Search tests at Ld = 0.5 and 5 nH with W2 = 300 um, and a NaN case that
       must fail.
     - yes
   * - L3
     - With the source noise taken at the bench temperature, a 6 dB attenuator
       reads 6.00 dB at every corner while the LNA's NF reads 0.5 dB low at
       slow_hot.
     - high
     - F = 1 + N_added / N_source with the source at 290 K and the bench
       temperature read from the run.
     - The attenuator at -40, 27 and 85 C must read 5.31, 6.11 and 6.70 dB
       within 0.02 dB.
     - yes
   * - L4
     - A start-up device that never fires on a slow ramp leaves the core at
       leakage, and a settle measure against its own final value passes.
     - high
     - Settling is measured against a forced-start run at the same corner, and
       a reference that never starts prints 1e6 ns.
     - startup bench; the planted fault that removes the start-up device is
       not built yet.
     - partly
   * - L5
     - The kit's bondpad subcircuit is empty in ngspice, so the benches see no
       pad capacitance.
     - medium
     - 0.2 pF of pad is typed into the benches beside the 2 pF probe and
       10 Mohm.
     - testpath and top_test carry the pad load.
     - yes
   * - B1
     - One top-level transient of about 1 us with the tone on needs 19 to 50
       minutes.
     - high
     - The top bench is split into top_rx and top_test, the logic runs in
       Icarus through d_cosim, and start-up runs on lna_rf alone.
     - CPU time of each bench in the README's bench table.
     - yes
   * - B2
     - All runs with fault reruns and the analog configurations take 45 to 55
       minutes of CI.
     - medium
     - Faults aim at short benches and CI prints the wall time of each stage.
     - .ci/run prints the wall time of every stage.
     - yes
   * - B3
     - Lg near 4.7 nH with Q = 10 loses 1.4 to 1.7 dB of NF against the
       0.8 dB budgeted.
     - medium
     - Input Q near 1.3, and every resistive and channel term scaled by T/290
       at slow_hot.
     - rf bench noise shares at slow_hot; a search test of w Lg / (Q Rs)
       against the two-port.
     - yes
   * - B4
     - At fast_cold with S21 near 24 dB, S12 of -30 dB allows K below 1.
     - medium
     - The search penalises K < 1.2 and abs(delta) >= 1 from 0.1 to 20 GHz with
       the fast_cold tables.
     - Rollett rows at every corner; a test of the search's K on a two-port of
       known K.
     - yes
   * - B5
     - rppd spreads 234 to 286 ohm per square with 170 ppm/K, so a constant-gm
       bias moves gm by +12 % at fast_cold and -10 % at slow_hot.
     - medium
     - The gm budget is +13 / -11 %, carried into the S21, NF and K lines.
     - rf bench at fast_cold and slow_hot; startup prints the core current at
       every corner.
     - yes

Second review
-------------

A second reading of the plan raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The extracted netlist holds capacitance only, so the series resistance
       of the drawn input, source and drain wiring never reaches the NF row.
       Three ohms ahead of M1 at slow_hot take a 3.90 dB part to 4.03 dB.
     - high
     - The wire and via resistance of the input, source and drain paths is to
       be computed from the drawn geometry and placed in series at the core's
       ports in lna_rf for the extracted rf runs.
     - Not built yet, because no block is drawn. It stands in signoff/pending.
     - no
   * - R2
     - pd rises and clk stops in the same cycle. pd must pass the two-flop
       synchroniser, so pd_core stays low and the core keeps drawing about
       5 mA through the sleep.
     - medium
     - The port table and the datasheet state that clk must run for 4 rising
       edges after pd rises (two synchroniser flops, the sequencer and the
       break-before-make step of the test path).
     - The sequence test stops counting after 4 edges and requires everything
       off (tests/test_ctrl.py). The self-checking ctrl bench is not built yet.
     - yes
