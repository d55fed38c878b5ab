* coqara_iq IF load boost of each channel with both quads in each static state, schematic core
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

* RF PORT TERMINATED
Rrf rf_in 0 50

* STATIC LO
Vlo_ip lo_i_p_src vcm_lo dc {lo_peak}
Rlo_ip lo_i_p_src lo_i_p 4.85
Vlo_in lo_i_n_src vcm_lo dc {-lo_peak}
Rlo_in lo_i_n_src lo_i_n 4.85
Vlo_qp lo_q_p_src vcm_lo dc {lo_peak}
Rlo_qp lo_q_p_src lo_q_p 4.85
Vlo_qn lo_q_n_src vcm_lo dc {-lo_peak}
Rlo_qn lo_q_n_src lo_q_n 4.85

* PAIR WITH THE CORE OPENED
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
* INSTANCE PATHS
set resistor_i = @r.xload_i.xrl_p.x0.rbody
set pair_i = @m.xload_i.xmcc_p.msky130_fd_pr__pfet_01v8
set resistor_q = @r.xload_q.xrl_p.x0.rbody
set pair_q = @m.xload_q.xmcc_p.msky130_fd_pr__pfet_01v8

let lo_peak = @vlo_ip[dc]
save v(ifc_i_p) v(ifc_i_n) v(ifc_q_p) v(ifc_q_n) v(vdd)
+ {$resistor_i}[i] {$pair_i}[id] {$resistor_q}[i] {$pair_q}[id]
let state = 0
while state < 2
  if state = 1
    alter @vlo_ip[dc] = -const.lo_peak
    alter @vlo_in[dc] = const.lo_peak
    alter @vlo_qp[dc] = -const.lo_peak
    alter @vlo_qn[dc] = const.lo_peak
  end

  * LOAD AT DC
  op
  let rl0_i = (v(vdd) - v(ifc_i_p)) / (abs({$resistor_i}[i]) + abs({$pair_i}[id]))
  let rl0_q = (v(vdd) - v(ifc_q_p)) / (abs({$resistor_q}[i]) + abs({$pair_q}[id]))
  set rl0_i = $&rl0_i
  set rl0_q = $&rl0_q

  * BOOST OF THE I CHANNEL
  alter @iz_i[acmag] = 1
  alter @iz_q[acmag] = 0
  ac dec 100 1meg 5g
  let gside = real(2 / (v(ifc_i_p) - v(ifc_i_n)))
  meas ac g_if find gside at=100meg
  meas ac g_1ghz find gside at=1g
  let k_if = 1 / (g_if * $rl0_i)
  let k_1ghz = 1 / (g_1ghz * $rl0_i)
  print k_if k_1ghz

  * BOOST OF THE Q CHANNEL
  alter @iz_i[acmag] = 0
  alter @iz_q[acmag] = 1
  ac dec 100 1meg 5g
  let gside = real(2 / (v(ifc_q_p) - v(ifc_q_n)))
  meas ac g_if find gside at=100meg
  meas ac g_1ghz find gside at=1g
  let k_if = 1 / (g_if * $rl0_q)
  let k_1ghz = 1 / (g_1ghz * $rl0_q)
  print k_if k_1ghz
  let state = state + 1
end
.endc
.end
