* det_step: lna_det output step from a -40 to a -30 dBm tone, driven through lna_buf and loaded by lna_tmux and the pad
.include $ROOT/spice/lna_buf.sp
.include $ROOT/spice/lna_tmux.sp

* Trapezoidal integration, as in testpath, because gear damps the 6.5 GHz amplitude.
.option method=trap reltol=1e-3

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vpd pd 0 0
vsel sel 0 {vdd}

* VBN FROM ONE KIT DIODE
ibn vdd vbn 20u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u

* TONE AT RFOUT
* Peak amplitudes of rfout in testpath at typ, schematic: 16.8 mV at -40 dBm and 53.1 mV at -30 dBm.
* The step is added on a zero crossing after exactly 585 periods.
.param f0=6.5e9 amp40=16.8m amp30=53.1m
vtone40 tone_low 0 sin(0 {amp40} {f0})
vtone30 rfout tone_low sin(0 {amp30-amp40} {f0} 90n)

* TEST PATH AROUND THE DETECTOR, with the floorplan's wire loads
xbuf rfout buf_out pd vbn vdd 0 lna_buf
cw_buf_out buf_out 0 3.09f
xdut buf_out det_out pd vbn vdd 0 lna_det
cw_det_out det_out 0 1.03f
xtmux det_out atp sel vdd 0 lna_tmux
cw_atp atp 0 4.43f
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg

.control
set num_threads=1
save v(det_out) v(atp) v(xdut.rest)

* OFFSET
* out against the rest branch, the level that out takes with no tone
op
let offset_mv = (v(det_out) - v(xdut.rest)) * 1e3
echo "offset_mv = $&offset_mv"

* RISE AND SETTLING
* Each level is averaged over its last 20 periods. The settling time runs from the step to the first
* crossing of 98 % of the rise.
tran 10p 250n 0 10p
meas tran det40 avg v(det_out) from=86.9231n to=90n
meas tran det30 avg v(det_out) from=246.9231n to=250n
let rise_mv = (det30 - det40) * 1e3
echo "rise_mv = $&rise_mv"
let level98 = det40 + 0.98 * (det30 - det40)
meas tran cross98 when v(det_out)=$&level98 rise=1 from=90n
let settle_ns = (cross98 - 90n) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
