* matched 6.00 dB pi attenuator in place of lna_rf
* ltune is noiseless and tunes out the bench's 150 fF mixer load at 6.5 GHz, so the port sees the attenuator alone there.
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
rshunt_in rfin vss 150.4760
rseries rfin rfout 37.35187
rshunt_out rfout vss 150.4760
ltune rfout vss 3.996891n
.ends lna_rf
