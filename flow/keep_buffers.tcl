# global placement removes every buffer that is not held. the decoder's delay
# buffers are kit cells named in the rtl and simulated by the transient benches,
# so they are held here, once dead logic is gone.
set buffers [get_cells -filter "ref_name == sg13g2_buf_1" *]
set_dont_touch $buffers
puts "held [llength $buffers] buffers"
