* model_two_tone: the model in the two_tone bench's ports, two tones at 6.50 and 6.60 GHz
.include header.spice
.include card.sp
.param p_tone=-40

* TWO TONES FROM 50 OHM
vtone_a tone_a 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} 6.5e9)
vtone_b tone tone_a sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} 6.6e9)
rsource tone rfin 50

* LOAD
cmixer rfout 0 150f
rload rfout 0 50
rtester atp 0 10meg

xlna rfin rfout atp lna_model test=0

.control
set num_threads=1
save v(rfout)
tran 1p 12n 0 1p
linearize v(rfout)
write model_two_tone_40.raw v(rfout)
alterparam p_tone=-35
reset
tran 1p 12n 0 1p
linearize v(rfout)
write model_two_tone_35.raw v(rfout)
.endc
.end
