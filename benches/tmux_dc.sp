* tmux_dc: on-resistance of lna_tmux from in to pad with sel high, and the isolated pad leakage with sel low

vsup vdd 0 {vdd}
vsel sel 0 {vdd}

* DETECTOR OUTPUT: its level through the divider's Thevenin resistance, with the det_out wire
vdet det 0 0.3
rdet det in 2.5k
cw_det in 0 1.03f

* PAD: the tester forces the pad through an ammeter, with the pad, the probe and the atp wire on it
vforce force 0 0.29
vprobe force pad 0
cpad force 0 0.2p
cprobe force 0 2p
rtester force 0 10meg
cw_atp force 0 4.43f

xdut in pad sel vdd 0 lna_tmux

.control
set num_threads=1

* ON-RESISTANCE
* Taken from two pad levels either side of the detector level, so that leakage and offsets cancel.
dc vforce 0.29 0.31 0.02
let drop = v(in) - v(pad)
let ron_kohm = (drop[1] - drop[0]) / (i(vprobe)[0] - i(vprobe)[1]) / 1e3
echo "ron_kohm = $&ron_kohm"

* The same at 0.38 V, the top of the detector's range at slow_cold
alter vdet = 0.38
dc vforce 0.37 0.39 0.02
let drop = v(in) - v(pad)
let ron_top_kohm = (drop[1] - drop[0]) / (i(vprobe)[0] - i(vprobe)[1]) / 1e3
echo "ron_top_kohm = $&ron_top_kohm"

* ISOLATION LEAKAGE
* The detector is back at 0.3 V, and the pad is forced to each rail in turn.
alter vdet = 0.3
alter vsel = 0
op
let supply = v(vdd)
dc vforce 0 $&supply $&supply
let leak = abs(i(vprobe)) * 1e9
let leak_low_na = leak[0]
let leak_high_na = leak[1]
let leak_na = vecmax(leak)
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
echo "leak_na = $&leak_na"
.endc
.end
