* detector: pad level of the test path against the tone amplitude at its tap, in test mode
.include header.spice
.include cells.spice
.include design.sp

* Trapezoidal integration keeps the tone's amplitude at a 10 ps step, as in the testpath bench.
.option method=trap reltol=1e-3

* SUPPLY, BIAS AND CONTROL
vsup vdd 0 {vdd}
vpd_core pd_core 0 0
vpd_test pd_test 0 0
vsel sel_pad 0 {vdd}
xbias pd_core gate_bias vcas vbn vdd 0 lna_bias

* TONE AT THE TAP
* The second source adds the step from the first level to the second on a zero crossing, after
* exactly 390 periods.
vlow tone_low 0 sin(0 {tap_low} {f0})
vhigh tap tone_low sin(0 {tap_high - tap_low} {f0} 60n)

* TEST PATH AND TESTER
xbuf tap buf_out pd_test vbn vdd 0 lna_buf
xdet buf_out det_out pd_test vbn vdd 0 lna_det
xtmux det_out atp sel_pad vdd 0 lna_tmux
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

.control
set num_threads=1
save v(atp) v(det_out) v(xdet.rest)
op
write detector_op.raw v(atp) v(det_out) v(xdet.rest)
tran 10p 120n 0 10p
write detector_tran.raw v(atp)
.endc
.end
