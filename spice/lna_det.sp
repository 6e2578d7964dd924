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
xbias gbias gbias vss vss sg13_lv_nmos w=20u l=0.25u ng=2  $ one detector unit, so 20 uA in each

* DETECTOR AND REPLICA
* The tap at rfout swings about 12 dB less than the core's drain, so the gate takes the whole buffer
* swing through a coupling capacitor alone. At -30 dBm at fast_cold it is 32 mV peak, and the rise from
* -35 to -30 dBm is still 10 ** 0.5 times the rise from -40 to -35 dBm within 3 %.
xcin in gdet cap_cmim w=10u l=10u  $ 150 fF, passes 0.80 to 0.85 into the gate
xrgdet gbias gdet vss rhigh w=0.5u l=3.3u  $ 10 kohm, 2 ns; 25 kohm held the output 0.2 mV off 150 ns after power-up at slow_cold
xdet ddet gdet vss vss sg13_lv_nmos w=20u l=0.25u ng=2  $ 20 uA near weak inversion, the most curvature per current
xcrep grep vss cap_cmim w=10u l=10u  $ same as cin, so both gates settle alike
xrgrep gbias grep vss rhigh w=0.5u l=3.3u
xrep drep grep vss vss sg13_lv_nmos w=20u l=0.25u ng=2  $ matched to xdet

* CURRENT SUBTRACTION
* Both detector drains sit on PMOS diodes at the same voltage. The detector current is mirrored up
* into out and the replica current is turned twice and pulled out of it, each twelve times. Eight
* times left the least rise at slow_hot near 3 mV once the buffer and the detector were drawn,
* because their wiring takes about 30 % of it.
xpd1 ddet ddet vdd vdd sg13_lv_pmos w=4u l=2u  $ long, for low mismatch and output conductance
xpd2 out ddet vdd vdd sg13_lv_pmos w=48u l=2u ng=24
xpr1 drep drep vdd vdd sg13_lv_pmos w=4u l=2u
xpr2 nrep drep vdd vdd sg13_lv_pmos w=4u l=2u
xnr1 nrep nrep vss vss sg13_lv_nmos w=8u l=1u ng=2  $ W/L 8 at 20 uA keeps xnr2's vdsat near 0.18 V at ff and 85 C
xnr2 out nrep vss vss sg13_lv_nmos w=96u l=1u ng=24  $ l = 2 um at this W/L put 2.5 pF on nrep and slowed the settling past 150 ns

* LOAD
* The load is a divider that rests at vdd/5. Its 2.5 kohm Thevenin resistance sets both the gain and
* the pad's settling time. The low level keeps the output in reach of the pad switch's NMOS halves
* at slow_cold, where the switch has a dead band near 0.5 V.
xhead top pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  $ under 1 % of rtop
xrtop top out vss rppd w=1u l=47.75u  $ 12.5 kohm
xrbot out vss vss rppd w=1u l=11.69u  $ 3.125 kohm
xcf out vss cap_cmim w=14u l=14u  $ 0.3 pF, 13 GHz ripple while the pad is isolated
.ends lna_det
