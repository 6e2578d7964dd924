* release: core current of lna_rf against time after pd_core falls
.include $ROOT/spice/lna_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
vsup vdd 0 pwl(0 0 1n {vdd})

* CONTROL PINS THROUGH KIT BUFFERS
* pd_core is released at 200 ns, as in the startup bench, with the test path powered down.
vpd_core pd_core_in 0 pwl(0 0 1n {vdd} 200n {vdd} 200.1n 0)
vpd_test pd_test_in 0 pwl(0 0 1n {vdd})
vsel_pad sel_pad_in 0 0
xbuf_pd_core pd_core pd_core_in vdd 0 sg13g2_buf_1
xbuf_pd_test pd_test pd_test_in vdd 0 sg13g2_buf_1
xbuf_sel_pad sel_pad sel_pad_in vdd 0 sg13g2_buf_1

* PORTS AND PAD
rport1 rfin 0 50
rport2 rfout 0 50
cmixer rfout 0 150f
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

xdut rfin rfout atp pd_core pd_test sel_pad vdd 0 lna_rf

.control
set num_threads=1
save i(l.xdut.ls)
tran 0.5n 2.2u 0 2n
write release.raw i(l.xdut.ls)
meas tran i_core avg i(l.xdut.ls) from=1.9u to=2.2u
let core_ma = i_core*1e3
echo "core_ma = $&core_ma"
.endc
.end
