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
since a row's ``at`` cannot set passives. It runs every drawn block from its extraction, as
``signoff/lna.toml`` does, with the drawn gate and wiring resistance of the core, and
``signoff/lna_regrouped.toml`` holds the rf rows of the other device form there too (below).

Since the core was drawn, Lg and Ld are centred on its extraction (now between its two device
forms), so the schematic and the finger-split copy sit off the match. The figures of this
paragraph and the next were taken with Lg and Ld at 2.200 and 2.700 nH. On the schematic the worst S11 of the grid is -10.84 dB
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


Device form of the extracted core
---------------------------------

Magic gives M1 and M2 as one device a finger (ng = 1, pre_layout = 0). The RF card treats each
such finger as a device of its own. Below three fingers it adds 40 nm to the capacitance length,
and it keeps its gate and substrate terms once a device, so the extraction has more gate
capacitance and less gate and substrate resistance than the drawn units of four (M1) and five
(M2) fingers. Neither form is the silicon, so we bracket it and hold the rf rows on both:

- as extracted, fingers joined by m (``scripts/merge_fingers.py``), in ``signoff/lna.toml`` and
  ``signoff/crossings.toml``
- regrouped into the drawn units (``scripts/regroup_fingers.py``), in
  ``signoff/lna_regrouped.toml``, at the four locked corners and the kept crossing

Every finger of M1 shares its four nets with the others, and the same holds for M2, so the unit
a finger joins changes only that unit's diffusion areas and perimeters. The script sorts the
fingers of each device by their terminals and deals them in turn into the schematic's units
(``xm1_01`` to ``xm1_20``, ``xm2_01`` to ``xm2_10``). Each M1 unit then gets two fingers on an
outer source strip and two inner ones, and each M2 unit one finger on each outer strip and three
inner ones, as the rows are drawn. No unit shares a strip with its neighbour, since Magic reports
40 outer M1 strips and 20 outer M2 strips at full size. Every unit therefore sums to the kit's own
ng formulas. At 1.78 um M1 fingers a unit has as = 1.8868 pm2, ad = 1.3528 pm2, ps = 12.8 um and
pd = 8.64 um, and at 1.87 um an M2 unit has 2.057 pm2 and 13.42 um on each side. The script stops when the units would differ, or when a finger's width,
length, nets or count does not fit the schematic.

M2's gates share the net vcas with Cvcas's plate inside the core, so ``scripts/split_gate.py``
moves them onto a net of their own and puts the drawn resistance between them and the plate. The
drawn gate resistance that is put back depends on the form:

============== =========================== ============ ============
Form           Parts put back              M1 (ohm)     M2 (ohm)
============== =========================== ============ ============
as extracted   poly, contacts, strap,      1.905        2.931
               vias, bus
regrouped      strap, vias, bus            1.136        1.700
============== =========================== ============ ============

In the regrouped form the card computes the poly and contacts of each unit, as on the schematic,
but not the straps, vias and bus that join the units. The regrouped form's wiring include
(``build/extracted/lna_core_wiring_regrouped.sp``) is written by the same script from
``spice/lna_core_wiring.sp``.

Centring Lg and Ld
------------------

Lg moves the two forms' worst S11 in opposite directions. The extracted form is worst at
fast_cold above the band, the regrouped one at the kept crossing below it. A larger Ld deepens
both but costs S21 at slow_hot, where the extracted form has the least gain. Each pair below was
run on both forms at the four locked corners and the crossing, against the budget targets of
S21 >= 13.5 dB and NF <= 3.6 dB at slow_hot and S11 <= -9.5 dB everywhere.

The core of this table is the one drawn at W1 = 142.4 um, W2 = 93.5 um, R2 = 16.23 kohm and
Cout = 131 fF, with Ls at 0.2663 nH. Runs on the circuits of ee8abbc, with every drawn block
extracted, and ``lg_h`` and ``ld_h`` of ``spice/lna_rf.sp`` set to each pair::

    signoff sim signoff/lna.toml rf --corner typ,slow_hot,slow_cold,fast_cold -j 2
    signoff sim signoff/crossings.toml rf --corner ss_85_1v08_bcs -j 1
    signoff sim signoff/lna_regrouped.toml rf --corner typ,slow_hot,slow_cold,fast_cold,ss_85_1v08_bcs -j 2

======= ======= =================== ========== ======== =================== ========== ========
Lg (nH) Ld (nH) Extracted S11 (dB)  S21 at     NF at    Regrouped S11 (dB)  S21 at     NF at
                worst               slow_hot   slow_hot worst               slow_hot   slow_hot
======= ======= =================== ========== ======== =================== ========== ========
2.340   2.720   -10.41 (fast_cold)  13.64      2.590    -9.43 (crossing)    14.51      2.513
2.400   2.700   -9.76 (fast_cold)   13.59      2.604    -9.76 (crossing)    14.51      2.514
2.400   2.720   -9.82 (fast_cold)   13.58      2.603    -9.89 (crossing)    14.48      2.513
2.400   2.680   -9.71 (fast_cold)   13.60      2.604    -9.63 (crossing)    14.53      2.514
2.380   2.700   -9.95 (fast_cold)   13.61      2.599    -9.61 (crossing)    14.52      2.513
2.420   2.700   -9.58 (fast_cold)   13.57      2.609    -9.90 (crossing)    14.50      2.514
2.390   2.760   -10.06 (fast_cold)  13.54      2.600    -10.10 (crossing)   14.43      2.512
2.400   2.760   -9.96 (fast_cold)   13.53      2.602    -10.17 (crossing)   14.42      2.513
2.390   2.720   -9.92 (fast_cold)   13.59      2.601    -9.81 (crossing)    14.49      2.513
======= ======= =================== ========== ======== =================== ========== ========

The first pair is the one kept for the previous core. Its regrouped figures leave out slow_cold,
whose receive-mode operating point failed before ``rshunt`` was added to
``signoff/lna_regrouped.toml`` (doc/failures.rst). Near the chosen pair, 10 pH of Lg moves the
worst S11 of each form by about 0.15 dB in opposite directions, and 40 pH of Ld buys 0.15 to
0.3 dB of S11 for 0.05 dB of S21 at slow_hot. We keep 2.390 and 2.720 nH, 1 and 7 % below the
searched 2.421 and 2.923 nH. Its margins are 0.09 dB on S21 at slow_hot (extracted) and 0.31 dB
on S11 at the crossing (regrouped). Test-mode Rollett K stays at 1.81 or more.

The least test rise at slow_hot over the 8 mismatch samples is 9.75 mV (sample 6), against
8.95 mV for the previous core and the specification's 4 mV (``signoff sim signoff/lna.toml
testpath --corner slow_hot --samples 8 -j 2`` on ee8abbc's circuits, every block extracted).

Results on both forms
---------------------

Lg and Ld at 2.390 and 2.720 nH on ee8abbc, every drawn block extracted. The extracted form's
locked corners are from ``signoff sim signoff/lna.toml rf --corner typ,slow_hot,slow_cold,fast_cold
-j 1``, its crossing from ``signoff sim signoff/crossings.toml rf --corner ss_85_1v08_bcs``, and the
regrouped form from ``signoff sim signoff/lna_regrouped.toml rf --corner
typ,slow_hot,slow_cold,fast_cold,ss_85_1v08_bcs -j 2``. ``signoff run`` on
``signoff/crossings.toml`` and ``signoff/lna_regrouped.toml`` ends SIGNOFF PASS. The gate shares
are the shares of the output noise at 6.5 GHz from each device's gate resistance, the card's term
plus the drawn one put back.

.. table:: rf on the extracted core, one device a finger

   ============== ======== ======= ======== ===== ========== ========== ======= =======
   Corner         S21 (dB) NF (dB) S11 (dB) K     abs(delta) K, test    M1 gate M2 gate
   ============== ======== ======= ======== ===== ========== ========== ======= =======
   typ            14.61    2.068   -11.38   2.506 0.9931     2.364      0.0339  0.0066
   slow_hot       13.59    2.601   -12.72   2.743 0.9935     2.620      0.0325  0.0072
   slow_cold      14.15    1.799   -11.78   2.759 0.9940     2.580      0.0328  0.0075
   fast_cold      15.12    1.597   -9.92    2.377 0.9927     2.199      0.0348  0.0064
   ss_85_1v08_bcs 13.78    2.546   -10.62   2.614 0.9923     2.474      0.0330  0.0077
   ============== ======== ======= ======== ===== ========== ========== ======= =======

.. table:: rf on the extracted core regrouped into its drawn units

   ============== ======== ======= ======== ===== ========== ========== ======= =======
   Corner         S21 (dB) NF (dB) S11 (dB) K     abs(delta) K, test    M1 gate M2 gate
   ============== ======== ======= ======== ===== ========== ========== ======= =======
   typ            15.59    2.012   -11.76   2.026 0.9930     1.956      0.0360  0.0091
   slow_hot       14.49    2.513   -12.89   2.228 0.9934     2.168      0.0345  0.0096
   slow_cold      15.17    1.714   -12.63   2.196 0.9938     2.104      0.0350  0.0101
   fast_cold      16.28    1.550   -10.47   1.907 0.9925     1.816      0.0371  0.0088
   ss_85_1v08_bcs 14.91    2.446   -9.81    2.137 0.9921     2.080      0.0355  0.0096
   ============== ======== ======= ======== ===== ========== ========== ======= =======

The regrouped form has 0.9 to 1.2 dB more gain and its input match sits higher in frequency, as
with the previous core. Its NF is 0.05 to 0.09 dB lower, because the drawn units have less gate
capacitance, which raises M1's fT, although the card's gate and substrate terms come back.
