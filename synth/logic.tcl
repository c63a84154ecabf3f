set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/decoder

yosys read_liberty -lib $liberty
yosys read_slang rtl/idac_decoder.sv rtl/idac_register.sv rtl/idac_logic.sv
yosys hierarchy -check -top idac_logic

yosys synth -flatten -top idac_logic
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# every output is a flip-flop, so no port feedthrough needs a buffer
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert

yosys tee -q -o $build/idac_logic.stat stat -liberty $liberty
yosys write_verilog -noattr $build/idac_logic.v
yosys write_json $build/idac_logic.json
