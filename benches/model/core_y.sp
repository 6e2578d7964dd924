* core_y: admittance and drain noise of lna_core at its assembly's operating point, four ports to vss
.include header.spice
.include cells.spice
.include design.sp

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vpd pd 0 0
xbias pd gate_bias vcas vbn vdd 0 lna_bias
xcore in_core gate_bias src_core drain_core out vcas 0 lna_core

* DRAWN RESISTANCE, AS IN THE ASSEMBLY
rcore_in in core_plate {max(rdrawn_in, 1e-6)}
rcore_gate core_plate in_core {max(rdrawn_gate_m1, 1e-6)}
rcore_src src_core src {max(rdrawn_src, 1e-6)}
rcore_drain drain_core drain {max(rdrawn_drain, 1e-6)}

* BIAS TEES
* The source and drain take their DC through the series loss of Ls and Ld, which drops 6 mV at the
* source and lowers the core current by about 6 %, as in the assembly.
lfeed_in in 0 1
lfeed_src src feed_src 1
rfeed_src feed_src 0 {r_ls} noisy=0
lfeed_drain drain feed_drain 1
rfeed_drain feed_drain vdd {r_ld} noisy=0
lfeed_out out 0 1
cblock_in in port_in 1
cblock_src src port_src 1
cblock_drain drain port_drain 1
rsense port_drain port_sense 1 noisy=0
cblock_out out port_out 1
vin port_in 0 dc 0 ac 1
vsrc port_src 0 dc 0 ac 0
vdrain port_sense 0 dc 0 ac 0
vout port_out 0 dc 0 ac 0

.control
set num_threads=1
op
write core_op.raw v(vdd) v(feed_drain)
ac lin 11 5.5e9 7.5e9
write core_y_in.raw i(vin) i(vsrc) i(vdrain) i(vout) v(in) v(src) v(drain) v(out)
alter vin acmag=0
alter vsrc acmag=1
ac lin 11 5.5e9 7.5e9
write core_y_src.raw i(vin) i(vsrc) i(vdrain) i(vout) v(in) v(src) v(drain) v(out)
alter vsrc acmag=0
alter vdrain acmag=1
ac lin 11 5.5e9 7.5e9
write core_y_drain.raw i(vin) i(vsrc) i(vdrain) i(vout) v(in) v(src) v(drain) v(out)
alter vdrain acmag=0
alter vout acmag=1
ac lin 11 5.5e9 7.5e9
write core_y_out.raw i(vin) i(vsrc) i(vdrain) i(vout) v(in) v(src) v(drain) v(out)
alter vout acmag=0
alter vin acmag=1

* NOISE INTO THE SHORTED DRAIN
* The sense resistor is noiseless, so the output in V^2/Hz is the drain's noise current in A^2/Hz.
noise v(port_drain, port_sense) vin lin 1 6.5e9 6.5e9 1
write core_noise.raw onoise_spectrum
.endc
.end
