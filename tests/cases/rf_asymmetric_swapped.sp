* the asymmetric two-port of rf_asymmetric.sp turned round, its output at rfin
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
rin rfout vss 100
cin rfout vss 0.3p
gforward rfin vss rfout vss 40m
rfeedback rfout rfin 2k
rout rfin vss 75
lout rfin vss 3n
.ends lna_rf
