* two_tone: lna_core and lna_bias in the assembly's lumped parts, two tones at 6.50 and 6.60 GHz
.include header.spice
.include cells.spice
.include design.sp
.param p_tone=-40

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vpd pd 0 0
xbias pd gate_bias vcas vbn vdd 0 lna_bias

* TWO TONES FROM 50 OHM
* Available power from 50 ohm is emf^2 / (8 R) for each tone.
vtone_a tone_a 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} 6.5e9)
vtone_b tone tone_a sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} 6.6e9)
rsource tone rfin 50

* PIN AND INDUCTORS WITH THEIR LOSS AND WIRE
cpin rfin 0 {c_pin}
lg rfin lg_mid {l_g}
rlg lg_mid gate {r_lg}
cgate_wire gate 0 {c_gate_wire}
ls src_wire ls_mid {l_s}
rls ls_mid 0 {r_ls}
csrc_wire src_wire 0 {c_src_wire}
ld vdd ld_mid {l_d}
rld ld_mid drain_wire {r_ld}
cdrain_wire drain_wire 0 {c_drain_wire}

* CORE WITH ITS DRAWN RESISTANCE
rcore_in gate core_plate {max(rdrawn_in, 1e-6)}
rcore_gate core_plate in_core {max(rdrawn_gate_m1, 1e-6)}
rcore_src src_core src_wire {max(rdrawn_src, 1e-6)}
rcore_drain drain_core drain_wire {max(rdrawn_drain, 1e-6)}
xcore in_core gate_bias src_core drain_core rfout vcas 0 lna_core

* LOAD: WIRE, BUFFER INPUT, MIXER AND PORT
crfout rfout 0 {c_rfout_wire + c_tap_receive}
rtap rfout 0 {1/g_tap_receive}
cmixer rfout 0 150f
rload rfout 0 50

.control
set num_threads=1
save v(rfout)
tran 1p 12n 0 1p
linearize v(rfout)
write two_tone_40.raw v(rfout)
alterparam p_tone=-35
reset
tran 1p 12n 0 1p
linearize v(rfout)
write two_tone_35.raw v(rfout)
.endc
.end
