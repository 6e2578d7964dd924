Buffer gain, attempt 1: shared drains and Metal3 bars
=====================================================

The first drawing of lna_buf read a gain of 0.574 at slow_hot on its
extraction (buf_gain in signoff/lna_buf.toml), against 0.628 on the
schematic. The tail and follower drains were joined on a Metal3 bar across the
fingers and narrow strips, away from their gate straps, and the tail was
drawn as rows of 12 and 10 fingers so that every drain strip is shared as in
the ng = 22 card.

- Result: 0.581 at slow_hot, 0.602 at tt and 0.613 at fast_cold, extracted.
  The row (0.61 to 0.68) is met at fast_cold alone.
- What is left: 10.7 fF on out, of which 6.6 fF belongs to the tail's rows and
  bars alone, mostly drain strips beside their gates and sources.

The design failures note gives the runs (Layout, "Buffer gain on
extraction, open").
