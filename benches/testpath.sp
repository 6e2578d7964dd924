* testpath: test-mode pad rise of lna_rf from a -40 to a -30 dBm tone at 6.5 GHz
.include $ROOT/spice/lna_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Trapezoidal integration keeps the 6.5 GHz amplitude at the 10 ps step that this run can afford.
* Gear damped it by 3 to 6 % at 5 to 10 ps steps, and the detector reads the square of it.
.option method=trap reltol=1e-3

* SUPPLY
vsup vdd 0 {vdd}

* TONE
* Available power from 50 ohm is emf^2 / (8 R). The second source adds the step to -30 dBm on a zero
* crossing, after exactly 585 periods.
.param f0=6.5e9 emf40={2*sqrt(2*50*1e-7)} emf30={2*sqrt(2*50*1e-6)}
vtone40 tone_low 0 sin(0 {emf40} {f0})
vtone30 tone tone_low sin(0 {emf30-emf40} {f0} 90n)
rport1 tone rfin 50

* LOADS
cmixer rfout 0 150f
rport2 rfout 0 50
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

* CONTROL PINS THROUGH KIT BUFFERS
vpd_core pd_core_in 0 0
vpd_test pd_test_in 0 0
vsel_pad sel_pad_in 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xbuf_pd_core pd_core pd_core_in vdd 0 sg13g2_buf_1
xbuf_pd_test pd_test pd_test_in vdd 0 sg13g2_buf_1
xbuf_sel_pad sel_pad sel_pad_in vdd 0 sg13g2_buf_1

xdut rfin rfout atp pd_core pd_test sel_pad vdd 0 lna_rf

* The tester leaves the pad at vdd, the farther start from the detector level, before the switch closes.
.ic v(atp)={vdd}

.control
set num_threads=1
save v(atp) v(xdut.det_out) v(xdut.xdet.rest)

* OFFSET
* The switch is still open at the operating point, so the offset is read on det_out, the level that
* the pad settles to with no tone. It is taken against the detector's rest branch, which is built
* like the output branch around the replica.
op
let offset_mv = (v(xdut.det_out) - v(xdut.xdet.rest)) * 1e3
echo "offset_mv = $&offset_mv"

* RISE
* Each level is averaged over its last 20 periods. At slow_cold the -40 dBm reading, taken 89 ns
* after the switch closes on the precharged pad, is 0.11 mV above its final value, and the -30 dBm
* reading, 65 ns after the step, 0.08 mV below it, so the rise reads 0.19 mV low.
tran 10p 155n 0 10p
meas tran pad40 avg v(atp) from=86.9231n to=90n
meas tran pad30 avg v(atp) from=151.9231n to=155n
let rise_mv = (pad30 - pad40) * 1e3
echo "rise_mv = $&rise_mv"
.endc
.end
