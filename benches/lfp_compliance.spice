* lfp_compliance: full-scale code in the local-field-potential range, the output forced from 0.2 to 0.6 V
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/dc_code.spice"

.param code = 255
.options klu

* local-field-potential range
vlfppin lfppin 0 {vdd}

* forcing source, the dac current read in vmeas
vmeas iout out 0
vforce out 0 0.2

.control
save i(vmeas)
dc vforce 0.2 0.6 0.01
wrdata compliance.txt i(vmeas)
.endc
.end
