* bias_dc: core current that lna_bias sets, loaded by the core's DC network and the test blocks' vbn units

vsup vdd 0 {vdd}
vpd pd 0 0

* CORE: R2 into the M1 array, M2 array on vcas with its 5.4 pF, drain and source at DC through the inductors
xr2 gate_bias gate 0 rppd w=0.5u l=31.69u
xcvcas vcas 0 cap_cmim w=60u l=60u
xm1 mid gate 0 0 sg13_lv_nmos w=7.12u l=0.13u ng=4 m=20
xm2 drain vcas mid 0 sg13_lv_nmos w=9.35u l=0.13u ng=5 m=10
vcore vdd drain 0

* TEST BLOCKS: two vbn mirror units
xmbuf nbuf vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmdet ndet vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
vbuf vdd nbuf 0
vdet vdd ndet 0

xdut pd gate_bias vcas vbn vdd 0 lna_bias

* SATURATION PROBES
* Extraction renumbers the devices, so each reference device is copied here at its schematic size and
* held at its terminal voltages by sensing buffers, which load nothing. The PSP card's vsat is
* vds - vdss, read from each copy.
eprobe_na pna 0 xdut.na 0 1
eprobe_nref pnref 0 xdut.nref 0 1
eprobe_nbd pnbd 0 xdut.nbd 0 1
eprobe_rs prs 0 xdut.rs 0 1
eprobe_nb pnb 0 xdut.nb 0 1
eprobe_vcn pvcn 0 xdut.vcn 0 1
eprobe_d2r pd2r 0 xdut.d2r 0 1
eprobe_m3d pm3d 0 xdut.m3d 0 1
eprobe_vcas pvcas 0 vcas 0 1
xpmna pna pnref 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=4
xpmnb pnbd pnref prs 0 sg13_lv_nmos w=9.6u l=0.13u ng=16
xpmxa pnref pvcn pna 0 sg13_lv_nmos w=32u l=0.5u ng=8
xpmxb pnb pvcn pnbd 0 sg13_lv_nmos w=32u l=0.5u ng=8
xpm2r pd2r pvcas pm3d 0 sg13_lv_nmos w=9.35u l=0.13u ng=5

.control
set num_threads=1
op
let core_ma = i(vcore)*1e3
echo "core_ma = $&core_ma"
let mna_margin_mv = @n.xpmna.nsg13_lv_nmos[vsat]*1e3
let mnb_margin_mv = @n.xpmnb.nsg13_lv_nmos[vsat]*1e3
let xmxa_margin_mv = @n.xpmxa.nsg13_lv_nmos[vsat]*1e3
let xmxb_margin_mv = @n.xpmxb.nsg13_lv_nmos[vsat]*1e3
let m2r_margin_mv = @n.xpm2r.nsg13_lv_nmos[vsat]*1e3
echo "mna_margin_mv = $&mna_margin_mv"
echo "mnb_margin_mv = $&mnb_margin_mv"
echo "xmxa_margin_mv = $&xmxa_margin_mv"
echo "xmxb_margin_mv = $&xmxb_margin_mv"
echo "m2r_margin_mv = $&m2r_margin_mv"
.endc
.end
