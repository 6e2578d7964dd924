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

Every figure in the table is from the schematic with the floorplan's wire loads, or from the
finger-split copy of the core, with every drawn block put back on its schematic, in the run of
``make crossings JOBS=8`` on d61dc1b. The figures were
made with gmin = 1e-11 and 300 DC iterations in the SPICE options; an earlier set was made with
rshunt = 1e12 instead, and rf at the four locked corners read the same to four digits with
either. The runs are made by::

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
grid was -8.83 dB at ss, 85 C, 1.08 V with bcs passives, 0.83 dB inside the limit.
``signoff/crossings.toml`` keeps that crossing as its corner, because no locked corner covers it,
since a row's ``at`` cannot set passives.

Since the core was drawn, Lg and Ld are centred on its extraction, so the schematic and the
finger-split copy sit off the match. On the schematic the worst S11 of the grid is -10.84 dB
(ss, 85 C, 1.08 V, bcs), and on the finger-split copy -8.39 dB (ss, 85 C, 1.32 V, bcs), which the
script flags as near. The finger-split copy stood for the extraction before the core was drawn.
It has no drawn gate and wiring resistance, which deepens S11 by about 1.2 dB, and its gate
capacitance differs from the drawn core's. The drawn design itself was run over the same grid by
hand on d61dc1b's circuits, with every block extracted and the drawn resistance in::

    signoff sim build/crossings/crossings.toml rf --corner <the 24 corners> -j 8 \
        -D core_layout=build/layout/lna_core.gds -D core_extracted=build/extracted/lna_core_merged.spice \
        (the same for bias, buf, det and tmux) -D wiring=spice/lna_core_wiring.sp

Its worst S11 is -11.00 dB (ff, -40 C, 1.08 V, bcs), its least S21 13.63 dB (ff, 85 C, 1.08 V,
wcs) and its worst NF 2.58 dB (ss, 85 C, 1.08 V, wcs), so no crossing of the drawn design comes
near a row. At the kept corner it reads S11 of -11.11 dB and S21 of 13.82 dB.

The copy with Cout 30 % small reads a least pad rise of 12.5 mV against 25.1 mV for the design,
so a part with a weak output match reads low on the pad.
