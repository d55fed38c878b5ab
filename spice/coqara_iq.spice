.include balun_rf.spice
.include balun_lo.spice
.include bias_gen.spice
.include mixer_core_iq.spice
.include if_buffer.spice

.subckt coqara_iq rf_in lo_i_in lo_q_in if_i_p if_i_n if_q_p if_q_n iref en vdd vss
Xbalun_rf rf_in vcm_rf rf_p rf_n vss balun_rf
Xbalun_lo_i lo_i_in ct_i lo_i_p lo_i_n vss balun_lo
Xbalun_lo_q lo_q_in ct_q lo_q_p lo_q_n vss balun_lo
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss bias_gen
Xcore rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_gm nb_sw pb_load vdd vss mixer_core_iq
Xbuf_i ifc_i_p ifc_i_n if_i_p if_i_n nb_buf vdd vss if_buffer
Xbuf_q ifc_q_p ifc_q_n if_q_p if_q_n nb_buf vdd vss if_buffer

* LO CENTRE-TAP FEEDS
* vcm_lo is held on a capacitor of its own, and each centre tap hangs from it through its own
* 2 kohm, so the two LO baluns are damped apart and couple through no shared resistor.
XRct_i vcm_lo ct_i vss sky130_fd_pr__res_high_po_0p69 l=4.2 $ 2 kohm
XRct_q vcm_lo ct_q vss sky130_fd_pr__res_high_po_0p69 l=4.2 $ 2 kohm
XCd_lo vcm_lo vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
.ends coqara_iq
