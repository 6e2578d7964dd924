* core_gain: gain of lna_core at 6.5 GHz into its next stage, lumped inductors as in lna_rf
.param lg_h=2.390n ls_h=0.2663n ld_h=2.720n q_ind=10 f0=6.5e9 i_core=4.5m

* SUPPLY
vsup vdd 0 {vdd}

* SOURCE AND INPUT INDUCTOR
v1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
Lg rfin lg_mid {lg_h}
Rlg lg_mid in {6.283185307*f0*lg_h/q_ind}

* DEGENERATION AND LOAD INDUCTORS
Ls src ls_mid {ls_h}
Rls ls_mid 0 {6.283185307*f0*ls_h/q_ind}
vsense vdd ld_top 0
Ld ld_top ld_mid {ld_h}
Rld ld_mid drain {6.283185307*f0*ld_h/q_ind}

* IDEAL BIAS
* The servo holds the core within 1 % of its typical current at every corner. Its output is bounded
* to 0.25 to 0.85 V because an unbounded one settled at -27 V with the current through M1's gate.
* The 1 F node keeps gate_bias at AC ground, so the servo's gain does not reach the gate through R2.
bservo servo 0 v=0.55+0.3*tanh(100*(i_core-i(vsense))/i_core)
rservo servo gate_bias 1meg
cservo gate_bias 0 1

* CORE AND NEXT STAGE
xdut in gate_bias src drain out vdd 0 lna_core
rport2 out 0 50
cmixer out 0 150f

.control
set num_threads=1
op
let core_ma = i(vsense)*1e3
echo "core_ma = $&core_ma"
ac lin 1 6.5e9 6.5e9
let s21 = 2*v(out)/v(src1)
let s21_db = db(s21)
let s11_db = db(2*v(rfin)/v(src1)-1)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
.endc
.end
