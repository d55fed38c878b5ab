* coqara_iq differential IF-node impedance of each channel with both quads in each static state
.include ../spice/balun_rf.spice
.include ../spice/bias_gen.spice
.include ../spice/mixer_core_iq.spice
.include ../spice/if_buffer.spice

* Each gate swings 0.38 V peak about vcm_lo in the conversion testbench at tt (0.76 V differential).
.param lo_peak=0.38

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF PORT TERMINATED
Rrf rf_in 0 50

* STATIC LO
Vlo_ip lo_i_p_src ct_i dc {lo_peak}
Rlo_ip lo_i_p_src lo_i_p 4.85
Vlo_in lo_i_n_src ct_i dc {-lo_peak}
Rlo_in lo_i_n_src lo_i_n 4.85
Vlo_qp lo_q_p_src ct_q dc {lo_peak}
Rlo_qp lo_q_p_src lo_q_p 4.85
Vlo_qn lo_q_n_src ct_q dc {-lo_peak}
Rlo_qn lo_q_n_src lo_q_n 4.85
XRct_i vcm_lo ct_i 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XRct_q vcm_lo ct_q 0 sky130_fd_pr__res_high_po_0p69 l=4.2
XCd_lo vcm_lo 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xcore rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_gm nb_sw pb_load vdd 0 mixer_core_iq
Xbuf_i ifc_i_p ifc_i_n if_i_p if_i_n nb_buf vdd 0 if_buffer
Xbuf_q ifc_q_p ifc_q_n if_q_p if_q_n nb_buf vdd 0 if_buffer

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

* DIFFERENTIAL TEST CURRENTS
* One channel is driven at a time, the other's source held at zero.
Iz_i ifc_i_n ifc_i_p dc 0 ac 1
Iz_q ifc_q_n ifc_q_p dc 0 ac 0

.control
let lo_peak = @vlo_ip[dc]
let least_i = 1e30
let least_q = 1e30
save v(ifc_i_p) v(ifc_i_n) v(ifc_q_p) v(ifc_q_n)
let state = 0
while state < 2
  if state = 1
    alter @vlo_ip[dc] = -const.lo_peak
    alter @vlo_in[dc] = const.lo_peak
    alter @vlo_qp[dc] = -const.lo_peak
    alter @vlo_qn[dc] = const.lo_peak
  end

  * I CHANNEL
  alter @iz_i[acmag] = 1
  alter @iz_q[acmag] = 0
  ac dec 100 1meg 5g
  let zreal = real(v(ifc_i_p) - v(ifc_i_n))
  meas ac re_z_i min zreal
  if re_z_i < const.least_i
    let const.least_i = re_z_i
  end

  * Q CHANNEL
  alter @iz_i[acmag] = 0
  alter @iz_q[acmag] = 1
  ac dec 100 1meg 5g
  let zreal = real(v(ifc_q_p) - v(ifc_q_n))
  meas ac re_z_q min zreal
  if re_z_q < const.least_q
    let const.least_q = re_z_q
  end
  let state = state + 1
end

* WORST OF BOTH STATES
let re_z_min_ohm = const.least_i
print re_z_min_ohm
let re_z_min_ohm = const.least_q
print re_z_min_ohm
.endc
.end
