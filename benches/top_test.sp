* top_test: pad rise of lna_top in test mode, read at test_ready, control logic acting
.include $ROOT/spice/lna_rf.sp
.include $ROOT/spice/lna_top.sp
.include $ROOT/benches/lna_ctrl_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tck=26.0417n tedge=100p
.param f_tone=6.5e9 p_tone_dbm=-40
.param v_tone={2*sqrt(2*50*1e-3*pwr(10,p_tone_dbm/10))}
.param t_test=600n t_tone=650n t_step=1400n

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CONTROL PINS
Vclk clk_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {tck/2-tedge} {tck})
Vrst rst_src 0 pwl(0 0 30n 0 {30n+tedge} {vdd})
Vpd pd_src 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0)
Vtm tm_src 0 pwl(0 0 {t_test} 0 {t_test+tedge} {vdd})
xclk clk clk_src vdrv 0 sg13g2_buf_1
xrst rst_n rst_src vdrv 0 sg13g2_buf_1
xpd pd pd_src vdrv 0 sg13g2_buf_1
xtm test_mode tm_src vdrv 0 sg13g2_buf_1

* Trapezoidal integration keeps the 6.5 GHz amplitude that the detector squares, where gear damps it,
* and reltol 1e-3 as in testpath keeps the run within its CPU budget.
.option method=trap reltol=1e-3

* RF PORTS AND PAD
* The tone is at -40 dBm from just before pd_test falls (62 ns after the test request) and steps to
* -30 dBm on a zero crossing at t_step, after the pad has been read at test_ready and has settled at
* -40 dBm, as a tester would do it. Every nanosecond of tone costs about 1.4 s of CPU with the
* finger-split core, so the tone starts no earlier than the buffer needs it.
Vrf40 rf_low 0 sin(0 {v_tone} {f_tone} {t_tone} 0 0)
Vrf30 rf_src rf_low sin(0 {v_tone*(sqrt(10)-1)} {f_tone} {t_step} 0 0)
Rsrc rf_src rfin 50
Cmixer rfout 0 150f
Rload rfout 0 50
Cpad atp 0 0.2p
Cprobe atp 0 2p
Rtester atp 0 10meg
Cready test_ready 0 10f

xdut rfin rfout atp clk rst_n pd test_mode test_ready vdd 0 lna_top

.control
save v(vdd) v(atp) v(test_ready) v(xdut.pd_test)
tran 1n 1490n
let half = v(vdd)[0] / 2

* CHECKS
meas tran t_test_on when v(xdut.pd_test)=$&half fall=1
meas tran t_ready when v(test_ready)=$&half rise=1
if t_ready < t_test_on or t_ready > 1350n
  echo "top_test: test_ready did not rise before the pad was read"
  quit 1
end
if t_test_on < 650n
  echo "top_test: pd_test fell before the tone started"
  quit 1
end

* PAD READINGS
* The settled -40 dBm level is the mean 93 to 108 ns after test_ready, before the tone steps up. The
* -30 dBm level is read 70 to 90 ns after the step, where the pad at slow_cold sits within 0.05 mV
* of where it is 150 ns after it (schematic, pad written out from this bench).
meas tran pad_at_ready find v(atp) at=$&t_ready
meas tran pad_low avg v(atp) from=1380n to=1395n
meas tran pad_high avg v(atp) from=1470n to=1490n

* FIGURES
let pad_rise_mv = (pad_high - pad_at_ready) * 1e3
let ready_error_mv = abs(pad_at_ready - pad_low) * 1e3
let ready_ns = (t_ready - t_test_on) * 1e9
echo "ready_after_pd_test_ns = $&ready_ns"
echo "pad_rise_mv = $&pad_rise_mv"
echo "ready_error_mv = $&ready_error_mv"
.endc
.end
