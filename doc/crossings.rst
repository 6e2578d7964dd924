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
ng formulas (M1 as = 1.9504 pm2, ad = 1.3984 pm2, ps = 13.16 um, pd = 8.88 um; M2 2.024 pm2 and
13.24 um on each side). The script stops when the units would differ, or when a finger's width,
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

With Lg and Ld at 2.200 and 2.700 nH, centred on the extraction alone, the regrouped form read a
worst S11 of -8.44 dB at the kept crossing, against a budget of -9.5 dB. Lg moves the two forms'
worst S11 in opposite directions (the extracted form is worst at fast_cold above the band, the
regrouped one at the crossing below it), and a larger Ld deepens both but costs S21 at slow_hot,
where the extracted form has the least gain. Each pair below was run on both forms at the four
locked corners and the crossing, with the budget targets of S21 >= 13.5 dB and NF <= 3.6 dB at
slow_hot and S11 <= -9.5 dB everywhere. Runs on faee623 with ``lg_h`` and ``ld_h`` of
``spice/lna_rf.sp`` set to each pair::

    signoff sim signoff/lna.toml rf --corner typ,slow_hot,slow_cold,fast_cold -j 1
    signoff sim signoff/crossings.toml rf --corner ss_85_1v08_bcs -j 1
    signoff sim signoff/lna_regrouped.toml rf --corner typ,slow_hot,slow_cold,fast_cold,ss_85_1v08_bcs -j 1

======= ======= =================== ========== ======== =================== ========== ========
Lg (nH) Ld (nH) Extracted S11 (dB)  S21 at     NF at    Regrouped S11 (dB)  S21 at     NF at
                worst               slow_hot   slow_hot worst               slow_hot   slow_hot
======= ======= =================== ========== ======== =================== ========== ========
2.200   2.700   -10.81 (crossing)   13.73      2.602    -8.44 (crossing)    14.55      2.546
2.400   2.700   -9.17 (fast_cold)   13.54      2.645    -9.89 (crossing)    14.47      2.548
2.600   2.700   -7.61 (fast_cold)   13.27      2.714    -9.23 (fast_cold)   14.31      2.571
2.350   2.500   -9.27 (fast_cold)   13.41      2.638    -8.71 (crossing)    14.43      2.550
2.350   2.900   -10.43 (fast_cold)  13.27      2.627    -11.16 (crossing)   14.10      2.541
2.300   2.750   -10.26 (fast_cold)  13.60      2.619    -9.52 (crossing)    14.45      2.543
2.350   2.750   -9.78 (fast_cold)   13.55      2.630    -9.88 (crossing)    14.43      2.544
2.400   2.750   -9.32 (fast_cold)   13.49      2.644    -10.21 (crossing)   14.40      2.546
2.250   2.750   -10.77 (fast_cold)  13.64      2.609    -9.14 (crossing)    14.47      2.543
2.300   2.800   -10.48 (fast_cold)  13.53      2.618    -9.89 (crossing)    14.36      2.542
2.350   2.800   -9.98 (fast_cold)   13.48      2.629    -10.25 (crossing)   14.34      2.543
2.250   2.800   -11.02 (fast_cold)  13.57      2.608    -9.51 (crossing)    14.38      2.542
2.300   2.850   -10.73 (fast_cold)  13.43      2.616    -10.32 (crossing)   14.25      2.541
2.350   2.710   -9.64 (fast_cold)   13.58      2.631    -9.61 (crossing)    14.48      2.545
2.360   2.700   -9.52 (fast_cold)   13.58      2.634    -9.62 (crossing)    14.49      2.546
2.340   2.720   -9.76 (fast_cold)   13.59      2.629    -9.61 (crossing)    14.48      2.544
======= ======= =================== ========== ======== =================== ========== ========

The pair 2.600 and 2.700 nH was not run at the crossing on the extracted form, because it had
already failed the specification's S11 at fast_cold. Near the chosen pair the three binding
figures move against each other at about the same rate, so no pair gives more than about 0.1 dB
on each. We keep 2.340 and 2.720 nH. Its margins are 0.09 dB on S21 at slow_hot (extracted) and
0.11 dB on S11 at the crossing (regrouped). Test-mode Rollett K stays at 1.81 or more. The
least test rise at slow_hot over the 8 mismatch samples falls with the gain from 8.43 to 8.17 mV
(sample 6), against the specification's 4 mV (``signoff sim signoff/lna.toml testpath --corner
slow_hot --samples 8 -j 2`` on 6e1856d, every block extracted).

Results on both forms
---------------------

Lg and Ld at 2.340 and 2.720 nH on 6e1856d, every drawn block extracted. The extracted form's
locked corners are from ``signoff sim signoff/lna.toml rf --corner typ,slow_hot,slow_cold,fast_cold
-j 2``, its crossing from ``signoff run signoff/crossings.toml -j 2``, and the regrouped form from
``signoff run signoff/lna_regrouped.toml -j 2``. The gate shares are the shares of the output
noise at 6.5 GHz from each device's gate resistance, the card's term plus the drawn one put back.

.. table:: rf on the extracted core, one device a finger

   ============== ======== ======= ======== ===== ========== ========== ======= =======
   Corner         S21 (dB) NF (dB) S11 (dB) K     abs(delta) K, test   M1 gate M2 gate
   ============== ======== ======= ======== ===== ========== ========== ======= =======
   typ            14.62    2.093   -11.25   2.502 0.9907     2.369      0.0340  0.0067
   slow_hot       13.59    2.629   -12.65   2.743 0.9913     2.628      0.0325  0.0073
   slow_cold      14.20    1.814   -11.65   2.752 0.9917     2.582      0.0329  0.0076
   fast_cold      15.17    1.613   -9.77    2.367 0.9902     2.201      0.0349  0.0065
   ss_85_1v08_bcs 13.81    2.567   -10.61   2.616 0.9901     2.488      0.0332  0.0075
   ============== ======== ======= ======== ===== ========== ========== ======= =======

.. table:: rf on the extracted core regrouped into its drawn units

   ============== ======== ======= ======== ===== ========== ========== ======= =======
   Corner         S21 (dB) NF (dB) S11 (dB) K     abs(delta) K, test   M1 gate M2 gate
   ============== ======== ======= ======== ===== ========== ========== ======= =======
   typ            15.60    2.038   -11.35   2.017 0.9905     1.950      0.0362  0.0092
   slow_hot       14.48    2.544   -12.49   2.223 0.9911     2.165      0.0347  0.0097
   slow_cold      15.21    1.731   -12.22   2.182 0.9915     2.092      0.0352  0.0103
   fast_cold      16.33    1.567   -10.10   1.893 0.9898     1.807      0.0373  0.0089
   ss_85_1v08_bcs 14.91    2.476   -9.61    2.131 0.9897     2.077      0.0357  0.0096
   ============== ======== ======= ======== ===== ========== ========== ======= =======

The regrouped form has 0.9 to 1.2 dB more gain and its input match sits higher in frequency.
Its NF is 0.04 to 0.09 dB lower, although the card's gate and substrate terms come back (the
card's own gate share at typ is 2.8 % against 1.2 %). We take this to be the lower gate capacitance
of the drawn units, which raises M1's fT. The earlier estimate of 0.06 to 0.14 dB more NF put
those terms back on the extracted form's capacitance. Both signoff runs end SIGNOFF PASS, in 24 s
(crossings.toml, rf and startup) and 32 s (lna_regrouped.toml) of wall time.
