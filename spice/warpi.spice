* Warpi: 60 GHz LO macro, top level

.subckt warpi vdd vss iref en code4 code3 code2 code1 code0 lo_p lo_n div_p div_n
xtransformer c_p c_n b_p b_n vdd vbb warpi_transformer
xcore c_p c_n b_p b_n vtail vss warpi_core
xbank c_p c_n code4 code3 code2 code1 code0 vdd vss warpi_bank
xbias iref en c_p c_n vbb vtail vbn en_buf vdd vss warpi_bias
xbuffer c_p c_n lo_p lo_n en_buf vdd vss warpi_buffer
xdivider c_p c_n div_p div_n en_buf vbn vdd vss warpi_divider
.ends warpi
