* power: supply power of lna_top in receive mode, logic as kit cells at transistor level
.include $ROOT/spice/lna_rf.sp
.include $ROOT/spice/lna_top.sp
.include $ROOT/build/ctrl/lna_ctrl.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tck=26.0417n tedge=100p

* SUPPLIES
* The pin drivers stand for the microcontroller and run from a supply of their own, so only the macro's current is counted.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CONTROL PINS
Vclk clk_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {tck/2-tedge} {tck})
Vrst rst_src 0 pwl(0 0 30n 0 {30n+tedge} {vdd})
Vpd pd_src 0 0
Vtm tm_src 0 0
xclk clk clk_src vdrv 0 sg13g2_buf_1
xrst rst_n rst_src vdrv 0 sg13g2_buf_1
xpd pd pd_src vdrv 0 sg13g2_buf_1
xtm test_mode tm_src vdrv 0 sg13g2_buf_1

* RF PORTS AND PAD
Vrf rf_src 0 0
Rsrc rf_src rfin 50
Cmixer rfout 0 150f
Rload rfout 0 50
Cpad atp 0 0.2p
Cprobe atp 0 2p
Rtester atp 0 10meg
Cready test_ready 0 10f

xdut rfin rfout atp clk rst_n pd test_mode test_ready vdd 0 lna_top

.control
save v(vdd) v(xdut.pd_core) v(xdut.pd_test) i(vdd)
tran 1n 740n
let half = v(vdd)[0] / 2
let window_start = 740n - 8 * 26.0417n

* CHECKS
meas tran t_wake when v(xdut.pd_core)=$&half fall=1
meas tran pd_test_level find v(xdut.pd_test) at=740n
meas tran core_level find v(xdut.pd_core) at=740n
if pd_test_level < half or core_level > half
  echo "power: receive mode was not reached"
  quit 1
end

* POWER
meas tran supply_avg avg i(vdd) from=$&window_start to=740n
let power_mw = -supply_avg * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"
.endc
.end
