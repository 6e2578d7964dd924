Buffer gain, attempt 2: the redraw with the gate stopper
========================================================

lna_buf was drawn again with the 230 ohm gate stopper ahead of its coupling
capacitor, which the test-mode stability needs, and with the drains as in the
first attempt.

- Result: 0.607 at tt, 0.586 at slow_hot and 0.618 at fast_cold on the
  extracted block, against 0.655, 0.637 and 0.664 on the schematic, so the
  drawing loses 7 to 8 %, as before.
- What is left: out carries 11.25 fF of wiring, 10.76 fF without the gate and
  inr.

The design failures note gives the runs (Layout, "Buffer gain with the gate
stopper, open"). The same figures were read again in the clean-clone CI run on
85bd78a (signoff run signoff/lna_buf.toml: 0.58665 at slow_hot).
