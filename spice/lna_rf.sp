* lna_rf: analog assembly of the LNA with lumped inductors and estimated wire loads
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
.param lg_h=1.811n ls_h=0.2382n ld_h=2.414n q_ind=10 f0=6.5e9  $ Lg, Ls and Ld from sizing/lna_sizes.json

* LUMPED INDUCTORS, Q = 10 AT 6.5 GHZ
Lg rfin lg_mid {lg_h}
Rlg lg_mid in {6.283185307*f0*lg_h/q_ind}
Ls src ls_mid {ls_h}
Rls ls_mid vss {6.283185307*f0*ls_h/q_ind}
Ld vdd ld_mid {ld_h}
Rld ld_mid drain {6.283185307*f0*ld_h/q_ind}

* RECEIVE PATH
xcore in gate_bias src drain rfout vcas vss lna_core
xbias pd_core gate_bias vcas vbn vdd vss lna_bias

* TEST PATH
xbuf rfout buf_out pd_test vbn vdd vss lna_buf
xdet buf_out det_out pd_test vbn vdd vss lna_det
xtmux det_out atp sel_pad vdd vss lna_tmux

* ESTIMATED WIRE LOADS
Cw_in in vss 10f
Cw_drain drain vss 15f
Cw_buf buf_out vss 5f
Cw_det det_out vss 5f
.ends lna_rf
