* sweep: S-parameters and noise figure of lna_rf in receive mode from 5 to 8 GHz
.include $ROOT/spice/lna_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND BENCH TEMPERATURE
vsup vdd 0 {vdd}
btemp temp_c 0 v=temper

* PORTS
* Port 2 terminates in a noiseless 50 ohm, as in the rf bench.
v1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
v2 src2 0 dc 0 ac 0
rport2 src2 rfout 50 noisy=0
cmixer rfout 0 150f

* ANALOG TEST PAD
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

* CONTROL PINS THROUGH KIT BUFFERS, RECEIVE MODE
vpd_core pd_core_in 0 0
vpd_test pd_test_in 0 {vdd}
vsel_pad sel_pad_in 0 0
xbuf_pd_core pd_core pd_core_in vdd 0 sg13g2_buf_1
xbuf_pd_test pd_test pd_test_in vdd 0 sg13g2_buf_1
xbuf_sel_pad sel_pad sel_pad_in vdd 0 sg13g2_buf_1

xdut rfin rfout atp pd_core pd_test sel_pad vdd 0 lna_rf

.control
set num_threads=1
op
write sweep_op.raw v(temp_c) i(vsup)
ac lin 61 5e9 8e9
write sweep_port1.raw v(rfin) v(rfout) v(src1) v(src2)
meas ac gain_db find vdb(rfout) at=6.5e9
let s21_db = gain_db + 6.0206
echo "s21_db = $&s21_db"
alter v1 acmag=0
alter v2 acmag=1
ac lin 61 5e9 8e9
write sweep_port2.raw v(rfin) v(rfout) v(src1) v(src2)
alter v1 acmag=1
alter v2 acmag=0
noise v(rfout) v1 lin 61 5e9 8e9
setplot previous
write sweep_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
