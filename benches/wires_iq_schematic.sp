* coqara_iq conversion gain of each channel, schematic core with estimated wire loads
.include ../spice/balun_rf.spice
.include ../spice/balun_lo.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad_iq.spice
.include ../spice/if_load_iq.spice
.include ../spice/if_buffer.spice

.param f_rf=2.44g f_lo=2.34g a_rf=2.5m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF AND QUADRATURE LO SOURCES, 50 OHM
Vrf rf_src 0 dc 0 sin(0 {a_rf} {f_rf})
Rrf rf_src rf_in 50
Vlo_i lo_i_src 0 dc 0 sin(0 0.632456 {f_lo} 0 0 0)
Rlo_i lo_i_src lo_i_in 50
Vlo_q lo_q_src 0 dc 0 sin(0 0.632456 {f_lo} 0 0 -90)
Rlo_q lo_q_src lo_q_in 50

* PAIR WITH THE CORE OPENED
* coqara_iq with mixer_core_iq opened into its sub-blocks, its four Cx and its pb_load master. The
* lines must equal mixer_core_iq's and coqara_iq's, which the unit tests check.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbalun_lo_i lo_i_in ct_i lo_i_p lo_i_n 0 balun_lo
Xbalun_lo_q lo_q_in ct_q lo_q_p lo_q_n 0 balun_lo
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
XRct_i vcm_lo ct_i 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XRct_q vcm_lo ct_q 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XCd_lo vcm_lo 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Xquad_i gm_i1 gm_i2 lo_i_p lo_i_n ifc_i_p ifc_i_n nb_sw 0 quad_iq
Xquad_q gm_q1 gm_q2 lo_q_p lo_q_n ifc_q_n ifc_q_p nb_sw 0 quad_iq
Xload_i ifc_i_p ifc_i_n pb_load vdd 0 if_load_iq
Xload_q ifc_q_p ifc_q_n pb_load vdd 0 if_load_iq
XCx_ip gm_p gm_i1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCx_in gm_n gm_i2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCx_qp gm_p gm_q1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCx_qn gm_n gm_q2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XMpd_iq pb_load pb_load vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=9 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xbuf_i ifc_i_p ifc_i_n if_i_p if_i_n nb_buf vdd 0 if_buffer
Xbuf_q ifc_q_p ifc_q_n if_q_p if_q_n nb_buf vdd 0 if_buffer

* WIRE LOADS
* Twice the single core's extracted gm-drain wiring, since each drain reaches two Cx, and the
* single core's IF-node wiring on each half and half its quad-source wiring on each half-size quad.
Cw_gm_p gm_p 0 272f
Cw_gm_n gm_n 0 272f
Cw_gm_i1 gm_i1 0 85f
Cw_gm_i2 gm_i2 0 85f
Cw_gm_q1 gm_q1 0 85f
Cw_gm_q2 gm_q2 0 85f
Cw_ifc_i_p ifc_i_p 0 80f
Cw_ifc_i_n ifc_i_n 0 80f
Cw_ifc_q_p ifc_q_p 0 80f
Cw_ifc_q_n ifc_q_n 0 80f

* IF LOADS
Ccip if_i_p load_i_p 100n
Rlip load_i_p 0 1k
Clip load_i_p 0 1p
Ccin if_i_n load_i_n 100n
Rlin load_i_n 0 1k
Clin load_i_n 0 1p
Ccqp if_q_p load_q_p 100n
Rlqp load_q_p 0 1k
Clqp load_q_p 0 1p
Ccqn if_q_n load_q_n 100n
Rlqn load_q_n 0 1k
Clqn load_q_n 0 1p

.control
save v(rf_p) v(rf_n) v(load_i_p) v(load_i_n) v(load_q_p) v(load_q_n) v(rf_in) v(rf_src)
+ v(lo_i_in) v(lo_q_in) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 10p 100n 0 10p
let rf_p = v(rf_p)
let rf_n = v(rf_n)
write conversion_iq.raw rf_p rf_n load_i_p load_i_n load_q_p load_q_n rf_in rf_src lo_i_in lo_q_in
+ lo_i_p lo_i_n lo_q_p lo_q_n
.endc
.end
