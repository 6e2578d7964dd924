* top_rx: gain of lna_top at 6.5 GHz after reset and wake, control logic acting
.include $ROOT/spice/lna_rf.sp
.include $ROOT/spice/lna_top.sp
.include $ROOT/benches/lna_ctrl_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tck=26.0417n tedge=100p
.param f_tone=6.5e9 p_tone_dbm=-40
.param v_tone={2*sqrt(2*50*1e-3*pwr(10,p_tone_dbm/10))}
.param t_tone=600n

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CONTROL PINS
Vclk clk_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {tck/2-tedge} {tck})
Vrst rst_src 0 pwl(0 0 30n 0 {30n+tedge} {vdd})
Vpd pd_src 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0)
Vtm tm_src 0 0
xclk clk clk_src vdrv 0 sg13g2_buf_1
xrst rst_n rst_src vdrv 0 sg13g2_buf_1
xpd pd pd_src vdrv 0 sg13g2_buf_1
xtm test_mode tm_src vdrv 0 sg13g2_buf_1

* RF PORTS AND PAD
* The tone starts after the wake count, so the long start-up runs without it.
Vrf rf_src 0 sin(0 {v_tone} {f_tone} {t_tone} 0 0)
Rsrc rf_src rfin 50
Cmixer rfout 0 150f
Rload rfout 0 50
Cpad atp 0 0.2p
Cprobe atp 0 2p
Rtester atp 0 10meg
Cready test_ready 0 10f

xdut rfin rfout atp clk rst_n pd test_mode test_ready vdd 0 lna_top

.control
save v(vdd) v(rf_src) v(rfout) v(xdut.pd_core) v(xdut.pd_test)
tran 1n 640n
let half = v(vdd)[0] / 2
let period = 1 / 6.5e9
let window_end = 640n
let window_start = window_end - 100 * period

* CHECKS
meas tran t_wake when v(xdut.pd_core)=$&half fall=1
meas tran pd_test_level find v(xdut.pd_test) at=$&window_start
if t_wake > 600n or pd_test_level < half
  echo "top_rx: receive mode was not reached before the tone"
  quit 1
end

* GAIN
meas tran source_rms rms v(rf_src) from=$&window_start to=$&window_end
meas tran out_rms rms v(rfout) from=$&window_start to=$&window_end
let gain_db = 20 * log10(2 * out_rms / source_rms)
let wake_ns = t_wake * 1e9
echo "wake_ns = $&wake_ns"
echo "gain_db = $&gain_db"
.endc
.end
