* bias_dc: core current that lna_bias sets, loaded by the core's DC network and the test blocks' vbn units

vsup vdd 0 {vdd}
vpd pd 0 0

* CORE: R2 into the M1 array, M2 array on vcas with its 5.4 pF, drain and source at DC through the inductors
xr2 gate_bias gate 0 rppd w=0.5u l=19.22u
xcvcas vcas 0 cap_cmim w=60u l=60u
xm1 mid gate 0 0 sg13_lv_nmos w=7.36u l=0.13u ng=4 m=20
xm2 drain vcas mid 0 sg13_lv_nmos w=9.2u l=0.13u ng=5 m=10
vcore vdd drain 0

* TEST BLOCKS: two vbn mirror units
xmbuf nbuf vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmdet ndet vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
vbuf vdd nbuf 0
vdet vdd ndet 0

xdut pd gate_bias vcas vbn vdd 0 lna_bias

.control
set num_threads=1
op
let core_ma = i(vcore)*1e3
echo "core_ma = $&core_ma"
.endc
.end
