* buf_gain: voltage gain of lna_buf at 6.5 GHz from rfout into the detector input
.include $ROOT/spice/lna_det.sp

vsup vdd 0 {vdd}
vpd pd 0 0

* VBN FROM A DIODE UNIT, as the bias feeds it
ibn vdd vbn 20u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u

* RFOUT: the 50 ohm port in parallel with the 50 ohm mixer, and the mixer capacitor
v1 src 0 dc 0 ac 1
rsrc src in 25
cmixer in 0 150f

* BUFFER INTO THE DETECTOR AND THE BUF_OUT WIRE
xdut in out pd vbn vdd 0 lna_buf
xdet out det_out pd vbn vdd 0 lna_det
cw_buf_out out 0 3.09f

.control
set num_threads=1
op
ac lin 1 6.5e9 6.5e9
let gain = abs(v(out)/v(in))
echo "gain = $&gain"
.endc
.end
