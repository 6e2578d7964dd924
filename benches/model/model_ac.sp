* model_ac: S21 and noise of the model at 6.5 GHz, in the ports of the rf bench
.include header.spice
.include card.sp
.param test=0

* PORTS
v1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
rport2 rfout 0 50 noisy=0
cmixer rfout 0 150f
rtester atp 0 10meg

xlna rfin rfout atp lna_model test={test}

.control
set num_threads=1
ac lin 1 6.5e9 6.5e9
write model_ac_receive.raw v(rfout) v(src1)
noise v(rfout) v1 lin 1 6.5e9 6.5e9
write model_noise.raw inoise_spectrum

alterparam test=1
reset
ac lin 1 6.5e9 6.5e9
write model_ac_test.raw v(rfout) v(src1)
.endc
.end
