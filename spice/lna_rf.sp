* lna_rf: analog assembly of the LNA with lumped inductors and estimated wire loads
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
.param lg_h=1.811n ls_h=0.2382n ld_h=2.414n q_ind=10 f0=6.5e9  $ Lg, Ls and Ld from sizing/lna_sizes.json

* RF PIN
* The kit's bondpad model is empty, so the pad is typed in. An 80 um pad on TopMetal2 and TopMetal1
* faces the substrate from TopMetal1, 6.43 um of oxide (er 4.1) up: 6400 um2 at 5.65 aF/um2 gives
* 36.2 fF, and 320 um of edge at 37.4 aF/um (the kit's Magic rules, TopMetal1 to substrate) 12.0 fF.
Cpad rfin vss 48.2f
xesd_vdd vdd rfin vss diodevdd_2kv  $ 21 fF reverse-biased by vdd at typ
xesd_vss vdd rfin vss diodevss_2kv  $ 33 fF at 0 V, rfin sits at vss through the source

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
xbuf drain buf_out pd_test vbn vdd vss lna_buf
xdet buf_out det_out pd_test vbn vdd vss lna_det
xtmux det_out atp sel_pad vdd vss lna_tmux

* ESTIMATED WIRE LOADS
Cw_in in vss 10f
Cw_drain drain vss 15f
Cw_buf buf_out vss 5f
Cw_det det_out vss 5f
.ends lna_rf
