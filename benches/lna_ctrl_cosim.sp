* lna_ctrl as its synthesised gate netlist in Icarus, through d_cosim
.subckt lna_ctrl clk rst_n pd test_mode pd_core pd_test sel_pad test_ready vdd vss

* One threshold at mid-supply, so the logic never sees an unknown level on an edge.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lna_ctrl_cosim.vvp"]

ain [clk rst_n pd test_mode] [clk_d rst_n_d pd_d test_mode_d] ctrl_in
alogic [clk_d rst_n_d pd_d test_mode_d] [pd_core_d pd_test_d sel_pad_d test_ready_d] ctrl_gates
aout [pd_core_d pd_test_d sel_pad_d test_ready_d] [pd_core pd_test sel_pad test_ready] ctrl_out
.ends lna_ctrl
