set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/decoder

yosys read_liberty -lib $liberty
yosys read_slang rtl/idac_decoder.sv
yosys hierarchy -check -top idac_decoder

yosys synth -flatten -top idac_decoder
yosys abc -liberty $liberty
yosys opt_clean -purge

# ties and port feedthroughs
# insbuf puts a kit buffer on on[11] and lfp_on, which are code[7] and lfp
# themselves and would otherwise short an input port to an output port in the
# netlist.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert

yosys tee -q -o $build/idac_decoder.stat stat -liberty $liberty
yosys tee -q -a $build/idac_decoder.stat ltp -noff
yosys write_verilog -noattr $build/idac_decoder.v
yosys write_json $build/idac_decoder.json
