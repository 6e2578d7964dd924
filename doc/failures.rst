Design failures
===============

Each failure met while designing the LNA, with its cause and the fix. Figures are
from schematic runs at the corner named.

Core and bias
-------------

- **pi in lna_rf.** ngspice has no ``pi`` in ``.param`` expressions, so lna_rf
  stopped with a fatal error. The number 6.283185307 now stands for 2 pi.
- **Long-channel reference.** A beta multiplier built from l = 1 um devices left
  gm of M1 23 % low at slow_cold, because it held the long device's gm and not
  M1's. The reference pair now uses l = 0.13 um fingers at M1's current density.
- **Supply sensitivity.** Without cascodes the short-channel reference moved 19 %
  between 1.08 and 1.32 V through DIBL of the 4x device. Cascodes gated from nref
  bring the supply share of the gm spread to -3.1 / +2.4 %.
- **M3 drain voltage.** The M3 diode sat at 0.72 V against M1's 0.40 V drain, so
  the mirror ratio was 8.4 and the core drew 5.9 mA. A one-tenth copy of M2 in
  the M3 branch makes M3's drain follow M1's.
- **Cascode gate decoupling.** 1.35 pF on vcas (18 ohm at 6.5 GHz against 1/gm of
  M2 near 25 ohm) cost 0.9 dB of S21. It is now 5.4 pF.
- **Start-up into nref.** A start-up device that pulled nb into nref stalled with
  nref at 0.33 V, so the reference never started after the release of pd and
  took 1.65 us after the supply ramp. It now pulls nb to vss.
- **Start-up trip point.** With the sense trip at 1 % of the reference current,
  the reference took 820 ns to recover from a low-current state. A narrow copy
  of the 1x device keeps the start-up on until 14 to 29 % of the current.
- **Mirror gate capacitance.** An l = 2 um PMOS mirror put 7 pF on nb, and the
  release of pd took 268 ns at typ and 301 ns at ss, -40 C, 1.32 V. With
  l = 1 um (1.8 pF) it takes 168 ns for 0.6 % more gm spread.
- **Bias current.** With 25 uA reference branches the bias drew 0.598 mA at
  fast_cold, at its 0.6 mA budget. The branches now carry 20 uA (0.593 mA).
- **gm spread, open.** gm of M1 moves +16.7 / -15.1 % over the corners against
  the budget of +13 / -11 %. The rppd corner alone gives +9.1 / -7.8 %, and an
  ideal supply-independent reference would still give +13.3 / -12.2 %. Every
  specification row on the rf bench is met with this spread, and the item stays
  in signoff/pending.
- **Cascode stack at 1.08 V.** The PMOS mirror's vsg of about 0.6 V and the
  40 um cascodes in weak inversion left xmxb in triode at slow_hot (Vds 81 mV
  against Vdsat 144 mV). 4 um cascodes and a 7 um / 1.25 um mirror unit
  (vsg near 0.5 V) give xmxb 107 to 208 mV over its Vdsat at 1.08 V at every
  corner, read from the operating point of lna_rf.
- **M2 replica in triode.** With its drain on gate_bias, m2r saw only 0.15 V
  at ff, 85 C, 1.08 V, below the Vdsat of an M2 unit. m2r now drives d2r,
  which a 27 kohm rppd and a quarter vbn unit shift down to gate_bias. It
  keeps 66 mV or more over Vdsat at 1.08 V at every corner, but is still in
  triode at 1.32 V at ff, 85 C and at fast_cold, where m3d sits 36 to 65 mV
  below M1's drain.
- **Supply dependence, open.** The core current still rises 8.9 % at
  slow_cold (3.458, 3.631 and 3.765 mA at 1.08, 1.20 and 1.32 V) and 7.5 %
  at ff, 85 C (4.702, 4.881 and 5.055 mA), from the channel-length modulation
  of the PMOS mirror (startup bench with --at vdd).
- **Start-up with the wider mirror.** An 8 um / 1.5 um unit took 327 ns to
  start at slow_hot because of the gate area on nb. The 7 um / 1.25 um unit
  takes 248 ns there, and 303 to 311 ns at slow_cold at 1.20 and 1.32 V,
  over the 300 ns target and well inside the 1 us limit.
- **Bias current, open.** Outside the core the bias and the powered-down test
  path drew 0.616 mA at fast_cold, 1.32 V, over the 0.6 mA budget. With the
  reference four times larger for its mismatch they draw 0.756 mA there
  (lna_rf on the schematic in receive mode, supply current less the current
  in Ld). The mismatch spread of the gain was judged worth the 0.14 mA.
- **Reference out of saturation.** With the cascodes gated from nref, na and
  nbd sat near 0.25 V and rs at 0.11 V, so mnb on the extracted bias had Vds
  of 152 mV against a vdsat of 172 mV at typ, and mna was in triode at ff,
  85 C, 1.08 V. gm of M1 then no longer followed 1/rref. The cascodes now take
  vcn from xmc, one cascode finger lifted by 36 kohm of rppd at 10 uA, and are
  eight 4 um fingers at l = 0.5 um in weak inversion, because nb leaves only
  about 0.58 V for mnb, rref and xmxb at slow_hot. The drop across rrc follows
  rs, and every reference device keeps 58 mV or more over its vdsat (bias_dc,
  ``signoff run signoff/lna_bias.toml -j 1`` on fa0410f, extracted).
- **Long-channel cascode bias.** A long-channel diode for vcn in place of the
  lifted finger (1 um by 8 um at 10 uA) moved nbd by about 170 mV over the
  corners and left xmxb in triode at slow_hot and at ff, 85 C, 1.08 V, with
  margins of -97 and -90 mV (bias_dc on the schematic at the five corners of
  lna_bias.toml, working copy of e50cb15). Its threshold and overdrive do not
  follow rs as the drop across rrc does.
- **Cascode headroom under mismatch, open.** The drop across rrc follows the
  reference current, which moves about 6 % (one sigma) with the pair's
  mismatch, so vcn moves with a sigma of 32 mV while nb stays put. Over 8
  fixed-seed samples xmxb keeps 9.0 to 100 mV over its vdsat at slow_hot and
  mnb 46 to 81 mV at slow_cold (``signoff sim signoff/lna_bias.toml bias_dc
  --corner slow_hot --samples 8``, the same at slow_cold, extracted, on
  e50cb15). Every sample stays saturated. The bench's copies draw their own
  mismatch, which these margins carry too.
- **M2 replica at 1.32 V.** With the new cascodes, the fixed 5 uA shift across
  a 27 kohm rppd still left m2r 19 mV into triode at fast_cold, where m3d
  follows the 1.32 V on vcas (bias_dc on the schematic, fast_cold, on a working
  copy ahead of a8c6969). A shift large enough there would have left too little
  vsd for xmp3 at 1.08 V. The shift current now grows with vdd, about 3 uA at
  slow_cold and 12 uA at fast_cold, and m2r keeps 101 mV or more (same run as
  above).
- **Shift current not returned.** A first supply-tracking branch of rhigh and
  two stacked NMOS diodes from vcas, with no PMOS return, took its current out
  of m3. The core current fell to 4.61 mA at typ and 5.20 mA at fast_cold
  with rv of 12 um, and with rv of 20 um m2r kept only 58 mV at fast_cold
  (bias_dc on the schematic at the five corners, working copy ahead of
  a8c6969). The branch now has a PMOS diode, xmpv, and its copy xmpr returns
  the same current into d2r.
- **Head riser of rsh.** The first placement of the new rhigh put the
  gate_bias head of rsh 0.15 um from an rs riser on Metal2, and the script's
  spacing check stopped it. rsh and rv now lie where the risers below end
  under their own tracks.
- **gm spread, still open.** With the reference saturated, gm of the M1 array
  at its operating point in lna_rf, with every block extracted, reads 39.47 mS
  at typ, 33.98 mS at slow_hot (-13.9 %), 35.05 mS at slow_cold (-11.2 %),
  45.48 mS at fast_cold (+15.2 %) and 38.57 mS at ff, 85 C, 1.08 V with typical
  passives (-2.3 %), from ``signoff sim benches/gm_m1.toml gm_m1 --corner
  CORNER`` on the circuit of fa0410f. That is +15.2 / -13.9 %
  against +13 / -11 %, down from +16.7 / -14.7 %. On the redrawn core of
  90fc506 the same run reads 38.89, 33.43, 34.51, 44.82 and 37.99 mS, which is
  +15.2 / -14.0 %. The rppd corner accounts for
  +9.1 / -7.8 % (entry above), and the rest is the reference's gm times rref
  moving with the inversion level over process and temperature.
- **Bias current, still open.** The cascode bias (10 uA) and the level shift's
  branch (about 24 uA at fast_cold) raise the bias and the powered-down test
  path to 0.781 mA at fast_cold, 1.32 V, on the schematic and on the extracted
  blocks alike (bias_ma of the same gm_m1 run, supply current less the
  current in Ld). m3's branch alone carries about 0.50 mA there. Halving it would
  need half an M2 unit for m2r, which would then no longer copy the core's
  unit, so the 0.6 mA budget is not met.

RF pin and match
----------------

- **Pin in the match.** With the pin at rfin (48.1 fF of pad and about 54 fF of
  ESD junction at typ) the landed sizes gave S11 of -8.6 dB at typ and
  -8.3 dB at slow_hot. The search was rerun with the pin in the two-port.
- **Extracted form.** One device per finger with pre_layout = 0 has about
  30 % less gate-drain capacitance than the schematic card. On the
  finger-split copy the landed sizes read S11 of -6.9 dB at typ. The
  characteriser now holds that form, and the search centres S11 on both
  forms, at -12 dB on the copy and about -16 dB on the schematic at typ.
- **Detuned output match.** The floorplan's drain wire is 2.8 fF against the
  15 fF guess, and rfout gained 11 fF of wire and 14 fF of buffer input, so
  S22 fell from -10.9 to -7.7 dB at typ until the search carried both.
- **S21 at slow_hot.** A constant-gm model of the bias predicted 14.4 dB at
  slow_hot where the bench read 13.8 dB, because the core current falls to
  4.0 mA there. The characteriser now runs lna_bias at every corner and the
  two-port biases each corner at that current. The search's floor of 14.5 dB
  at slow_hot carries the two-port's 0.3 to 0.45 dB lead over the rf bench.
- **Operating point at slow_cold.** For some core sizes and wire nodes the
  receive-mode operating point of lna_rf at slow_cold failed its gmin, source
  and transient steps (trouble at rfout and d2r). On one deck of the
  finger-split core the same run failed in about half of repeated tries, and
  never with the ESD diodes taken out. rshunt = 1e12 made the operating point
  converge, but the cold transients of top_rx and top_test then stopped at
  10 ps on the ESD diodes. The benches run with gmin = 1e-11 and 300 DC
  iterations, which converged in 8 of 8 tries of that deck and let the cold
  top_rx and top_test runs finish.
- **Flat cost near the optimum.** A 0.03 fF change in the buffer's input moved
  the search from W2 = 86 um to 95 um at nearly the same cost. The committed
  sizes are rebuilt from the tables byte for byte. Because M3 and m2r copy the
  units that the search sizes, the corner current ratios are rounded to 1 %
  so that the sizes and the tables stay consistent.
- **M2's gate resistance put back nowhere.** Cvcas grounds M2's gates inside
  lna_core, so lna_rf could not put back their drawn 2.93 ohm and the
  extracted NF read low. The extracted core now has the M2 gates on a net of
  their own, joined to the plate through that resistance
  (``scripts/split_gate.py``). At typ NF went from 2.048 to 2.065 dB and S11
  from -12.34 to -11.98 dB (``signoff sim signoff/lna.toml rf --corner typ``,
  extracted, on 8cd1ffc with Lg and Ld at 2.200 and 2.700 nH).
- **Resistor value as an expression.** The first split wrote the resistor as
  ``{max(rdrawn_gate_m2, 1e-6)}``, and the same command, run before bb6be91,
  stopped with "cannot read the value", because signoff reads every resistor
  and capacitor of a given extraction. The script now writes the number from
  ``spice/lna_core_wiring.sp`` and fails when it is missing or not positive.
- **Match off on the drawn units.** With Lg and Ld centred on the extraction
  alone (2.200 and 2.700 nH), the core regrouped into its drawn units read a
  worst S11 of -8.44 dB at ss, 85 C, 1.08 V with bcs passives and -9.16 dB at
  fast_cold, against the budget of -9.5 dB (``signoff sim
  signoff/lna_regrouped.toml rf``, extracted, on faee623). Lg and Ld are now
  2.340 and 2.720 nH, centred between the two forms, with about 0.1 dB to the
  budget on S21 at slow_hot and on S11 at that crossing, the most that any of
  the 16 pairs tried gave (doc/crossings.rst).

Layout
------

Every item below was met while drawing the five blocks and signing them off
on their own (``signoff run signoff/lna_core.toml -j 1``, and the same for
the other four).

- **Odd finger count in a finger row.** The finger row's Metal2 drain bar ran
  from the first drain strip to the last strip but one. With the five fingers of
  M2 and of the bias's replica the last strip is a drain, so it stopped 0.195 um
  short of the bar, which left that finger's drain open and broke the Metal2
  spacing. Both blocks first drew a patch over the last column. The bar now
  ends at the last drain strip for any finger count, and the patches are gone.
- **Cuts off the grid.** Via arrays centred in their boxes landed between the
  5 nm grid points, and the deck reported every cut level as off the grid, with
  V2.a to V4.a, TV1.a and TV2.a widths and TV1.b and TV2.b spaces from the
  rounding. The arrays and boxes of the core are now snapped to the 5 nm grid.
- **Port without a label.** Extraction stopped because the drain port had its
  TopMetal2 drawn but no label. Every port now goes through the labelled-port
  call.
- **pSD notch between tie strips.** ptap1 strips 0.3 um apart left their pSD
  0.24 um apart, under the 0.31 um of pSD.b. The strips of the ring are now
  0.5 um apart.
- **Servo of the gain bench.** An unbounded servo on gate_bias settled at
  -27 V, with the 7 mA of the core flowing through M1's gate, and S21 read
  -4.5 dB. The servo is bounded to 0.25 to 0.85 V, and holds the core within
  1 % of 4.5 mA at every corner.
- **Gate coupling to mid.** With the M1 gate bus stacked from Metal2 to Metal5
  0.31 um beside the Metal3 mid line, the gate carried 25 fF to mid and 25 fF
  to src, and the extracted rf bench read S21 of 14.18 dB at typ and 12.95 dB
  at slow_hot with the schematic's Lg and Ld. The bus is now Metal4 and Metal5
  only, 0.55 um above the mid line and lifted at each pad, and the TopMetal1
  source plate covers only the source rails. That gives 9.5 fF to mid, 18 fF
  to src, and 14.82 and 13.59 dB.
- **Overlapping Via4 arrays.** The gate spine and the gate trunk each drew a
  Via4 array where they overlap, and the merged cuts failed V4.a, V4.b and
  M5.c1. The spine now has no cuts of its own, because the trunk's and the
  buses' arrays join its two metals.
- **Gate lift beside the mid spine.** The 1.2 um Metal3 gate lifts at the row
  ends came 0.07 um from the Metal3 mid spines (M3.b). The spines moved out
  by 0.4 um.
- **Strip drops across the switch block.** The first lna_tmux script passed a
  strip's (x0, x1) pair where the box call takes a corner, so each drop from a
  source strip to its rail became a Metal1 sheet over most of the block.
  ``python3 -m lna.rules`` caught it as a 0.13 um space to the wide vss strap
  (M1.e and M1.f). The drops now take the strip's ends one by one.
- **Gate landing of xn2 (M1.d).** The 0.29 um square Metal1 landing of the
  Via1 on xn2's 0.26 um gate strap held 0.084 um2 against the 0.09 um2 minimum.
  The landing is 0.4 um wide and 0.29 um tall.
- **Narrow fingers in the switch.** With xn1 drawn as eight 2.5 um fingers in
  place of the schematic's two 10 um ones, the extracted on-resistance at
  slow_cold rose from 0.968 to 0.999 kohm at 0.3 V and from 1.871 to
  1.950 kohm at 0.38 V, close to the 2 kohm that the detector's range allows.
  The schematic with ng = 8 gives the same figures, so the rise is the model's
  narrow-channel effect and not the wiring. xp1 split into 2.5 um fingers moves
  nothing. xn1 is now four 5 um fingers, which gives 0.983 and 1.908 kohm.
- **Source bar across xhead.** In lna_det the source bar of the second PMOS
  row ran from the left vdd link across the 5 um fingers of xhead in the first
  row, and LVS found top joined to vdd. The bar now starts after xhead and
  reaches the vdd strap at its right end.
- **Resistor blocks too close.** The two rhigh gate returns lay 0.30 um apart
  (EXTB.b, 0.31 um), and the two rppd of the divider 0.40 um apart (Sal.b,
  0.42 um). They are 0.6 and 0.5 um apart now.
- **Minimum area of stacked pads.** Via1 to Via3 stacked at one point left
  0.29 um square Metal2 and Metal3 pads (M2.d and M3.d, 0.144 um2), and so did
  a gate whose via sat on its own track. Stacked pads are 0.38 by 0.40 um, and
  a riser is at least 0.52 um long.
- **Mirror diodes split into narrow fingers.** xpd1, xpr1 and xpr2 were first
  drawn as two 2 um fingers each, to share the rows of xpd2's 2 um fingers.
  LVS merges them, but the kit's model shifts the threshold with the finger
  width, so the detector mirror's ratio moved and the no-tone offset of the
  extracted block fell from 31.28 to 17.67 mV at tt. They are single 4 um
  fingers as in the schematic now, and the extracted offset equals the
  schematic's within 0.01 mV at every corner.
- **Rise lost on the detector gate.** The first drawing of lna_det put 15 fF
  of wiring on gdet, mostly a 25 um Metal4 trunk 0.4 um beside vbn and grep,
  and the rise of det_step fell from 19.22 mV (schematic) to 15.10 mV at tt.
  The gates now reach cin's plate on a trunk of their own with free tracks
  beside it, which leaves 11.2 fF and 16.53 mV. By the kit's Metal5 figures
  cin's own bottom plate is about 2 fF of it. An intermediate drawing read
  16.37 mV with 12.0 fF on gdet and 19.53 mV with those capacitors removed
  from its extracted netlist, so each fF costs about 1.3 % of the rise. The
  remaining loss, 13 to 16 % over the three corners, stays.
- **Test rise with the drawn detector.** With lna_det extracted in
  lna_rf, the testpath rise at slow_hot reads 3.76 to 10.01 mV over the 8
  samples, and sample 1 is below the 4 mV row. With lna_det from its
  schematic the same run reads 4.53 to 11.96 mV. At typ the drawn block reads
  8.00 to 19.80 mV against 9.31 to 23.23 mV. The drawn block's devices add to
  the mismatch draws, so a sample number is not the same draw in both runs.
  The loss is the gdet wiring above. It is closed by the detector's mirror of
  twelve (below).
- **Metal2 between stacked cuts in lna_buf (M2.d).** Where a Via1 and a Via2
  were stacked on the tail's source bars and the follower's source bar, the
  Metal2 between them was a 0.29 um square, 0.084 um2 against the 0.144 um2
  minimum. The Metal2 there is now 0.52 um long.
- **Short drain bar in lna_buf.** With rows of 12 and 10 fingers, the Metal3
  bar of the shorter row ended 0.05 um short of the out column, and LVS found
  that row's drains on a net of their own. Each row's bar now runs to the
  column.
- **Buffer gain on extraction, open.** The first drawing of lna_buf read a
  gain of 0.574 at slow_hot on the extracted netlist (buf_gain), against 0.628
  on the schematic. With every wiring capacitor taken out of the extracted
  netlist it read 0.625, so the per-finger devices cost 0.003 and the wiring
  the rest: 12.8 fF on out (4.5 fF to vbn, 3.6 fF to vss, 2.4 fF to vdd and
  2.2 fF to src) and 4.1 fF from the gate to vss and vdd, of which about
  2 fF is the MIM's Metal5 bottom plate. The drains of the tail and of the follower are now
  joined on a Metal3 bar across the fingers and on narrow strips, away from
  their gate straps, and the tail is drawn as rows of 12 and 10 fingers so
  that every drain strip is shared as in the ng = 22 card. That gives 0.581
  at slow_hot, 0.602 at tt and 0.613 at fast_cold, and the block's row
  (0.61 to 0.68) is met at fast_cold alone. Of the 10.7 fF left on out, 6.6 fF
  belongs to the tail's rows and bars alone (extracted as a cell of their
  own), mostly drain strips beside their gates and sources, so a routing
  change alone is not expected to give back the 5 % that is missing.
- **Test path with the drawn buffer.** With lna_core, lna_bias and
  lna_buf extracted in lna_rf, the least test rise over the 8 samples at
  slow_hot is 3.73 mV against the 4 mV row (4.53 mV with the buffer's
  schematic), and 7.81 mV at typ (9.31 mV). The buffer's gain enters the rise
  squared, so the 7.5 % it loses on extraction costs about 14 % of the rise.
  The samples are not the same draws in the two runs, because the buffer's
  extracted devices change the order of the mismatch draws. In the rf bench
  at typ, Rollett K in test mode falls from 0.69 to 0.18 at 20 GHz, and in
  receive mode from 2.28 (at 13 GHz) to 1.78 (at 20 GHz), because the drawn
  out and gate capacitance deepen the follower's negative input conductance
  at high frequency. S21, NF and S11 move by 0.02 dB or less. The gate stopper
  and the detector's mirror of twelve (below) close both.
- **xpd1 on the second row's vdd link.** With xpd2 split into two rows of
  twelve, xpd1 moved left to 37.2 um, under the end of the second PMOS row's
  source bar and its vdd link at 39.5 to 40 um. LVS found ddet joined to vdd
  through xpd1's gate, and the deck reported two M1.b spaces there. The bar now
  ends at 29.5 um, past the last device of that row.
- **Notch on ddet (M2.b).** xpd2's gate tap on source strip 8 lay 0.19 um from
  the Metal2 riser that drops xpulld's drain to the ddet track, so the two
  pieces of one net left a notch. The taps are on strips 2 and 10 now.
- **Buffer gain with the gate stopper, open.** With xrstop drawn, buf_gain on
  the extracted lna_buf reads 0.607 at tt, 0.586 at slow_hot and 0.618 at
  fast_cold, against the row's 0.61 to 0.68, so only fast_cold meets it. The
  schematic with the stopper gives 0.655, 0.637 and 0.664, so the drawing
  loses 7 to 8 %, as it did without the stopper. The out node carries
  11.25 fF of wiring, and 10.76 fF without the gate and inr, as before.
  Sized changes were tried on the first drawing's extracted netlist at
  slow_hot, with the stopper put in by hand: a fifth follower finger gave
  0.594, two more tail units 0.592, and both 0.598, still under 0.61. More
  tail current runs into the 0.5 mA that the buffer may draw in test mode (24
  units drew 510 uA at ff, 85 C, 1.32 V), and any resize moves the search
  again. The row stays listed in signoff/pending with 0.586, and the detector's
  mirror of twelve carries the test rise's margin instead.
- **Merged Via2 cuts on rs in lna_bias (V2.a).** With the four rref drawn for
  the fourfold reference, the riser from their rs heads came down at
  x = 22.58 um, 0.07 um beside the rs riser of a gm finger. Their Via2 cuts on
  the rs track overlapped and merged into one cut wider than 0.19 um. The
  resistors moved 0.67 um to the right, so that the head lands exactly on the
  tenth gm finger's riser and the two cuts coincide.
- **All five blocks drawn.** With every block extracted (testpath at slow_hot
  with 8 samples on 089c2dd), the test rise read 2.99 to 8.80 mV, against
  the 4 mV row. The drawn buffer and the drawn detector each took about 15 % of it in wiring,
  and sample 1 carried a core current 45 % low (below). Three changes were
  made together, because each of them moves the sizing search:

  - The detector's output mirrors are twelve times the diode instead of eight.
  - A 230 ohm rppd gate stopper sits ahead of the buffer's coupling
    capacitor. Test-mode Rollett K with the drawn buffer was 0.18 at 20 GHz,
    and with the stopper it is 2.30 at typ, 2.49 at slow_cold and 2.11 at
    fast_cold, for 0.02 dB of S21.
  - The constant-gm reference is four times larger (below).

  Tried on the extracted netlists with the three changes put in by hand (m on
  the merged devices), the rise at slow_hot read 7.20 to 11.01 mV.
- **Gain spread from the bias reference.** In that sample 1 the core ran at
  2.25 mA against 4.06 mA in sample 4, with gate_bias 71 mV lower, and the rf
  bench read S21 of 11.66 dB, below the 12 dB limit (13.07 to 14.03 dB for
  the other seven). The specification's S21 row runs without mismatch, so no
  row showed it. On the schematic, 32 samples at slow_hot gave S21 from 12.41
  to 14.79 dB (sigma 0.48 dB, ``signoff sim signoff/lna.toml rf --samples 32``
  on 0768352). The cause was the constant-gm pair of single
  0.6 by 0.13 um fingers, whose threshold mismatch (about 14 mV for one finger
  in the kit's cards) enters the 111 mV across rref directly: rref carried
  64 mV in that sample. Doubling the detector's output mirror W/L moved the
  sample's rise by 0.2 mV, so the mirror's headroom (design review C5) was not
  the cause. Four times the fingers of the pair and the cascodes, four rref in
  parallel and four times xmpa and xmpb keep every node of the reference where
  it was, and bring the sigma of S21 on the schematic to 0.25 dB (13.58 to
  14.61 dB over 32 samples, the same run on a copy with the reference
  changed), and 0.19 dB with eight times. The reference costs
  120 uA more, and lna_bias grew to 123 by 70 um.
- **The search moves with any change of its inputs.** The reference alone moved
  the core current in the tables by 7.5e-5 of itself, through the leakage of
  the power-down pull-down on nref, and the detector's mirror moved the
  buffer's characterised admittance by 2e-4. Either was enough to move the
  firefly search to another point of nearly equal cost, so the three changes
  went in together with one search pass. The search gave W1 = 147.2 um and
  W2 = 92.0 um in 1.84 um fingers, R2 = 9.90 kohm and Cout = 130 fF, and the
  core and the bias's M3 and m2r were drawn again at those sizes. With M3 and
  m2r at the new unit the tables and the search rebuild the same result.

- **Divider heads on the vdd strap.** In the second drawing of lna_det the
  two divider heads were two 5 um fingers each at the end of the second PMOS
  row, and their gate straps reached 0.08 um into the vdd strap. LVS found pd
  shorted to vdd (``signoff extract signoff/lna_det.toml lna_det`` on the
  first script of that drawing). The heads are four 2.5 um fingers each, in
  the drawing and in the schematic.
- **The search moves with the new detector.** The balanced detector keeps the
  150 fF coupling capacitor and the 20 by 0.25 um detector device, but its
  drain now sits at its gate voltage. ``make tables`` then gives a buffer
  admittance 0.08 to 0.26 % away from the previous one (test state at typ:
  12.88 fF and -23.3 uS against 12.90 fF and -24.1 uS), and
  ``python3 -m lna.search`` on f441f2d moves to W1 = 143.3 um, W2 = 86.7 um and
  R2 = 18.5 kohm at a cost of 2.038 against 2.070, so
  ``tests/test_search.py::test_search_rebuilds_the_committed_file`` fails.
  The drawn core is unchanged, and rf on the extracted design reads S21 of
  14.69 dB, S11 of -12.34 dB and a test-mode K of 2.43 at typ
  (``signoff sim signoff/lna.toml rf --corner typ`` on f441f2d). It was closed
  by one more search pass on the tables of today's bias and detector
  (``make sizing`` on c8c275c: W1 = 142.5 um, W2 = 93.49 um, Ls = 0.2663 nH,
  R2 = 16.23 kohm, Cout = 131.0 fF, cost 2.0439). The core, M3 and m2r were
  drawn again at 1.78 and 1.87 um fingers, and the tables rebuilt with the new
  M3 give the same file byte for byte.
- **Out lift against Cout's plate (TM1.b).** With Cout at 9.29 um the
  TopMetal1 of the out port's lift stood 1.635 um above the plate that the cmim
  PCell draws 0.235 um inside the MIM, under the 1.64 um of TM1.b
  (``signoff run signoff/lna_core.toml -j 1`` on the first drawing at the new
  sizes). The lift now starts 1.45 um above the MIM instead of 1.4 um.
- **Start-up with the larger R2, open.** R2 grew from 9.90 to 16.23 kohm with
  the search, so the R2 Cin time constant of the gate grew from 20 to 32 ns.
  The core current now settles within 5 % in 328 ns after the release of pd at
  slow_cold, 305 ns at slow_hot and 222 ns at typ, against the 300 ns budget
  and the specification's 1000 ns. A copy of the extracted core with R2 at its
  former 19.22 um reads 258 ns at slow_cold. ``signoff sim signoff/lna.toml
  startup --corner slow_cold`` (and ``--corner slow_hot,typ -j 2``) on the
  circuits of ee8abbc, every block extracted, the copy through
  ``-D core=... -D core_extracted=...``. The search does not see start-up, so
  R2 is kept as searched and the budget is missed by 28 ns.

Search
------

- **Finger width.** The first search assumed 2 um fingers while the core used
  1.6 um fingers. The RF card adds about 0.5 um of charge width to every finger,
  so the capacitance per um depends on the finger width, and the prediction was
  0.7 dB off in S21. The tables now carry the finger width as an axis, and the
  two-port uses the core's own arrangement.
- **Analytical ranking.** The closed form of Abi and Benhala ("Low Noise
  Amplifier Design via Hybrid DE-ACO Optimization Algorithm", Section 4.1,
  equations 9 to 11) ranked the fixed sample of eight candidates with a
  Spearman coefficient of 0.14 at first and 0.52 later, against the 0.8
  required. Transistor-level rf runs at 60, 130 and 300 um agree with the
  two-port (2.20, 1.95 and 2.34 dB against 2.18, 1.92 and 2.24 dB), so the
  formula was the outlier. It left out the loss of Lg, both gate resistances,
  Cgd and the cascode, and it assumed omega_T Ls = Rs, which does not hold
  here. At the committed sizes omega_T Ls is 80 ohm with Cgs alone and 50 ohm
  with Cgs + Cgd, against 47.7 ohm for the source behind the pin. The sample
  had also been matched without the RF pin, and with the pin it read S11 of
  -13 to -17 dB.

  We matched the sample again with the pin in place (``twoport.match_input``,
  S11 below -113 dB at 6.5 GHz on the typed values). The formula now refers
  every source to the source behind the pin through the input loop as drawn,
  so neither resonance nor the textbook match is assumed. It carries:

  - the Q = 10 losses and wiring of Lg, Ls and Ld, M1's gate resistance and R2;
  - M1's channel noise, referred with fT and P taken with Cgs + Cgd;
  - M2's channel and gate noise through the cascode node, where Cgd and the
    input loop add to M1's output admittance.

  Drain noise moves M1's drain as the signal does, so its referral takes
  Cgs + Cgd and not the Miller capacitance. With the Miller capacitance the M1
  term read 3.5 times the two-port's at 300 um. Equation 9's induced gate noise
  terms are left out, because neither the tables nor the two-port carry that
  noise. Its beta term alone, added to the new form, fell from 0.66 to 0.39
  across the sample and took the coefficient to 0.60.

  The formula now ranks the sample with a Spearman coefficient of 0.95, with
  F - 1 between 0.02 and 0.07 above the two-port's. At the committed sizes it
  reads F - 1 = 0.625 against the two-port's 0.601. The two-port's shares of
  F - 1 there are 36 % for Lg, 26 % for M1's channel, 18 % for M2's channel
  and 10 % for M1's gate. ``python3 -m pytest -q tests/test_search.py`` passes
  with the ranking test no longer expected to fail.

Benches
-------

- **Characteriser memory.** With the finger-form devices the gm/ID run held
  all 41 bias points' plots in memory, 6 GB a corner, and four corners in
  parallel were killed by the kernel. Each bias point's plots are now dropped
  once written (0.5 GB).
- **Characteriser time.** One kit device per finger made the run five times
  slower. Fingers with equal diffusions now run as one kit device with m.
- **Buffer conductance at low frequency.** The typed-in -13 uS of the buffer's
  input, moved to rfout, made abs(S22) exceed 1 at 0.1 GHz in the two-port.
  The input admittance now comes from a characterisation run over frequency.
- **top_test CPU time on the finger-split core.** top_test took 1348 s at
  slow_cold with the finger-split core. The tone now starts at 650 ns, just
  before pd_test falls, and the -30 dBm level is read 70 to 90 ns after the
  step, which brings it to 1160 s. The pad there sits within 0.05 mV of its
  level 150 ns after the step (slow_cold, pad written out).
- **Floating test-path nodes.** With empty test-path cells the rf bench stopped
  at the operating point, because buf_out and det_out had no DC path.
- **Unknown clock level.** An adc_bridge with separate low and high thresholds
  passes an unknown level to Icarus on every clock edge, and the gate-level
  flops go to X. The bridge now has one threshold at mid-supply.
- **Kit cell models in Icarus.** Icarus rejects the kit's specify blocks, and the
  kit's sequential cells read their inputs through delayed nets that only
  $setuphold drives. scripts/icarus_cells.py makes a run-time copy without the
  specify blocks, with each delayed net tied to its pin.
- **Transient step.** top_rx with a 10 ps step took 4 min 11 s. A 1 ns step
  limit lets the truncation-error control pick the step, and gives the same gain
  (15.187 dB) in 1 min 46 s.
- **Receive-mode operating point of the regrouped core.** With the core drawn
  at 1.78 and 1.87 um fingers, rf on ``signoff/lna_regrouped.toml`` at
  slow_cold gave NaN on every node after gmin stepping, source stepping and
  the transient operating point, in receive mode only (``signoff sim
  signoff/lna_regrouped.toml rf --corner slow_cold`` on 33268ad's parent).
  1000 iterations with 20 gmin and source steps failed too, and so did
  gmin = 1e-12. ``rshunt = 1e12`` in that configuration's SPICE options brings
  it to S21 of 15.19 dB and S11 of -12.21 dB. The 1e12 ohm shunts read the same
  to four digits at the locked corners in an earlier set of crossings runs.

Test path
---------

- **Offset of the replica subtraction.** The common-source squarer with a
  replica subtracted through two 1:12 mirrors rested 42 to 55 mV above vdd/5
  with no mismatch and 3 to 93 mV over the mismatch samples, because the two
  mirrors ran at unequal drain voltages and their ratio multiplied the pair's
  mismatch. The detector and the replica are now diodes, each copied twelve
  times into a branch of its own with the same PMOS source and the same
  divider, so out equals the rest branch with no tone. The extracted
  testpath reads -0.0007 to +0.0000 mV without mismatch at the four corners
  (``signoff sim signoff/lna.toml testpath --corner CORNER`` on f441f2d, every
  block extracted).
- **Rise of the diode detector.** With the old 2.5 kohm divider the diode
  detector rose 17.77 mV at slow_hot on the schematic (``signoff sim
  signoff/lna_det.toml det_step --corner slow_hot --schematic`` on the
  circuit of 938b668 with that divider), against 19.19 mV for the squarer, because the tone compresses the copy's current
  where it expanded the squarer's. A 3 kohm divider gives 19.63 mV. The
  gain rises 10.5 % and not 20 %, because the copies and the sources shunt
  the divider.
- **Offset spread, recorded.** The pair's mismatch is multiplied by the copy
  ratio just as the signal is. Over the 8 fixed-seed samples with every block
  extracted (``signoff sim signoff/lna.toml testpath --corner CORNER
  --samples 8`` on f441f2d) the no-tone offset is -38.6 to +20.0 mV at slow_hot, -46.6 to
  +23.3 mV at typ, -51.9 to +24.6 mV at slow_cold and -58.5 to +28.6 mV at
  fast_cold. The highest sample level at -30 dBm at slow_cold is 0.352 V,
  within the 0.38 V up to which the switch stays under 2 kohm there.
- **Rise after the move to rfout.** rfout swings about 12 dB less than the
  drain, and with the divider gone and the old detector the rise at slow_hot
  was 5.9 mV. The detector now runs at 20 uA behind a 150 fF coupling
  capacitor into a 2.5 kohm load, and the rise is 9.7 mV or more in every
  sample at every corner and crossing.
- **Buffer gain under the larger detector.** The follower's gain fell to 0.587
  at slow_hot. A 16 um follower and a larger tail bring it to 0.61 or more.
- **Buffer current.** A 24-unit tail drew 510 uA in one sample at ff, 85 C,
  1.32 V. It has 22 units.
- **Settling of the coupled gates.** A 100 kohm gate return in the buffer and
  25 kohm ones in the detector held the output 0.2 to 0.4 mV off 150 ns
  after power-up at slow_cold. They are 27 and 10 kohm.
- **Slow mirror node.** l = 2 um subtraction mirrors at W/L 8 put 2.5 pF on
  nrep, and the settling passed 150 ns. They use l = 1 um.

- **Drain swing.** The drain swings about 28 to 30 dB above rfin (85 mV peak at
  -40 dBm at typ), not the 15 to 20 dB first assumed, so the square-law detector
  was overdriven. A capacitive divider at the detector gate and a low 2 kohm
  load fixed it.
- **Detector bias start.** At slow_cold the detector's gate bias took about
  180 ns to start, because 5 uA charged the coupling capacitors. 20 uA into a
  two-unit bias diode and half the gate resistance bring it to 88 ns.
- **Buffer turn-on.** A pass gate on vbn sat near threshold at slow_cold, so the
  buffer took over 100 ns to turn on, and its drifting level leaked through the
  coupling capacitor into the detector gate. The tail is now switched at its
  source.
- **Gear damping.** Gear integration at 5 to 10 ps steps damped the 6.5 GHz
  amplitude by 3 to 6 %, which the detector doubles. testpath and top_test use
  trapezoidal integration. testpath reads 2.7 % low against trapezoidal
  integration at 2.5 ps with reltol 1e-4 (68.2 against 70.1 mV at slow_cold).
- **testpath CPU time.** The first timeline took 344 s at typ. A pad time
  constant near 8 ns, a 155 ns timeline and reltol 1e-3 bring it to about 48 s.
- **Switch dead band.** The T-switch has a dead band near 0.5 V at slow_cold
  (7.7 kohm), so the detector output level was moved from vdd/3 to vdd/5.
- **Pad leakage.** With 10 um gates the isolated pad leaked 52 nA at ff and 85 C.
  A longer channel leaks more on this NMOS (reverse short-channel effect), so the
  pad-side NMOS is 3 um at minimum length and its PMOS 2 / 0.3 um.
- **Output mirror in triode.** At the vdd/5 level the output NMOS mirror was near
  triode and lost gain. It was widened to 4 / 2 um units.
- **Leakage copied eight times.** In power-down the detector pair's leakage at ff
  and 85 C was mirrored eight times (1.4 uA). Pull-ups on both mirror inputs
  bring it to 0.32 uA.
- **top_test CPU time.** Two full transients, one for each tone level, did not
  finish the first at typ within 10 minutes. One transient now reads the pad at
  test_ready with the -40 dBm tone and steps the tone to -30 dBm after the pad
  has settled, as a tester does.

- **Metal1 area on a narrow finger (M1.d).** The drain strip of xmnsd
  (w = 0.3 um), widened to 0.28 um to take its Via1, held 0.084 um2 against the
  0.09 um2 minimum. A strip shorter than 0.33 um is now lengthened downwards,
  away from the gate strap.
- **Start-up settling with the drawn bias, open.** With the extracted lna_bias
  in lna_rf, the core current settles within 5 % in 320 ns after the release of
  pd at typ and 367 ns at slow_hot, against 156 and 242 ns on the schematic.
  The settled current is unchanged (4.453 mA at typ). The schematic's
  overshoot after the release already reaches 4.3 % of the 5 % band, and the
  wiring capacitance takes it to 9.3 %, so the current must wait for the
  overshoot to decay. With every wiring capacitor removed from the extracted
  netlist the settling is 158 ns, and with only those on nb removed it is
  279 ns, so no single net explains it. Both figures are inside the 1 us limit.
- **Test-mode stability with the drawn core.** With both blocks
  extracted, Rollett K in test mode falls to 0.69 at 20 GHz at typ (2.83 on the
  schematic). The drawn core's drain and output carry less loss at 20 GHz
  (abs(S22) 0.986 in receive mode), and the test buffer's follower, whose
  input conductance turns negative above about 10 GHz, takes it to 0.996. K in
  receive mode, the specification's row, is 2.28. A 230 ohm gate stopper ahead
  of the buffer's coupling capacitor gives K of 2.29 at typ and 2.13 at
  fast_cold in test mode, for 0.01 dB of S21. The buffer's input admittance
  is an input of the search, and with the stopper alone the search moved to
  W2 = 81 um and Ld = 3.11 nH. The stopper went in with the drawing of lna_buf
  and one search pass (Layout, above), and with every block extracted the
  test-mode K is 2.26 or more at every corner.

Model
-----

Each item was met while writing ``model/lna.va`` and its bench, at typ unless a
corner is named (``signoff sim signoff/lna.toml model``, every block extracted).

- **Inductors as branches.** Written as ``V(a, b) <+ L ddt(I(a, b))``, the
  three inductors made ngspice take steps of about 20 fs in a two-tone
  transient, 641,000 points for 12 ns and 110 s of CPU. Removing Ls alone
  brought it to 8,000 points. Each inductor's current is now the voltage of a
  node of its own, and the same run takes 12,000 points and under a second.
- **Reverse path left out.** A core with M1, the cascode node and the
  capacitances fitted every admittance entry within 1.6 % over 5.5 to 7.5 GHz,
  yet its S21 in the assembly read 15.68 dB against 14.66 dB from the
  measured admittance. The drain-to-gate entry (0.17 mS) was 75 % off, and
  the drain swings about ten times the gate. The fit now weighs each entry by
  its own size and the model has a reverse path from the drain into the gate
  (g_rev, c_rev). The model's S21 is within 0.15 dB of the transistors at
  every locked corner.
- **Cascode node not identifiable.** With M2's gm free, the fit drifted to
  1.36 S with 5.8 pF on the cascode node, the same pole as 68 mS with 289 fF,
  because only that pole shows at the ports. M2 is now taken with M1's gm.
- **Model at 27 C.** The model's decks first held only the card, so ngspice ran
  them at its default 27 C, and the model's NF read 0.93 dB low at slow_hot and
  0.75 dB high at fast_cold. The decks now include the corner's header, and
  the model's NF is 0.11 to 0.20 dB below the transistors at every locked
  corner.
- **Core current of the tables, traced.** The core draws 4.67 mA with its
  source and drain held at 0 V and vdd, as the gm/ID tables take it, and
  4.41 mA in lna_rf. The Q = 10 loss of Ls is a series resistor that also
  carries the DC current, so the source sits 5.9 mV above vss and M1's gate
  drive falls by as much. The model's bench feeds the core through the loss of
  Ls and Ld and reads 4.41 mA. The search's tables still leave the drop out.
- **IIP3 across the band and P1dB, open.** The model meets the transistors'
  intercept at 6.5 GHz, where it is fitted, but misses it by up to 3 dB at
  the band edges, and its P1dB misses by up to 2 dB (the model note, Long
  records, from ``make records`` on c2b616b). Neither figure is held to a row.

Control logic
-------------

Each item was met while adding the asynchronous power-down to lna_ctrl and
writing its bench (``python3 benches/ctrl.py``, Icarus 13, RTL and gate
netlist).

- **Clear with no edge in simulation.** The flops of the RTL stayed unknown in
  Icarus when their clear was already low as the simulation started (rst_n
  low from time zero, or pd held high from time zero with rst_n pulsed
  later), because an edge-triggered clear that never falls is never seen. The
  RTL before the power-down change had the same hole for rst_n low from time
  zero, and the first cut of the change, with the clears made by continuous
  assignments, failed the sequence test in tests/test_ctrl.py that way. The
  gate netlist never had it, since the kit's flop primitives act on the level
  of their reset. The clears are now made in always_comb, which runs once at
  time zero, and the reset test covers all three starts on both netlists.
- **$isunknown in a generate block.** Under Icarus 13, ``$isunknown`` read 1
  for known values inside the reset test's generate loop, so every check
  counted as unknown. The test takes the reduction XOR of the outputs instead
  and compares it with x.
