.subckt lna_tmux in pad sel vdd vss

* SELECT INVERTER
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u

* T-SWITCH
* The detector output stays between 0.22 and 0.41 V, and below 0.33 V at ss and -40 C, where the
* switch stays under 2 kohm up to 0.38 V. So the NMOS halves carry the signal. The pad
* half is kept small because it alone leaks into the pad when isolated: an off NMOS at l = 0.13 um
* leaks 2.4 nA per um at ff and 85 C, and more at longer l.
xn1 in sel mid vss sg13_lv_nmos w=20u l=0.13u ng=4  $ 0.2 kohm, sized freely since it never sees the pad; 2.5 um fingers added 4 % at slow_cold
xp1 in selb mid vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn2 mid sel pad vss sg13_lv_nmos w=3u l=0.13u  $ 1 kohm in all at 0.3 V at slow_cold, 7 to 8 nA leakage at ff and 85 C
xp2 mid selb pad vdd sg13_lv_pmos w=2u l=0.3u  $ long l, 0.8 nA leakage at ff and 85 C
xshunt mid selb vss vss sg13_lv_nmos w=1u l=0.13u  $ grounds the middle node only, never the detector output
.ends lna_tmux
