Behavioural model
=================

The LNA has a Verilog-A model, ``model/lna.va``, compiled by OpenVAF into
``build/model/lna.osdi``. It serves the records that are too long for the
transistors (compression and intercept against frequency, the pad level
against input power) and the model column of the results. It keeps the
assembly of ``lna_rf`` as drawn, the RF pin and the three lumped inductors
with their Q = 10 loss and wires, around a small-signal core fitted to the
extracted ``lna_core``. Compression is a third-order term with a tanh
saturation, noise is one channel source beside the thermal noise of the
model's resistances, and the detector is a square law with its rest level,
offset and settling. The model is continuous in time, with no event or delay
functions, because OpenVAF compiles those without error but gives wrong
results.

Equations
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters, and where they come from
   * - RF pin
     - I = c_pin dV/dt
     - Cpad and its wire by name from ``spice/lna_rf.sp``, and the ESD
       pair's capacitance at 0 V from a run of the pair
   * - Lg, Ls and Ld
     - V = L di/dt + R i, with R = omega L / Q plus the wire
     - ``lg_h``, ``ls_h``, ``ld_h`` and ``q_ind`` of ``lna_rf`` and its Rw
       and Cw wire loads, by name
   * - Core input
     - g_gg and c_gg to ground, r_gate in series, c_gs to the source and
       c_gd to the cascode node
     - fitted
   * - M1
     - i = i_max tanh((g_m v - g_3 v^3) / i_max), where v follows the inner
       gate-source voltage with a lag tau
     - g_m and tau fitted, g_3 from two tones, i_max the core's DC current
   * - M2
     - i = -g_m v_mid + g_ds2 (v_drain - v_mid), with its gate at AC ground
     - g_ds2 fitted, with c_mid and g_ds1 on the cascode node
   * - Reverse path
     - I_gate = g_rev v_drain + c_rev dv_drain/dt
     - fitted
   * - Output
     - c_d, c_s and c_sd at the drain and source, c_out to rfout and c_o
       beside it, and the buffer's input in the mode's state
     - fitted, and the buffer's input from a run of lna_buf with lna_det
   * - Noise
     - s_id between the cascode node and the source, and 4kT/R of r_gate,
       g_gg and the three inductor losses
     - s_id sized so that the noise current into the shorted drain equals
       that of the block's .noise run
   * - Detector
     - tau_det dE/dt + E = 2 v_rfout^2, and in test mode the pad is
       v_rest + v_offset + k_det E / (1 + E / a_sat^2) through r_pad
     - from a transient of lna_buf, lna_det and lna_tmux

E is the square of the rfout amplitude once the envelope has settled. In the
core, M2 is taken with M1's gm, because only the pole that M2's gm makes with
the cascode node's capacitance shows at the ports, and a free M2 drifted to an
unphysical pair with the same pole. Each inductor's current is the voltage of
a node of its own, because a branch with ``V <+ L ddt(I)`` made ngspice take
steps of 20 fs in transient.

The fit
-------

The bench ``model`` (``benches/model.py``, in ``signoff/lna.toml``) runs at
each corner with the five blocks from their extraction, and fits the card
again every time. Nothing is shared with another bench or kept between runs.

1. ``core_y``: lna_core with lna_bias, fed through the loss of Ls and Ld as in
   the assembly, gives its four-port admittance from 5.5 to 7.5 GHz and the
   noise current into its shorted drain. The core parameters are fitted by
   least squares, each entry weighed by its own size.
2. ``pin_tap``: the pin's ESD pair at 0 V, and the input of lna_buf (with
   lna_det behind it) in both states.
3. ``model_ac``: the model in the ports of the rf bench, S21 and NF.
4. ``two_tone``: lna_core and lna_bias in the assembly's lumped parts, with
   two tones at 6.50 and 6.60 GHz at -40 and -35 dBm, where the IM3 slope is
   near 3. The model runs the same tones with g_3 = 0, and g_3 is set so
   that its intercept meets the transistors', because IM3 follows the total
   cubic coefficient at these levels.
5. ``detector``: lna_buf, lna_det and lna_tmux in test mode with the tone
   amplitudes that -40 and -30 dBm give at rfout, for k_det, a_sat, the rest
   level, the offset and the settling.
6. ``whole_ac``: lna_rf with every block, at 6.5 GHz in receive mode, as the
   rf bench runs it. ``s21_err_db`` is the model's S21 against this one.
7. ``model_two_tone``: the final card with the same tones, which gives
   ``iip3_dbm``.

The assembly's parts are read from ``spice/lna_rf.sp`` by element name and
never by node, so a part wired to the wrong node shows as a difference between
the model and the transistors. The planted fault
``tests/faults/pad_on_core_input.patch`` wires the pad and the ESD pair to the
core side of Lg, and model_s21 reads 2.03 to 2.25 dB under it.
