* gm_m1: gm of the M1 array at its receive-mode operating point in lna_rf
.include $ROOT/spice/lna_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY, PORTS AND PAD
vsup vdd 0 {vdd}
rport1 rfin 0 50
rport2 rfout 0 50
cmixer rfout 0 150f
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

* M1 COPY
* Extraction renumbers the core's fingers, so the array is copied here in its extracted form (80
* fingers of 1.78 um, rfmode = 1, pre_layout = 0) and held at M1's gate, drain and source voltages
* by sensing buffers. Its drain current is printed beside the core current as a check. bias_ma is
* the supply current less the current in Ld: the bias, the powered-down test path and the kit buffers.
eprobe_gate pgate 0 xdut.xcore.gate 0 1
eprobe_mid pmid 0 xdut.xcore.mid 0 1
eprobe_src psrc 0 xdut.src_core 0 1
xm1copy pmid pgate psrc 0 sg13_lv_nmos w=1.78u l=0.13u ng=1 rfmode=1 pre_layout=0 m=80

.control
set num_threads=1
op
let gm_ms = @n.xm1copy.nsg13_lv_nmos[gm]*1e3
let copy_ma = @n.xm1copy.nsg13_lv_nmos[ids]*1e3
let core_ma = i(l.xdut.ld)*1e3
let bias_ma = -i(vsup)*1e3 - core_ma
echo "gm_ms = $&gm_ms"
echo "copy_ma = $&copy_ma"
echo "core_ma = $&core_ma"
echo "bias_ma = $&bias_ma"
.endc
.end
