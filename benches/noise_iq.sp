* coqara_iq double-sideband noise figure of each channel, estimated on the schematic with the quads frozen
.include ../spice/balun_rf.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad_iq.spice
.include ../spice/if_load_iq.spice
.include ../spice/if_buffer.spice

* Each gate swings 0.38 V peak about vcm_lo in the conversion testbench at tt (0.76 V differential).
.param lo_peak=0.38

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF SOURCE, 50 OHM
* The source resistor is held at 290 K, the reference temperature of a noise figure.
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50 temp=16.85

* PAIR WITH THE CORE OPENED
* The noise is sorted by instance path, so mixer_core_iq is opened into its schematic sub-blocks,
* its four Cx and its pb_load master, as in the other schematic testbenches of the pair.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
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

* FROZEN LO
* balun_lo shorts DC across its secondary, so each one is replaced by the LO peak on either side
* of its centre tap, each through the winding resistance. The centre taps hang from vcm_lo as in
* coqara_iq.
Vlo_ip lo_i_wp ct_i dc {lo_peak}
Rlo_ip lo_i_wp lo_i_p 4.85
Vlo_in lo_i_wn ct_i dc {-lo_peak}
Rlo_in lo_i_wn lo_i_n 4.85
Vlo_qp lo_q_wp ct_q dc {lo_peak}
Rlo_qp lo_q_wp lo_q_p 4.85
Vlo_qn lo_q_wn ct_q dc {-lo_peak}
Rlo_qn lo_q_wn lo_q_n 4.85
XRct_i vcm_lo ct_i 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XRct_q vcm_lo ct_q 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XCd_lo vcm_lo 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* TEST CURRENTS INTO IFC
Iinj_i ifc_i_n ifc_i_p dc 0 ac 0
Iinj_q ifc_q_n ifc_q_p dc 0 ac 0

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

* POLY RESISTOR CHECK
Icheck 0 rcheck dc 0 ac 0
XRcheck rcheck 0 0 sky130_fd_pr__res_high_po_2p85 l=10.5

.control
* Both quads are frozen with lo_p high, then lo_n high. Each channel is read as in the single
* mixer's noise testbench, and coqara.noise_iq sorts the devices of each channel by instance path.

let lo_peak = @vlo_ip[dc]

* RESISTOR CHECK
noise v(rcheck) Icheck lin 1 100meg 100meg 1
write noise_check.raw
alter @vrf[acmag] = 0
alter @icheck[acmag] = 1
ac lin 1 100meg 100meg
write z_check.raw v(rcheck)
alter @icheck[acmag] = 0
alter @vrf[acmag] = 1

* BOTH LO STATES
* pts_per_summary 1 keeps one density vector per device. A lin sweep of 2 points gives 1 point in
* ac, so the RF sweeps take 3 and the middle one (f_LO) is not used.
foreach state high low
  noise v(ifc_i_p,ifc_i_n) Vrf lin 3 2.24g 2.44g 1
  setplot previous
  write noise_rf_i_{$state}.raw
  noise v(load_i_p,load_i_n) Vrf lin 1 100meg 100meg 1
  write noise_if_i_{$state}.raw

  noise v(ifc_q_p,ifc_q_n) Vrf lin 3 2.24g 2.44g 1
  setplot previous
  write noise_rf_q_{$state}.raw
  noise v(load_q_p,load_q_n) Vrf lin 1 100meg 100meg 1
  write noise_if_q_{$state}.raw

  ac lin 3 2.24g 2.44g
  write gain_rf_{$state}.raw v(rf_p) v(rf_n) v(ifc_i_p) v(ifc_i_n) v(ifc_q_p) v(ifc_q_n)

  * TRANSIMPEDANCES
  alter @vrf[acmag] = 0
  alter @iinj_i[acmag] = 1
  ac lin 3 2.24g 2.44g
  write z_rf_i_{$state}.raw v(ifc_i_p) v(ifc_i_n)
  ac lin 1 100meg 100meg
  write z_if_i_{$state}.raw v(load_i_p) v(load_i_n)
  alter @iinj_i[acmag] = 0
  alter @iinj_q[acmag] = 1
  ac lin 3 2.24g 2.44g
  write z_rf_q_{$state}.raw v(ifc_q_p) v(ifc_q_n)
  ac lin 1 100meg 100meg
  write z_if_q_{$state}.raw v(load_q_p) v(load_q_n)
  alter @iinj_q[acmag] = 0
  alter @vrf[acmag] = 1

  setplot const
  let lo_peak = -lo_peak
  alter @vlo_ip[dc] = lo_peak
  alter @vlo_in[dc] = -lo_peak
  alter @vlo_qp[dc] = lo_peak
  alter @vlo_qn[dc] = -lo_peak
end
.endc
.end
