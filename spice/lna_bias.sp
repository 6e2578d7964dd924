.subckt lna_bias pd gate_bias vcas vbn vdd vss

* CONSTANT-GM REFERENCE
* mna and mnb are 0.6 um fingers at l = 0.13 um, so they run at M1's current density and gm of M1
* follows 1/rref across process and temperature. Long-channel devices here left gm of M1 23 % low at
* slow_cold. Their threshold mismatch enters the drop across rref directly. With one finger for mna
* and four for mnb, S21 spread with a sigma of 0.48 dB at slow_hot over 32 samples, 12.41 dB the
* least. Four times the fingers and four rref in parallel keep every node where it was and bring
* the sigma to 0.25 dB.
xmna na nref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4  $ 4 fingers, 80 uA
xmnb nbd nref rs vss sg13_lv_nmos w=9.6u l=0.13u ng=16  $ 16 fingers, K = 4
xrref1 rs vss vss rppd w=1u l=20.8u  $ 5.4 kohm each, 1.35 kohm in all
xrref2 rs vss vss rppd w=1u l=20.8u
xrref3 rs vss vss rppd w=1u l=20.8u
xrref4 rs vss vss rppd w=1u l=20.8u

* CASCODES
* Both drains are held near 0.35 V at any supply, so the pair's DIBL does not move the current. The
* wide l = 0.5 um fingers run in weak inversion, where vdsat is about 0.15 V at 85 C, because nb
* leaves only 0.58 V for mnb, rref and xmxb at slow_hot.
xmxa nref vcn na vss sg13_lv_nmos w=32u l=0.5u ng=8  $ 8 fingers, 2.5 uA/um
xmxb nb vcn nbd vss sg13_lv_nmos w=32u l=0.5u ng=8

* CASCODE GATE BIAS
* xmc is one cascode finger at the cascodes' current density, lifted by rrc, so na and nbd sit at
* the drop across rrc. That drop is 10 uA in 27 times rref and follows rs over process and
* temperature, as the saturation voltage of mnb does.
xmpc vcn nb vdd vdd sg13_lv_pmos w=14u l=1.25u ng=2  $ 2 units, 10 uA
xmc vcn vcn ncs vss sg13_lv_nmos w=4u l=0.5u ng=1  $ one cascode finger
xrrc ncs vss vss rppd w=0.5u l=69u  $ 36 kohm, 0.36 V

* PMOS MIRROR
* unit 7 um / 1.25 um at 5 uA. The wide unit lowers vsg to about 0.5 V, which the cascode and
* xmp3 need at 1.08 V. l = 1.25 um holds the gm spread of M1 against l = 1 um. Gate area on nb
* is 4.4 times that of a 2 um / 1 um unit and costs about 50 ns of start-up at slow_hot.
xmpa nb nb vdd vdd sg13_lv_pmos w=112u l=1.25u ng=16  $ 16 units
xmpb nref nb vdd vdd sg13_lv_pmos w=112u l=1.25u ng=16  $ 16 units

* M3 AND THE CORE GATE BIAS
* 90 units, 450 uA into m3. m3 is two copies of the M1 unit (8 fingers against 80), so the core
* runs at ten times its current. m2r is one M2 unit at one tenth of the current of M2, with its
* gate on vcas, so m3d sits at M1's drain.
xmp3_1 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10  $ 10 units
xmp3_2 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_3 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_4 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_5 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_6 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_7 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_8 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
xmp3_9 d2r nb vdd vdd sg13_lv_pmos w=70u l=1.25u ng=10
* m3 and m2r carry the DC card alone. The RF card's gate network changes nothing at DC, and on the
* extracted fingers it held the power-down transient to 40 fs steps at slow_cold.
xm2r d2r vcas m3d vss sg13_lv_nmos w=9.35u l=0.13u ng=5  $ M2 unit
xm3_1 m3d gate_bias vss vss sg13_lv_nmos w=7.12u l=0.13u ng=4  $ M1 unit
xm3_2 m3d gate_bias vss vss sg13_lv_nmos w=7.12u l=0.13u ng=4  $ M1 unit

* LEVEL SHIFT
* m3d follows vdd, so d2r must stay about 0.3 V under vdd while gate_bias does not move with it.
* The shift across rsh is therefore set by a current that grows with vdd: vcas less a PMOS and an
* NMOS diode across rv, about 3 uA at slow_cold and 12 uA at fast_cold. xmsh sinks it from
* gate_bias and xmpr returns it into d2r, so m3 keeps its current. rsh and rv are both rhigh, so
* the shift is set by their ratio. xmp5 makes up for the lower vsd of xmp3 against xmpa. csh
* bypasses rsh so that the loop through m3 and m2r keeps one dominant pole on d2r. The branch draws
* from vcas, so it is off at pd, and xmpv and xmpr sit in a well of their own on vcas.
xmp5 d2r nb vdd vdd sg13_lv_pmos w=14u l=1.25u ng=2  $ 2 units, 10 uA
xrsh d2r gate_bias vss rhigh w=0.5u l=8u  $ 24 kohm
xcsh d2r gate_bias cap_cmim w=10u l=10u  $ 0.1 pF
xmpv npv npv vcas vcas sg13_lv_pmos w=4u l=1u ng=1  $ matched to xmpr alone
xrv npv nv vss rhigh w=0.5u l=12u  $ 35 kohm
xmnv nv nv vss vss sg13_lv_nmos w=2u l=1u ng=1  $ the vbn unit
xmsh gate_bias nv vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpr d2r npv vcas vcas sg13_lv_pmos w=4u l=1u ng=1

* VBN FOR THE TEST BLOCKS
xmp4 vbn nb vdd vdd sg13_lv_pmos w=28u l=1.25u ng=4  $ 4 units, 20 uA
xmnbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1  $ the vbn unit of the test blocks

* CASCODE GATE
xmpcas vcas pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ vcas at vdd, settles on the 5.4 pF in the core within 20 ns

* START-UP
* sense is high until the reference runs, and mst then pulls the PMOS gates down hard. It is a static
* path, so it fires at any supply ramp rate. mnsd is a narrow copy of mna, so sense falls once the
* reference is at 15 to 30 % of its current and regenerates on its own.
xmpsu sense pd vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1  $ weak pull-up, 1.2 to 3.4 uA over corners
xmnsd sense nref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ half a finger of mna, 3x the pull-up at the operating point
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
