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
     - The ctrl bench (row ctrl_bench) holds test_mode high through reset and
       through power-down and compares every output with its reference
       model, on the RTL and on the gate netlist; tests/test_ctrl.py runs the
       sequence test as well. The bias start that the wake count covers is
       measured by startup (328 ns at slow_cold against 417 ns); top_test
       enters test mode from receive and not from power-down.
     - yes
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
     - startup bench; the planted fault tests/faults/no_startup.patch removes
       the start-up device and is caught by startup_pd, where pd_settle_ns
       reads 1e6.
     - yes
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
     - The wire and via resistance of the input, source and drain paths is
       computed from the drawn core (spice/lna_core_wiring.sp, doc/layout.rst)
       and placed in series at the core's ports in lna_rf for the runs of
       signoff/lna.toml, which use the extracted core.
     - rf and every other bench of signoff/lna.toml with the core extracted;
       tests/test_core_wiring.py holds the file to its generator.
     - yes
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

Review of the first cut and of the revised plan
-----------------------------------------------

The landed schematic was read and run at the four locked corners and at
crossings of the specification's ranges, and the revised plan was read against
it. The cases below held, and each led to a change in the circuit, the benches
or the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - C1
     - The match had no room for the RF pin. 100 fF at rfin gave S11 of
       -7.5 dB at ss, -40 C, 1.08 V with bcs passives.
     - high
     - lna_rf carries the pin at rfin ahead of Lg: the kit's diodevdd_2kv and
       diodevss_2kv and 48.1 fF of pad computed from the kit's layer stack.
       The characteriser runs the diodes at every corner, the two-port carries
       the pin, and the search re-centred the match on it.
     - rf at the locked corners and over the crossings grid with the pin;
       tests/test_search.py checks the diodes' capacitance against their model
       cards and the pad in lna_rf against the two-port; the agreement test
       holds the search to the rf bench.
     - yes
   * - C2
     - S21's margin rested on a 15 fF drain wire guess. 30 fF more cost
       0.9 dB at slow_hot.
     - high
     - doc/floorplan.rst places the blocks and gives every net between them
       its length, width, layer, capacitance and series resistance from the
       kit's figures. lna_rf and the two-port take them from lna/floorplan.py,
       and the search floors S21 at slow_hot.
     - tests/test_floorplan.py holds lna_rf to the floorplan. Every bench of
       signoff/lna.toml runs with all five blocks extracted in CI, and each
       block signs off on its own configuration.
     - yes
   * - C3
     - Extracted fingers each carry their own gate resistance in parallel, so
       the extracted NF reads better than the drawn circuit.
     - medium
     - The drawn gate resistance of M1 (poly, contacts, strap, vias and bus)
       is computed from the layout and added in series at the input in lna_rf.
       M2's is put back inside the extracted core, between its gates and
       Cvcas (finding E4).
     - rf prints rg_share, drawn_gate_share and gate_share. At typ with the
       core extracted M1's gate carries 3.7 % of the output noise against
       4.2 % on the schematic, and NF is 2.03 dB against 2.04 dB.
     - yes
   * - C4
     - At 1.08 V the reference cascode xmxb left saturation at slow_hot, and
       xm2r was in triode at typ, so m3d did not follow M1's drain.
     - medium
     - Narrower cascodes and a wider PMOS mirror unit keep xmxb saturated. m2r
       drives a node of its own, closed to gate_bias through a level shift, so
       it stays saturated at 1.08 V at every corner.
     - startup prints core_ma at every corner; core_ma at 1.08, 1.20 and
       1.32 V at slow_cold and at ff, 85 C is recorded in doc/failures.rst.
       m2r is still in triode at 1.32 V at ff, 85 C and at fast_cold.
     - partly
   * - C5
     - The detector's output mirror sat 6 mV from triode at ff, 85 C, 1.08 V,
       where a negative-offset sample pushed it over.
     - medium
     - The output mirror runs at W/L 8 with l = 1 um, which leaves it 38 mV
       of headroom there in the worst sample.
     - testpath with 8 samples at ff, 85 C, 1.08 V in the crossings run.
     - yes
   * - C6
     - The startup bench forced the reference on with an ideal current into
       xbias.nb.
     - low
     - A kit NMOS driven through a kit buffer pulls nb down for 100 ns.
     - startup bench.
     - yes
   * - C7
     - The analytical noise factor leaves out the Q = 10 loss of Lg, the gate
       resistance and Cgd through the Miller effect, and ranks the fixed
       sample with Spearman 0.14.
     - low
     - The closed form carries the series losses and wiring, both gate
       resistances, Cgd and the cascode node, and takes the input loop as
       drawn. The sample is matched again with the RF pin.
     - test_analytical_ranking in tests/test_search.py, Spearman 0.95
       against 0.8.
     - yes
   * - C8
     - The test path tapped the drain, so a part with a bad output match read
       good on the pad.
     - high
     - lna_buf taps rfout after Cout, AC-coupled, and the detector works in
       its square-law region without a divider. The two-port carries the
       buffer's input at rfout from a characterisation run at every corner.
     - testpath at every corner with 8 samples; the crossings run has a copy
       of lna_core with Cout 30 % small, whose pad rise must fall.
     - yes
   * - C9
     - Extraction gives one device per finger with pre_layout = 0, which has
       less gate capacitance, and S11 failed at slow_hot on that form.
     - high
     - scripts/finger_split.py types out spice/lna_core_fingers.sp in that
       form with the floorplan's gate wiring. The characteriser holds the
       finger form too, and the search centres S11 on both forms.
     - rf on both forms at the locked corners and over the crossings grid;
       the agreement test holds the search's finger-form S21 and S11 to the rf
       bench on the copy. The drawn core was extracted and run at typ and
       slow_hot first, S11 read -11.0 and -12.1 dB, and Lg and Ld were
       re-centred 6 and 7 % down (doc/layout.rst), and 7 and 8 % down after
       the last resize. The drawn design with every block extracted was run
       over the crossings grid as well (worst S11 -11.00 dB, doc/crossings.rst).
     - yes
   * - C10
     - The worst S11 of the grid sat at ss, 85 C, 1.08 V with bcs passives,
       which no locked corner covers.
     - medium
     - make crossings runs rf over the 24 combinations on both forms, and
       startup and testpath at the named crossings. signoff/crossings.toml
       keeps ss, 85 C, 1.08 V, bcs as a corner with rows on rf and startup at
       the specification's limits.
     - signoff run on signoff/crossings.toml in CI; doc/crossings.rst.
     - yes
   * - C11
     - Extracted fingers make the benches about three times slower, and
       top_test would pass its 30-minute run limit.
     - high
     - Every bench was timed at slow_cold on the finger-split core. top_test
       now starts its tone just before pd_test falls and reads the -30 dBm
       level earlier. The drawn blocks run from their extraction with equal
       parallel fingers joined by m (scripts/merge_fingers.py), which gives the
       kit's cards the same currents and the same threshold spread. The cards
       draw width and length offsets once an instance, so a merged device
       shares one such draw. The minutes follow the extracted times.
     - README bench table with the extracted CPU times;
       tests/test_merge_fingers.py; .ci/run prints each stage's wall time.
     - yes
   * - C12
     - The planned model fault (the buffer tap) moves S21 by under 0.3 dB,
       below model_s21's 0.5 dB.
     - medium
     - Choose an assembly-level slip that moves S21 by at least 1 dB at every
       corner. The pad and both ESD diodes wired to the core side of Lg move
       S21 by 2.2 to 2.6 dB.
     - The fault tests/faults/pad_on_core_input.patch in signoff/lna.toml,
       caught by model_s21 (2.03 to 2.25 dB at the four locked corners).
     - yes

Review of the drawn blocks
--------------------------

The drawn blocks were read against the plan once every block was extracted,
and each case below was run on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - The constant-gm pair of single 0.6 um fingers puts its threshold
       mismatch straight into the core current. One of 8 extracted samples at
       slow_hot ran the core at 2.25 mA and read S21 of 11.66 dB, and 32
       schematic samples spread S21 with a sigma of 0.48 dB. The S21 row runs
       without mismatch and did not show it.
     - high
     - The reference is four times larger in every part, which keeps its
       operating point (sigma 0.25 dB on the schematic). The bias budget grows
       by 0.12 mA.
     - testpath at every corner with 8 samples, whose rise follows the gain;
       rf with 8 samples at slow_hot recorded in doc/failures.rst.
     - yes
   * - D2
     - The wiring of the drawn buffer and detector takes about 30 % of the
       test rise, and the least rise at slow_hot fell to 2.99 mV.
     - high
     - The detector's output mirrors are twelve times the diode instead of
       eight. The buffer's gain budget of 0.6 stays missed at 0.586 (slow_hot),
       and the detector carries the margin.
     - testpath at every corner with 8 samples on the extracted blocks;
       lna_buf's own gain row, listed in signoff/pending.
     - yes
   * - D3
     - With the drawn buffer, Rollett K in test mode is 0.18 at 20 GHz.
     - medium
     - A 230 ohm gate stopper ahead of the buffer's coupling capacitor.
     - rf prints k_min_test at every corner.
     - yes
   * - D4
     - Any change to the bias, the buffer or the detector moves the firefly
       search, because the tables carry the core current and the buffer's
       admittance.
     - medium
     - The three changes above went in with one search pass, and the core,
       M3 and m2r were drawn again at its sizes.
     - tests/test_search.py rebuilds the committed result byte for byte from
       tables built in CI.
     - yes


Review of the drawn design
--------------------------

The extracted netlists were read against the specification and run, and the
noise, the linearity and the finger forms were measured term by term. E5
belongs to the control logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - E1
     - The constant-gm reference is not in saturation. mnb has Vds 152 mV
       against a Vdsat of 172 mV at typ and 123 against 195 mV at ff, 85 C,
       1.08 V, where mna is in triode too, and m2r is in triode at fast_cold.
       gm of M1 then does not follow 1/rref.
     - medium
     - The reference cascodes take their gate from a bias of their own (vcn),
       and the level shift of the M2 replica follows the supply.
     - bias_dc prints the saturation margin of mna, mnb, xmxa, xmxb and m2r,
       and signoff/lna_bias.toml holds each to 50 mV at five corners,
       ff, 85 C, 1.08 V among them. The gm spread of M1 is measured by
       benches/gm_m1.sp and recorded in the README. It is still over its
       budget and stands in signoff/pending.
     - yes
   * - E2
     - The replica does not cancel the detector's offset. With no mismatch
       the pad rests 46.9 mV above its rest level at ss, 25 C, 1.2 V, because
       the two 1:12 output mirrors run at unequal Vds.
     - high
     - Balanced output and rest branches, each a PMOS source against an NMOS
       copy of its diode into the same divider, so every pair sits at equal
       Vds with no tone.
     - The project row test_offset holds testpath's offset_mv within +-5 mV at
       every corner without mismatch. The spread over the 8 samples is in the
       README. lna_det.toml holds det_step's offset to the same band.
     - yes
   * - E3
     - The detector is a common-source squarer, not the diode-connected
       envelope detector of the specification.
     - high
     - lna_det is redesigned around a diode-connected detector, its gate
       returned to its own drain and the buffer's swing coupled in, with an
       identical replica at the same current. It is drawn again with the
       pair and replica interleaved between dummies.
     - The netlist read against the specification. testpath at every corner
       with 8 samples and det_step in signoff/lna_det.toml, both on the
       extracted block.
     - yes
   * - E4
     - M2's drawn gate resistance (2.93 ohm) is put back nowhere, and NF at
       typ reads 2.048 dB where the drawn circuit gives 2.065 dB.
     - low
     - scripts/split_gate.py moves the M2 gates of the extracted core onto a
       net of their own and puts the drawn resistance between it and Cvcas.
     - rf prints gate_m1_share and gate_m2_share at every corner;
       tests/test_split_gate.py.
     - yes
   * - E5
     - Power-down needs a running clock, so a host that stops clk with pd
       leaves the core on and, in test mode, the pad connected.
     - low
     - pd clears every register of lna_ctrl at once. pd_core rises and
       sel_pad and test_ready fall without the clock, and the clear of the
       pd_test flop waits for sel_pad and test_ready to be low. The release
       passes the two-flop synchroniser and the wake count.
     - The ctrl bench (row ctrl_bench) raises pd in every state of the
       sequence with the clock running, stopped low and stopped high, counts
       every instant at which pd_test is high while sel_pad or test_ready is
       not low, and releases pd before the clock restarts. The planted fault
       tests/faults/ctrl_pad_after_detector.patch reverses the order and
       must fail ctrl_bench.
     - yes
   * - E6
     - The extracted core runs as one device a finger, where the RF card
       keeps its gate and substrate terms once a device, and Lg and Ld were
       centred on that form alone.
     - medium
     - scripts/regroup_fingers.py regroups the extracted fingers into the
       drawn units, Lg and Ld are centred between the two forms, and every rf
       row is held on both.
     - signoff/lna.toml holds the extracted form at the four locked corners,
       signoff/crossings.toml at the kept crossing, and
       signoff/lna_regrouped.toml the regrouped form at all five, in CI.
       doc/crossings.rst records the centring.
     - yes
   * - E7
     - A host feeds vdd through an undecoupled supply inductance. Ld returns
       through vdd, so S21 and Rollett K fall, and no document named the
       condition.
     - medium
     - The datasheet asks for vdd at AC ground.
     - None, a host condition.
     - n/a
