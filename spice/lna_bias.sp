.subckt lna_bias pd gate_bias vcas vbn vdd vss

* CONSTANT-GM REFERENCE
* mna and mnb are single 0.6 um fingers at l = 0.13 um, so they run at M1's current density and
* gm of M1 follows 1/rref across process and temperature. Long-channel devices here left gm of M1
* 23 % low at slow_cold.
xmna na nref vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ 1x, 20 uA
xmnb1 nbd nref rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ 4x, K = 4
xmnb2 nbd nref rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmnb3 nbd nref rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmnb4 nbd nref rs vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xrref rs vss vss rppd w=1u l=20.8u  $ 5.4 kohm, 20 uA and 38 mS of M1 at typ

* Both sides are cascoded from nref, so na and nbd sit near 0.37 V at any supply. Without them the
* drain of mnb followed vdd, and its DIBL moved the current 19 % between 1.08 and 1.32 V.
xmxa nref nref na vss sg13_lv_nmos w=40u l=1u ng=10  $ weak inversion, na sits 0.3 V below nref
xmxb nb nref nbd vss sg13_lv_nmos w=40u l=1u ng=10

* PMOS MIRROR
* unit 2 um / 1 um at 5 uA. l = 2 um gained 0.6 % of gm spread but slowed the start-up by 90 ns,
* because nb then carries 7 pF of gate instead of 1.8 pF.
xmpa nb nb vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 4 units
xmpb nref nb vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 4 units

* M3 AND THE CORE GATE BIAS
* 90 units, 450 uA into m3. m3 is two copies of the M1 unit (8 fingers against 80), so the core
* runs at ten times its current. m2r copies M2 at one tenth, so m3d follows M1's drain.
xmp3_1 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10  $ 10 units, vsd_sat near 0.15 V
xmp3_2 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_3 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_4 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_5 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_6 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_7 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_8 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmp3_9 gate_bias nb vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xm2r gate_bias vcas m3d vss sg13_lv_nmos w=11u l=0.13u ng=5 rfmode=1  $ M2 unit, 5 fingers against 50
xm3_1 m3d gate_bias vss vss sg13_lv_nmos w=6.96u l=0.13u ng=4 rfmode=1  $ M1 unit
xm3_2 m3d gate_bias vss vss sg13_lv_nmos w=6.96u l=0.13u ng=4 rfmode=1  $ M1 unit

* VBN FOR THE TEST BLOCKS
xmp4 vbn nb vdd vdd sg13_lv_pmos w=8u l=1u ng=4  $ 4 units, 20 uA
xmnbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1  $ the vbn unit of the test blocks

* CASCODE GATE
xmpcas vcas pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ vcas at vdd, settles on the 5.4 pF in the core within 20 ns

* START-UP
* sense is high until the reference runs, and mst then pulls the PMOS gates down hard. It is a static
* path, so it fires at any supply ramp rate. mnsd is a narrow copy of mna, so sense falls once the
* reference is at 15 to 30 % of its current and regenerates on its own.
xmpsu sense pd vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1  $ weak pull-up, 1.2 to 3.4 uA over corners
xmnsd sense nref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ half of mna, 3x the pull-up at the operating point
xmst nb sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* POWER-DOWN
xmnpdi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmppdi pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmppd_nb nb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnpd_nref nref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnpd_sense sense pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnpd_gate gate_bias pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnpd_vbn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnpd_vcas vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_bias
