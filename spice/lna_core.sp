.subckt lna_core in gate_bias src drain out vcas vss

* INPUT DEVICE M1
* W1 = 142.4 um and the other sizes come from the firefly search (sizing/lna_sizes.json), rounded to
* the finger grid. M1 is 20 repeated instances because each RF instance carries the RF card's gate
* network of its own, and 20 units of 4 fingers let the bias copy it 1:10 with whole units.
xm1_01 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1  $ 1.78 um fingers, 31.6 uA/um at 4.5 mA
xm1_02 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_03 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_04 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_05 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_06 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_07 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_08 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_09 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_10 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_11 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_12 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_13 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_14 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_15 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_16 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_17 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_18 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_19 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1
xm1_20 mid gate src vss sg13_lv_nmos w=7.12u l=0.13u ng=4 rfmode=1

* CASCODE M2
* W2 = 93.5 um as ten instances of 5 fingers of 1.87 um
xm2_01 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1  $ the M2 unit, copied once in the bias
xm2_02 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_03 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_04 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_05 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_06 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_07 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_08 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_09 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1
xm2_10 drain vcas mid vss sg13_lv_nmos w=9.35u l=0.13u ng=5 rfmode=1

* COUPLING AND BIAS
xcin in gate cap_cmim w=36.45u l=36.45u  $ 2.0 pF
xr2 gate_bias gate vss rppd w=0.5u l=31.69u  $ 16.23 kohm, 508 ohm/um and 140 ohm of heads
xcout drain out cap_cmim w=9.29u l=9.29u  $ 131 fF, series arm of the output L-match with Ld
xcvcas vcas vss cap_cmim w=80u l=45u  $ 5.4 pF, 4.5 ohm at 6.5 GHz against 1/gm of M2 near 25 ohm; 1.35 pF cost 0.9 dB of S21. 80 by 45 um fits the block with the area of a 60 um square and 0.4 fF more edge
.ends lna_core
