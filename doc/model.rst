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

Agreement with the transistors
------------------------------

From ``signoff sim signoff/lna.toml model --corner typ,slow_hot,slow_cold,fast_cold``
on 703da2d, every block extracted. The blocks' intercept comes from
``two_tone`` and the model's from ``model_two_tone`` with the fitted g_3.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, model
     - S21, lna_rf
     - s21_err_db
     - NF, model
     - NF, lna_rf
     - IIP3, blocks
     - IIP3, model
     - IM3 slope
   * - typ
     - 14.54 dB
     - 14.61 dB
     - 0.07
     - 1.91 dB
     - 2.07 dB
     - -7.25 dBm
     - -7.27 dBm
     - 3.14
   * - slow_hot
     - 13.50 dB
     - 13.59 dB
     - 0.09
     - 2.40 dB
     - 2.60 dB
     - -5.93 dBm
     - -5.93 dBm
     - 3.06
   * - slow_cold
     - 14.00 dB
     - 14.15 dB
     - 0.15
     - 1.64 dB
     - 1.80 dB
     - -5.12 dBm
     - -5.12 dBm
     - 3.04
   * - fast_cold
     - 15.04 dB
     - 15.12 dB
     - 0.08
     - 1.49 dB
     - 1.60 dB
     - -9.11 dBm
     - -9.19 dBm
     - 3.26

The core fit's largest entry error over 5.5 to 7.5 GHz is 6 to 8 % of that
entry (``fit_error``), and gm reads 39.0 mS at typ, as the M1 array does in
lna_rf (38.9 mS from benches/gm_m1.sp). The model's NF is 0.11 to 0.20 dB
below the transistors. Its one channel source is sized on the shorted drain,
and the model has no induced gate noise and no correlation between gate and
drain noise, which a matched input sees. The difference was not traced
further. NF is printed beside model_s21 and is held to no row.

Long records
------------

``make records`` (``scripts/model_records.py``) fits the card at the four
locked corners with the bench above and then runs the model for what is too
long for CI. It writes three files in ``doc/records``, each naming its run in
its first line:

- ``model_linearity.csv``: small-signal gain, input P1dB and IIP3 from 6.0 to
  7.0 GHz in 0.1 GHz steps at each corner. P1dB comes from a single tone
  swept from -40 to -5 dBm in 1 dB steps, and IIP3 from two tones 100 MHz
  apart at -40 and -35 dBm.
- ``model_pad.csv``: the pad level in test mode against the input power from
  -50 to -20 dBm at 6.5 GHz, at each corner, read 60 ns after the tone
  starts.
- ``model_against_transistors.csv``: the same figures from lna_rf with every
  block extracted, at typ, at three points each.

The comparison at typ, from the run on c2b616b:

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Model
     - Transistors
     - Difference
   * - Gain
     - 6.0, 6.5, 7.0 GHz
     - 13.92, 14.53, 13.13 dB
     - 13.94, 14.60, 13.18 dB
     - -0.02, -0.07, -0.05 dB
   * - Input P1dB
     - 6.0, 6.5, 7.0 GHz
     - -19.62, -17.46, -16.32 dBm
     - -17.58, -19.47, -17.90 dBm
     - -2.04, +2.01, +1.58 dB
   * - IIP3
     - 6.0, 6.5, 7.0 GHz
     - -9.80, -7.27, -6.14 dBm
     - -6.75, -7.25, -4.93 dBm
     - -3.05, -0.02, -1.21 dB
   * - Pad level
     - -50, -35, -20 dBm
     - 272.39, 279.06, 436.72 mV
     - 272.54, 279.14, 433.00 mV
     - -0.14, -0.08, +3.73 mV

Gain and the pad level follow the transistors over the whole range. IIP3 is
met at 6.5 GHz, where it is fitted, but not elsewhere in the band, and P1dB
misses by up to 2 dB. Both are listed as failures of the model below, and
neither is held to a row. The stretch row iip3 is taken at 6.5 GHz only.

- **IIP3 across the band.** The model puts its whole third-order term on M1's
  gate-source voltage, so its intercept follows the input match, rising from
  -9.80 to -6.14 dBm across the band. The transistors' intercept moves
  differently (-6.75, -7.25 and -4.93 dBm), so part of their third-order
  product arises elsewhere in the stage. Where it arises was not traced.
- **P1dB.** The saturation of the model's tanh is the core's DC current, a
  physical limit and not a fit, because the fit takes no run above -35 dBm.
  The transistors compress 2 dB earlier at 6.5 GHz and up to 2 dB later at
  the band edges, so their compression is not the current limit alone.
