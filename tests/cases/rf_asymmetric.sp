* asymmetric two-port in place of lna_rf: 40 mS forward, 2 kohm back, unequal port loads
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
rin rfin vss 100
cin rfin vss 0.3p
gforward rfout vss rfin vss 40m
rfeedback rfin rfout 2k
rout rfout vss 75
lout rfout vss 3n
.ends lna_rf
