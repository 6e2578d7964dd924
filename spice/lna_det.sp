.subckt lna_det in out pd vbn vdd vss

* POWER-DOWN CONTROL
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw src pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpullp pgate pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpulln gbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* At ff and 85 C the detector pair still leaks 0.1 uA each with its gates at 0 V. Lifting both
* mirror inputs keeps that leakage from being copied eight times into the load.
xpulld ddet pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpullr drep pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* GATE BIAS
xtail pgate vbn src vss sg13_lv_nmos w=2u l=1u  $ one vbn unit, 20 uA
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u
xpfeed gbias pgate vdd vdd sg13_lv_pmos w=4u l=1u  $ 20 uA, enough to charge gbias within 10 ns of power-up
xbias gbias gbias vss vss sg13_lv_nmos w=20u l=0.25u ng=2  $ two detector units, so 10 uA in each

* DETECTOR AND REPLICA
* The divider cin : (csh + gate) passes 0.55 of the buffer swing. The drain of the core swings near
* 0.3 V peak at -30 dBm, and a larger share pushed the output out of its range at fast_cold.
xcin in gdet cap_cmim w=5u l=5u  $ 38 fF
xcsh gdet vss cap_cmim w=3u l=3u  $ 14 fF
xrgdet gbias gdet vss rhigh w=0.5u l=9u  $ 25 kohm, 2 ns with the gate capacitance
xdet ddet gdet vss vss sg13_lv_nmos w=10u l=0.25u  $ 10 uA, near weak inversion for the most curvature per current
xcrep grep vss cap_cmim w=5.8u l=5.8u  $ cin plus csh, so both gates settle alike
xrgrep gbias grep vss rhigh w=0.5u l=9u
xrep drep grep vss vss sg13_lv_nmos w=10u l=0.25u  $ matched to xdet

* CURRENT SUBTRACTION
* Both detector drains sit on PMOS diodes at the same voltage. The detector current is mirrored up
* into out and the replica current is turned twice and pulled out of it, each eight times.
xpd1 ddet ddet vdd vdd sg13_lv_pmos w=2u l=2u  $ long, for low mismatch and output conductance
xpd2 out ddet vdd vdd sg13_lv_pmos w=16u l=2u ng=8
xpr1 drep drep vdd vdd sg13_lv_pmos w=2u l=2u
xpr2 nrep drep vdd vdd sg13_lv_pmos w=2u l=2u
xnr1 nrep nrep vss vss sg13_lv_nmos w=4u l=2u  $ wide, so xnr2 stays saturated with out at 0.2 V
xnr2 out nrep vss vss sg13_lv_nmos w=32u l=2u ng=8

* LOAD
* The load is a divider that rests at vdd/5. Its 2 kohm Thevenin resistance sets both the gain and
* the pad's settling time. The low level keeps the output in reach of the pad switch's NMOS halves
* at slow_cold, where the switch has a dead band near 0.5 V.
xhead top pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  $ under 1 % of rtop
xrtop top out vss rppd w=1u l=38.2u  $ 10 kohm
xrbot out vss vss rppd w=1u l=9.35u  $ 2.5 kohm
xcf out vss cap_cmim w=14u l=14u  $ 0.3 pF, 13 GHz ripple while the pad is isolated
.ends lna_det
