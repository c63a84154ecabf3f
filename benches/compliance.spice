* compliance: full-scale code, the output forced from 0.2 to 0.6 V in place of the load
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/dc_code.spice"

* action-potential range
vlfppin lfppin 0 0

.param code = 255
.options klu

* forcing source, the dac current read in vmeas
vmeas iout out 0
vforce out 0 0.2

.control
save i(vmeas)
dc vforce 0.2 0.6 0.01
wrdata compliance.txt i(vmeas)
.endc
.end
