* ageing: the dc fixture at a code set by alter vcode
.param code = 128
.include ../spice/idac_core.spice
.include ../build/decoder/idac_decoder.spice
.include fixture.spice
.include load.spice
.include supply_dc.spice
.include dc_code.spice

* range, altered by the bench
vlfppin lfppin 0 0
.options klu
