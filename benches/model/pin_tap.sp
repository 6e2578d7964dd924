* pin_tap: capacitance of the RF pin's ESD pair, and the input of lna_buf in both states
.include header.spice
.include cells.spice
.include design.sp
.param test=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vpd_core pd_core 0 0
vpd_test pd_test 0 {vdd*(1-test)}
xbias pd_core gate_bias vcas vbn vdd 0 lna_bias

* ESD PAIR OF THE PIN, AT ITS REST LEVEL OF 0 V
xesd_vdd vdd pin 0 diodevdd_2kv
xesd_vss vdd pin 0 diodevss_2kv
vpin pin 0 dc 0 ac 1

* BUFFER WITH THE DETECTOR BEHIND IT
xbuf tap buf_out pd_test vbn vdd 0 lna_buf
xdet buf_out det_out pd_test vbn vdd 0 lna_det
vtap tap 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 6.5e9 6.5e9
write pin_tap_receive.raw i(vpin) i(vtap)
alterparam test=1
reset
op
ac lin 1 6.5e9 6.5e9
write pin_tap_test.raw i(vpin) i(vtap)
.endc
.end
