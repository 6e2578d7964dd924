* startup: core current after power-down release and after a 10 us supply ramp, against a forced start
.include $ROOT/spice/lna_rf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_supply=1n t_release=200n pd_after=1 kick=0

* SUPPLY
vsup vdd 0 pwl(0 0 {t_supply} {vdd})

* CONTROL PINS THROUGH KIT BUFFERS
vpd_core pd_core_in 0 pwl(0 0 {t_supply} {vdd*pd_after} {t_release} {vdd*pd_after} {t_release+100p} 0)
vpd_test pd_test_in 0 pwl(0 0 {t_supply} {vdd})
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

* FORCED START
* In the forced run a kit NMOS pulls the PMOS mirror gate down for 100 ns after the release,
* whatever the start-up device does, and is then turned off, so the settled current is the
* reference's own. Its gate comes from a bench pulse through a kit buffer with real edges.
vkick kick_in 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd*kick} {t_release+100n} {vdd*kick} {t_release+100.1n} 0)
xbuf_kick kick_gate kick_in vdd 0 sg13g2_buf_1
xmkick xdut.xbias.nb kick_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set num_threads=1
save i(l.xdut.ls)

* FORCED START
alterparam kick=1
reset
tran 0.5n 2.2u 0 2n
let icore = i(l.xdut.ls)
meas tran i_forced avg icore from=1.9u to=2.2u
meas tran i_forced_min min icore from=1.9u to=2.2u
meas tran i_forced_max max icore from=1.9u to=2.2u
let core_ma = i_forced*1e3
let forced_ripple = (i_forced_max - i_forced_min)/i_forced
set forced = "$&i_forced"
print core_ma
if i_forced < 1m
  echo "Error: startup: the forced-start current is under 1 mA, so the forced start did not start the reference"
end
if forced_ripple > 0.01
  echo "Error: startup: the forced-start current still moves by more than 1% at 2 us"
end

* RELEASE OF PD_CORE
alterparam kick=0
reset
tran 0.5n 2.2u 0 2n
let icore = i(l.xdut.ls)
let error = abs(icore/$forced - 1)
meas tran pd_imax max icore from=200n to=2.2u
meas tran pd_error_max max error from=200n to=2.2u
meas tran pd_error_tail max error from=2.1u to=2.2u
if $forced < 1e-3 or pd_imax < 0.5*$forced or pd_error_tail > 0.05
  let pd_settle_ns = 1e6
else
  if pd_error_max <= 0.05
    let pd_settle_ns = 0
  else
    meas tran pd_last when error=0.05 cross=last from=200n
    let pd_settle_ns = (pd_last - 200n)*1e9
  end
end
print pd_settle_ns

* 10 US SUPPLY RAMP, PD_CORE LOW
alterparam t_supply=10u
alterparam pd_after=0
alterparam t_release=20u
reset
tran 2n 12u 0 10n
let icore = i(l.xdut.ls)
let error = abs(icore/$forced - 1)
meas tran ramp_imax max icore from=10u to=12u
meas tran ramp_error_max max error from=10u to=12u
meas tran ramp_error_tail max error from=11.9u to=12u
if $forced < 1e-3 or ramp_imax < 0.5*$forced or ramp_error_tail > 0.05
  let ramp_settle_ns = 1e6
else
  if ramp_error_max <= 0.05
    let ramp_settle_ns = 0
  else
    meas tran ramp_last when error=0.05 cross=last from=10u
    let ramp_settle_ns = (ramp_last - 10u)*1e9
  end
end
print ramp_settle_ns
.endc
.end
