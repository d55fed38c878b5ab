.include gm_stage.spice
.include quad_iq.spice
.include if_load_iq.spice

.subckt mixer_core_iq rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_gm nb_sw pb_load vdd vss
Xgm rf_p rf_n gm_p gm_n nb_gm vdd vss gm_stage
Xquad_i gm_i1 gm_i2 lo_i_p lo_i_n ifc_i_p ifc_i_n nb_sw vss quad_iq
* The Q quad's outputs are taken crossed, so that for RF above the LO, with the Q LO 90 degrees
* behind I, the I output leads Q by 90 degrees.
Xquad_q gm_q1 gm_q2 lo_q_p lo_q_n ifc_q_n ifc_q_p nb_sw vss quad_iq
Xload_i ifc_i_p ifc_i_n pb_load vdd vss if_load_iq
Xload_q ifc_q_p ifc_q_n pb_load vdd vss if_load_iq

* COUPLING CAPACITORS
XCx_ip gm_p gm_i1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF
XCx_in gm_n gm_i2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF
XCx_qp gm_p gm_q1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF
XCx_qn gm_n gm_q2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF

* LOAD PAIR MASTER
* A unit of the four ML in parallel with the master in bias_gen, drawn in their common-centroid
* group so that ML tracks a diode beside it.
XMpd_iq pb_load pb_load vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=9 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ one unit of the pb_load group
.ends mixer_core_iq
