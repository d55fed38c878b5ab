.include bias_gen.spice
.include mixer_core.spice
.include if_buffer.spice

.subckt mixer rf_p rf_n lo_p lo_n vcm_rf vcm_lo if_p if_n iref en vdd vss
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss bias_gen
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd vss mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd vss if_buffer
.ends mixer
