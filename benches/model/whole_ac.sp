* whole_ac: S21 and noise of lna_rf at 6.5 GHz in receive mode, as the rf bench runs it
.include header.spice
.include cells.spice
.include lna_rf.sp
.include stdcells.spice

* SUPPLY
vsup vdd 0 {vdd}

* PORTS
v1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
rport2 rfout 0 50 noisy=0
cmixer rfout 0 150f

* ANALOG TEST PAD
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

* CONTROL PINS THROUGH KIT BUFFERS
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
ac lin 1 6.5e9 6.5e9
write whole_ac.raw v(rfout) v(src1)
noise v(rfout) v1 lin 1 6.5e9 6.5e9
write whole_noise.raw inoise_spectrum
.endc
.end
