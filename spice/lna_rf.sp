* lna_rf: analog assembly of the LNA with lumped inductors and the floorplan's wire loads
.subckt lna_rf rfin rfout atp pd_core pd_test sel_pad vdd vss
.param lg_h=2.390n ls_h=0.2663n ld_h=2.720n q_ind=10 f0=6.5e9  $ Ls from sizing/lna_sizes.json; Lg and Ld 1 and 7 % below it, centred between the two forms of the extracted core

* RF PIN
* The kit's bondpad model is empty, so the pad is typed in. An 80 um pad on TopMetal2 and TopMetal1
* faces the substrate from TopMetal1, 6.43 um of oxide (er 4.1) up: 6400 um2 at 5.65 aF/um2 gives
* 36.2 fF, and 320 um of edge at 37.4 aF/um (the kit's Magic rules, TopMetal1 to substrate) 12.0 fF.
Cpad rfin vss 48.1f
xesd_vdd vdd rfin vss diodevdd_2kv  $ 21 fF reverse-biased by vdd at typ
xesd_vss vdd rfin vss diodevss_2kv  $ 33 fF at 0 V, rfin sits at vss through the source

* LUMPED INDUCTORS, Q = 10 AT 6.5 GHZ
Lg rfin lg_mid {lg_h}
Rlg lg_mid lg_end {6.283185307*f0*lg_h/q_ind}
Ls ls_end ls_mid {ls_h}
Rls ls_mid vss {6.283185307*f0*ls_h/q_ind}
Ld vdd ld_mid {ld_h}
Rld ld_mid ld_end {6.283185307*f0*ld_h/q_ind}

* RECEIVE PATH
xcore in_core gate_bias src_core drain_core rfout vcas vss lna_core
xbias pd_core gate_bias vcas vbn vdd vss lna_bias

* DRAWN RESISTANCE INSIDE LNA_CORE
* Extraction keeps capacitance alone, and each extracted finger carries its own gate resistance in
* parallel, so the gate, input, source and drain resistance of the drawn core are put back here from
* its geometry (spice/lna_core_wiring.sp). M1's gate resistance is put ahead of Cin, because the order
* of two series parts does not matter to the signal and R2 taps between them through 16 kohm. M2's
* gate resistance cannot be put back outside the core, where Cvcas grounds its gates, so the extracted
* netlist carries it between the M2 gates and Cvcas (scripts/split_gate.py). Schematic runs take
* spice/lna_core_wiring_none.sp, where every value is 0.
* The core regrouped into its drawn units (signoff/lna_regrouped.toml) takes a wiring include whose
* gate values leave out the poly and contacts. The RF card computes those for each ng = N device, as
* it does on the schematic, but it cannot see the straps, vias and bus that join the units.
Rcore_in in core_plate {max(rdrawn_in, 1e-6)}
Rcore_gate core_plate in_core {max(rdrawn_gate_m1, 1e-6)}
Rcore_src src_core src {max(rdrawn_src, 1e-6)}
Rcore_drain drain_core drain {max(rdrawn_drain, 1e-6)}

* TEST PATH
xbuf rfout buf_out pd_test vbn vdd vss lna_buf
xdet buf_out det_out pd_test vbn vdd vss lna_det
xtmux det_out atp sel_pad vdd vss lna_tmux

* WIRE LOADS FROM THE FLOORPLAN
* Lengths, widths and layers from the floorplan note, C to the substrate and R from the kit's
* extraction figures. The input, source and drain wires are pi sections around a plain R standing for
* the metal and vias, as a wire is modelled in the field; rppd is a poly resistor and no wire.
Cw_rfin rfin vss 3.81f
Cw_in_lg lg_end vss 1.42f
Rw_in lg_end in 0.102
Cw_in_core in vss 1.42f
Cw_src_core src vss 1.42f
Rw_src src ls_end 0.239
Cw_src_ls ls_end vss 1.42f
Cw_drain_core drain vss 1.42f
Rw_drain drain ld_end 0.239
Cw_drain_ld ld_end vss 1.42f
Cw_rfout rfout vss 10.8f
Cw_tap rfout vss 0.62f
Cw_gate_bias gate_bias vss 1.25f
Cw_vcas vcas vss 1.52f
Cw_vbn vbn vss 2.75f
Cw_buf_out buf_out vss 3.09f
Cw_det_out det_out vss 1.03f
Cw_atp atp vss 4.43f
Cw_pd_core pd_core vss 5.63f
Cw_pd_test pd_test vss 11.3f
Cw_sel_pad sel_pad vss 3.00f
.ends lna_rf
