.subckt lna_tmux in pad sel vdd vss

* SELECT INVERTER
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u

* T-SWITCH
* 8 um gates give 1.2 kohm through both halves at slow_cold with the detector output near 0.4 V.
xn1 in sel mid vss sg13_lv_nmos w=8u l=0.13u ng=2
xp1 in selb mid vdd sg13_lv_pmos w=8u l=0.13u ng=2
xn2 mid sel pad vss sg13_lv_nmos w=8u l=0.13u ng=2
xp2 mid selb pad vdd sg13_lv_pmos w=8u l=0.13u ng=2
xshunt mid selb vss vss sg13_lv_nmos w=1u l=0.13u  $ grounds the middle node only, never the detector output
.ends lna_tmux
