* lna_top: lna_rf with its control logic
.subckt lna_top rfin rfout atp clk rst_n pd test_mode test_ready vdd vss

* CONTROL LOGIC
xctrl clk rst_n pd test_mode pd_core_l pd_test_l sel_pad_l ready_l vdd vss lna_ctrl

* PIN DRIVERS
xdrv_core pd_core pd_core_l vdd vss sg13g2_buf_2
xdrv_test pd_test pd_test_l vdd vss sg13g2_buf_2
xdrv_sel sel_pad sel_pad_l vdd vss sg13g2_buf_2
xdrv_ready test_ready ready_l vdd vss sg13g2_buf_2

* ANALOG
xrf rfin rfout atp pd_core pd_test sel_pad vdd vss lna_rf
.ends lna_top
