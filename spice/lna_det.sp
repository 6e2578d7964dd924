.subckt lna_det in out pd vbn vdd vss

* POWER-DOWN CONTROL
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw src pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpullp pgate pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* Both diode nodes are pulled to vss, so the copies are off and no copied leakage reaches the load.
xpulld ddet pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpullr drep pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* CURRENT REFERENCE
xtail pgate vbn src vss sg13_lv_nmos w=2u l=1u  $ one vbn unit, 20 uA
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u  $ the PMOS unit of every source below

* DETECTOR AND REPLICA DIODES
* Each diode is fed 20 uA and has its gate returned to its own drain through rhigh, so its drain
* settles at the gate voltage whose average current is 20 uA. A tone on the gate lowers that voltage
* by about a^2 / (4 n Vt) near weak inversion. The replica's capacitor goes to vss, so that both gates
* settle alike.
xsdet ddet pgate vdd vdd sg13_lv_pmos w=4u l=2u
xsrep drep pgate vdd vdd sg13_lv_pmos w=4u l=2u
xcin in gdet cap_cmim w=10u l=10u  $ 150 fF, passes about 0.8 of the buffer swing into the gate
xrgdet ddet gdet vss rhigh w=0.5u l=3.3u  $ 10 kohm, 2 ns with the gate
xdet ddet gdet vss vss sg13_lv_nmos w=20u l=0.25u ng=2  $ 20 uA near weak inversion, the most curvature per current
xcrep grep vss cap_cmim w=10u l=10u
xrgrep drep grep vss rhigh w=0.5u l=3.3u
xrep drep grep vss vss sg13_lv_nmos w=20u l=0.25u ng=2

* OUTPUT AND REST BRANCHES
* Two identical branches, each a 12-unit PMOS source against a 12-unit NMOS copy of its diode, into a
* divider that rests at vdd/5. With no tone out equals rest and every pair sits at equal Vds. A tone
* lowers the detector copy's current, and the difference flows into the divider's 3 kohm.
xpout out pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xnout out ddet vss vss sg13_lv_nmos w=240u l=0.25u ng=24  $ 12 detector units, 240 uA; least drawn test rise 8.95 mV at slow_hot
xprest rest pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xnrest rest drep vss vss sg13_lv_nmos w=240u l=0.25u ng=24

* LOADS
* The 3 kohm Thevenin resistance sets the gain and, with the pad and the switch, a time constant
* near 10 ns, which testpath's reading 89 ns after the switch closes allows. The low level
* keeps out in reach of the pad switch's NMOS halves at slow_cold, where the switch has a dead band
* near 0.5 V.
xhout topout pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  $ under 1 % of the upper resistor
xrtout topout out vss rppd w=0.5u l=29.12u  $ 15 kohm
xrbout out vss vss rppd w=0.5u l=7.28u  $ 3.75 kohm
xhrest toprest pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xrtrest toprest rest vss rppd w=0.5u l=29.12u
xrbrest rest vss vss rppd w=0.5u l=7.28u
.ends lna_det
