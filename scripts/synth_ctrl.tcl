yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_OUT)

read_liberty -lib $lib
read_slang rtl/lna_ctrl.sv --top lna_ctrl
synth -top lna_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/lna_ctrl_syn.v
write_json $out/lna_ctrl_syn.json
