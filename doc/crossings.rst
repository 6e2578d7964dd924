Crossings
=========

The locked corners pair slow process with wcs passives and low supply, and fast process with
bcs passives and high supply. Silicon can also land on the crossings of those ranges, where a
slow transistor meets fast passives or a fast transistor meets a low supply. We run the shortest
benches there once, outside CI, and keep every crossing that misses a row or comes near a limit
as a corner of ``signoff/crossings.toml``, which CI runs at the specification's limits.

Runs
----

The rf bench is run over the whole grid of 24 corners, once on the schematic and once with
lna_core replaced by its finger-split copy, the form that extraction will give:

- process tt, ss and ff
- temperature -40 and 85 C
- supply 1.08 and 1.32 V
- passives bcs and wcs, with rppd, MIM and HBT corners together

The startup bench and the testpath bench with 8 mismatch samples are run at five named
crossings: ss at -40 C and at 85 C with bcs passives and 1.08 V, ff at 85 C with typical
passives and 1.08 V and 1.32 V, and ff at -40 C with wcs passives and 1.32 V. The testpath bench
is also run at typ with 8 samples on a copy of lna_core whose Cout has 70 % of its capacitance
(side scaled by the square root of 0.7). A part with a bad output match must read low on the
pad, so the least rise of that copy must fall below the design's.

Every figure is from the schematic with the floorplan's wire loads, and from the design before
the core was resized for the larger bias reference, so they are out of date. ``make crossings``
has not been rerun since, because its configuration copies the drawn cells of
``signoff/lna.toml``, which would put the finger-split and small-Cout copies of the core back
on its extraction. The script must clear the layout and extracted variables for those copies
first. The figures below were made
with rshunt = 1e12 in the SPICE options, before the options became gmin = 1e-11 and 300 DC
iterations. rf at the four locked corners reads the same to four digits with either. The runs are
made by::

    make crossings

which calls ``scripts/crossings.py``. The script writes ``build/crossings/crossings.toml`` from
``signoff/lna.toml`` (the same library, cells, SPICE options and benches, with the crossings as
corners and the rows of the specification), checks it with ``signoff validate``, and runs every
bench through ``signoff sim`` on two cores (``make crossings JOBS=7`` gives it more). It prints the worst of each figure and rewrites the
table below. A run that fails or gives no figure is marked ``fail`` in the table, and the script
then exits non-zero.

Margins
-------

A crossing is flagged ``near`` when it comes within these bands of a limit:

============== ============ ================================================
Row            Band         Reason
============== ============ ================================================
S21, S11, NF   0.5 dB
Rollett K      0.1
abs(delta)     0.002        sits at 0.995 to 0.996 at every locked corner,
                            set by the DC blocks at 0.1 GHz
startup rows   200 ns       20 % of the 1000 ns limit
test rise      1 mV         25 % of the 4 mV limit
============== ============ ================================================

Results
-------

.. include:: crossings_table.rst


Rows kept
---------

Before the match was re-centred on the RF pin and on the finger-split core, the worst S11 of the
grid was -8.83 dB at ss, 85 C, 1.08 V with bcs passives, 0.83 dB inside the limit. After it, no
crossing misses a row or comes within its band, on either form. The worst S11 is -12.36 dB on the
schematic (ff, -40 C, 1.08 V, bcs) and -10.89 dB on the finger-split core (ss, 85 C, 1.32 V,
bcs). ``signoff/crossings.toml`` keeps ss at 85 C, 1.08 V with bcs passives as its corner,
because it was the crossing that needed mending and it stays the corner where S11 of the
extracted form is worst. No locked corner covers it, since a row's ``at`` cannot set passives.

The copy with Cout 30 % small reads a least pad rise of 12.4 mV against 18.1 mV for the design,
so a part with a weak output match reads low on the pad.
