Buffer gain, attempt 3: resized follower and tail
=================================================

Sized changes were tried at slow_hot on the first drawing's extracted
netlist, with the stopper put in by hand:

- a fifth follower finger: 0.594;
- two more tail units (24): 0.592;
- both together: 0.598.

Every change stays under 0.61. More tail current runs into the 0.5 mA that the
buffer may draw in test mode (24 units drew 510 uA at ff, 85 C, 1.32 V), and
any resize moves the search and the drawn core again. The detector's mirror of
twelve carries the test rise's margin instead, and the least extracted test
rise over the four corners and 8 samples is 9.75 mV against the 4 mV row.

The design failures note gives the runs (Layout, "Buffer gain with the gate
stopper, open").
