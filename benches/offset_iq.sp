* coqara_iq IF output offset of each channel with both LOs held in each static state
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
* Each LO balun shorts DC across its secondary, so every gate is driven by a floating source from
* its centre tap through one secondary winding's resistance. The centre taps hang from vcm_lo as
* in coqara_iq.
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

.control
* The Cx capacitors part the quads from the gm stage at DC, so each channel's offset depends on its
* own LO state and hardly on the other's. Both LOs are switched together.
* The offset rows take a statistic over the samples, which needs one value a sample, so the channel
* of larger magnitude is printed under the row's name and each channel under its own.
let lo_peak = @vlo_ip[dc]
op
let offset_lo_high_i_mv = (v(if_i_p) - v(if_i_n)) * 1000
let offset_lo_high_q_mv = (v(if_q_p) - v(if_q_n)) * 1000
let offset_lo_high_mv = offset_lo_high_q_mv
if abs(offset_lo_high_i_mv) >= abs(offset_lo_high_q_mv)
  let offset_lo_high_mv = offset_lo_high_i_mv
end
print offset_lo_high_i_mv offset_lo_high_q_mv offset_lo_high_mv

alter @vlo_ip[dc] = -lo_peak
alter @vlo_in[dc] = lo_peak
alter @vlo_qp[dc] = -lo_peak
alter @vlo_qn[dc] = lo_peak
op
let offset_lo_low_i_mv = (v(if_i_p) - v(if_i_n)) * 1000
let offset_lo_low_q_mv = (v(if_q_p) - v(if_q_n)) * 1000
let offset_lo_low_mv = offset_lo_low_q_mv
if abs(offset_lo_low_i_mv) >= abs(offset_lo_low_q_mv)
  let offset_lo_low_mv = offset_lo_low_i_mv
end
print offset_lo_low_i_mv offset_lo_low_q_mv offset_lo_low_mv
.endc
.end
